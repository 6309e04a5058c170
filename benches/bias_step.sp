kaglif lp corner against bias current steps of -20% and +20%
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp
.param bias_scale=1

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif scale={bias_scale}

* dac signal
idac dac_ref iin dc 0 ac 1

.control
set shift_pct = 999
set nominal = 0
set worst = 0
foreach scale 1 0.8 1.2
  alterparam bias_scale = $scale
  set step = nominal
  if $scale lt 1
    set step = low
  end
  if $scale gt 1
    set step = high
  end
  reset
  ac dec 200 1meg 100meg
  let lp_db = db(i(vmlp))
  meas ac gain_low find lp_db at=1e6
  let lp_3db = gain_low - 3
  let f3db = 0
  meas ac f3db when lp_db=lp_3db fall=1
  let f3db_mhz = f3db/1e6
  echo "f3db_{$step}_mhz = $&f3db_mhz"
  if $nominal eq 0
    set nominal = "$&f3db_mhz"
  else
    let shift = abs(f3db_mhz/$nominal - 1)*100
    let worst = $worst
    if shift gt worst
      set worst = "$&shift"
    end
  end
end
if $nominal gt 0
  set shift_pct = $worst
end
echo "shift_pct = $shift_pct"
.endc
.end
