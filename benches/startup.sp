kaglif start-up from a discharged circuit on supply ramps of 1 us and 100 us
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp
.param ramp=1u start=vdd

* first-order gear, because on the extracted cells the second-order step collapsed at node a
* during the 1 us ramp at fast, -40 c, 3.0 v (timestep too small near 1.4 us)
.options maxord=1

* the ramp starts at full supply for the operating point, because a failed one falls back to a
* transient operating point from the time-zero value of the source
vdd vdd 0 dc {vdd} pwl(0 {start} {ramp} {vdd})
xdut iin ilp ibp ihp vag vdd 0 kaglif

.control
* values cross plots as shell variables, because vectors stay in their own plot
set settle_us = 999
set worst = 0
set working = 1

* final values come from an operating point at full supply, checked against the design window
save v(vdd) v(vag) v(xdut.vref) v(xdut.xbias.s2)
op
* the bias core current shows as the drop across its 5.85 kohm source resistor
let core_ua = v(xdut.xbias.s2)/5850*1e6
* vref rises with temperature, so vag is held to vref and vref to its range of vdd shares
let vag_error = abs(v(vag)/v(xdut.vref) - 1)
let vref_share = v(xdut.vref)/v(vdd)
echo "bias_core_ua = $&core_ua"
echo "vag_op_v = $&v(vag)"
echo "vref_share = $&vref_share"
if (core_ua lt 10) | (core_ua gt 40) | (vag_error gt 0.05) | (vref_share lt 0.35) | (vref_share gt 0.5)
  set working = 0
end
set bias_final = "$&v(xdut.xbias.s2)"
set vag_final = "$&v(vag)"

alterparam start = 0
foreach ramp_time 1u 100u
  alterparam ramp = $ramp_time
  reset
  let stop_time = $ramp_time + 20u
  tran 50n $&stop_time uic
  let ramp_end = $ramp_time
  let bias_out = abs(v(xdut.xbias.s2)/$bias_final - 1) gt 0.05
  let vag_out = abs(v(vag)/$vag_final - 1) gt 0.05
  let last_out = vecmax((bias_out | vag_out)*time)
  let n = length(time)
  let settle = (last_out - ramp_end)*1e6
  if settle lt 0
    let settle = 0
  end
  if (bias_out[n-1] gt 0) | (vag_out[n-1] gt 0)
    let settle = 999
  end
  echo "settle_{$ramp_time}_us = $&settle"
  let worst = $worst
  if settle gt worst
    set worst = "$&settle"
  end
end

if $working gt 0
  set settle_us = $worst
end
echo "settle_us = $settle_us"
.endc
.end
