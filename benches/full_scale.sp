kaglif lp at 20 mhz, full-scale and small tones against the small-signal response
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp
.param amplitude=100u

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac signal, small-signal and tone
idac dac_ref iin dc 0 ac 1
itone dac_ref iin dc 0 sin(0 {amplitude} 20meg)

.control
* failing values stand until each step succeeds, and values cross plots as shell variables
set small_gain = 0
set lp_100 = 0
set lp_25 = 0
set spread_100 = 99
set spread_25 = 99
set error_100 = 99
set error_25 = 99
set c1_high = 99
set c1_low = 99
set limit_open = 0

* small-signal lp gain at 20 mhz
save i(vmlp)
ac lin 1 20meg 20meg
let gain = abs(i(vmlp))
set small_gain = "$&gain"

* tone runs. the first two are 100 ua and 25 ua, then the 1 db limit is bracketed
* between the largest amplitude inside 1 db and the smallest outside it, up to 200 ua
set inside = 0
set outside = 0
foreach run 0 1 2 3 4 5
  let amplitude = 100e-6
  if $run eq 1
    let amplitude = 25e-6
  end
  if $run ge 2
    if $outside eq 0
      if $run ge 3
        break
      end
      let amplitude = 200e-6
    else
      let amplitude = ($inside + $outside)/2
    end
  end
  set amplitude = "$&amplitude"
  alterparam amplitude = $amplitude
  reset
  save i(vmlp) v(xdut.xcore.c1) v(vag)
  tran 0.25n 1500n 0 0.25n

* fourier over the last twenty whole periods, 200 samples each, after 500 ns of settling.
* at full scale the lp record repeats only every 1 us at slow, so the window spans 1 us
* and the two halves are also taken apart to show how far the output is from a steady tone.
  linearize i(vmlp) v(xdut.xcore.c1) v(vag)
  let count = length(time)
  let first = count - 4000
  let middle = count - 2000
  let last = count - 1
  let lp = i(vmlp)[first,last]
  let phase = 2*pi*20e6*time[first,last]
  let cosine = 2*mean(lp*cos(phase))
  let sine = 2*mean(lp*sin(phase))
  let output = sqrt(cosine^2 + sine^2)
  let lp = i(vmlp)[first,middle-1]
  let phase = 2*pi*20e6*time[first,middle-1]
  let early = sqrt(mean(lp*cos(phase))^2 + mean(lp*sin(phase))^2)*2
  let lp = i(vmlp)[middle,last]
  let phase = 2*pi*20e6*time[middle,last]
  let late = sqrt(mean(lp*cos(phase))^2 + mean(lp*sin(phase))^2)*2
  let spread_ua = abs(early - late)*1e6
  let error = 20*log10((output + 1e-15)/($amplitude*$small_gain + 1e-15))
  let output_ua = output*1e6
  let amplitude_ua = $amplitude*1e6
  echo "tone $&amplitude_ua ua peak: lp $&output_ua ua, halves $&spread_ua ua apart, $&error db from small signal"

  if $run eq 0
    set lp_100 = "$&output_ua"
    set spread_100 = "$&spread_ua"
    set error_100 = "$&error"
    let swing = v(xdut.xcore.c1)[first,last] - v(vag)[first,last]
    let high = vecmax(swing)
    let low = -vecmin(swing)
    set c1_high = "$&high"
    set c1_low = "$&low"
  end
  if $run eq 1
    set lp_25 = "$&output_ua"
    set spread_25 = "$&spread_ua"
    set error_25 = "$&error"
  end

  if abs(error) le 1
    if $amplitude gt $inside
      set inside = $amplitude
    end
  else
    if ($outside eq 0) | ($amplitude lt $outside)
      set outside = $amplitude
    end
  end
end

* an upper end that never left 1 db leaves the limit open
if $outside eq 0
  set limit_open = 1
end
let limit_ua = $inside*1e6
let small_100 = 100*$small_gain
let small_25 = 25*$small_gain
echo "fs20_lp_ua = $lp_100"
echo "fs20_small_ua = $&small_100"
echo "fs20_error_db = $error_100"
echo "fs20_spread_ua = $spread_100"
echo "fs20_lp25_ua = $lp_25"
echo "fs20_small25_ua = $&small_25"
echo "fs20_error25_db = $error_25"
echo "fs20_spread25_ua = $spread_25"
echo "fs20_c1_high_v = $c1_high"
echo "fs20_c1_low_v = $c1_low"
echo "fs20_limit_ua = $&limit_ua"
echo "fs20_limit_open = $limit_open"
.endc
.end
