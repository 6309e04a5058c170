kaglif loop gains of the three x ports and the analog-ground buffer, in the filter
.include fixture.sp

vdd vdd 0 {vdd}

* the filter of kaglif and kaglif_core, instance for instance and node for node, kept in step
* with those netlists by hand; only each sense pin is reached through a break source
xbias vdd 0 ib1 ib2 ib3 ib4 it1 it2 it3 vref bias
xbuffer vref vag vag_sense ib4 vdd 0 vag_buffer
vbreak_vag vag vag_sense dc 0 ac 0
iinject_vag 0 vag_sense dc 0 ac 0
xu1 iin c1 vag x1 x1_sense c1 ihp 0 ib1 it1 vdd 0 dvcc_summer
xu2 c1 vag vag x2 x2_sense c2 ibp 0 ib2 it2 vdd 0 dvcc
xu3 c2 vag vag x3 x3_sense ilp 0 iin ib3 it3 vdd 0 dvcc
vbreak_x1 x1 x1_sense dc 0 ac 0
iinject_x1 0 x1_sense dc 0 ac 0
vbreak_x2 x2 x2_sense dc 0 ac 0
iinject_x2 0 x2_sense dc 0 ac 0
vbreak_x3 x3 x3_sense dc 0 ac 0
iinject_x3 0 x3_sense dc 0 ac 0
xrc iin c1 c2 x1 x2 x3 vag 0 khn_rc

* wire loads of wires.sp
cw_a iin 0 90f
cw_c1 c1 0 39f
cw_c2 c2 0 35f
cw_x1 x1 0 31f
cw_x2 x2 0 24f
cw_x3 x3 0 48f
cw_hp ihp 0 27f
cw_bp ibp 0 58f
cw_lp ilp 0 86f
cw_vag vag 0 150f
cw_ib1 ib1 0 10f
cw_ib2 ib2 0 33f
cw_ib3 ib3 0 43f
cw_ib4 ib4 0 30f
cw_it1 it1 0 11f
cw_it2 it2 0 33f
cw_it3 it3 0 62f
cw_vref vref 0 20f

.control
foreach name x1 x2 x3 vag

* return ratio by middlebrook's double injection, because near the x loop's crossing the
* x port's impedance is not small against the sense gates and a voltage run alone reads high
  alter vbreak_$name ac = 1
  ac dec 40 1k 5g
  let voltage_ratio = -v($name)/v({$name}_sense)
  set voltage_plot = $curplot
  alter vbreak_$name ac = 0
  alter iinject_$name ac = 1
  ac dec 40 1k 5g
  alter iinject_$name ac = 0
  let drive_current = i(vbreak_$name)
  let current_ratio = -drive_current/(drive_current + 1)
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  let frequency = real(frequency)

* the margin is the smallest over every 0 db crossing, rising ones too
  let margin = 999
  let unity = 0
  let falling = 0
  let n = length(gain_db)
  let i = 1
  while i < n
    let before = gain_db[i-1]
    let after = gain_db[i]
    if ((before ge 0) & (after lt 0)) | ((before lt 0) & (after ge 0))
      let share = before/(before - after)
      let crossing_phase = phase[i-1] + share*(phase[i] - phase[i-1])
      let wrapped = crossing_phase - 360*floor((crossing_phase + 180)/360)
      let candidate = 180 - abs(wrapped)
      if candidate lt margin
        let margin = candidate
      end
      if before ge 0
        let falling = falling + 1
        let unity = frequency[i-1] + share*(frequency[i] - frequency[i-1])
      end
    end
    let i = i + 1
  end
  if falling eq 0
    let margin = -999
  end
  let unity_mhz = unity/1e6
  echo "pm_{$name}_deg = $&margin"
  echo "ugf_{$name}_mhz = $&unity_mhz"
  echo "falling_crossings_{$name} = $&falling"
end
.endc
.end
