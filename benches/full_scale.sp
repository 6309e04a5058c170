kaglif lp full-scale and small tones against the small-signal response, 20 mhz unless frequency is set
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp
.param amplitude=100u
.param frequency=20meg
.csparam frequency={frequency}

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac signal, small-signal and tone
idac dac_ref iin dc 0 ac 1
itone dac_ref iin dc 0 sin(0 {amplitude} {frequency})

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

* whole periods of 200 samples, ten to settle and twenty in the fourier window.
* figure names carry the frequency in whole mhz, fs20_ at 20 mhz
let samples = 200
let settle = 10
let window = 20
let step = 1/(frequency*samples)
let stop = (settle + window)/frequency
set step = "$&step"
set stop = "$&stop"
let mhz = frequency/1e6
set mhz = "$&mhz"
set frequency = "$&frequency"

* small-signal lp gain
save i(vmlp)
ac lin 1 $frequency $frequency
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
  tran $step $stop 0 $step

* at full scale the lp record repeats only every 1 us at slow and 20 mhz, so the window
* spans twenty periods and its two halves are also taken apart to show how far the
* output is from a steady tone
  linearize i(vmlp) v(xdut.xcore.c1) v(vag)
  let count = length(time)
  let first = count - window*samples
  let middle = count - window*samples/2
  let last = count - 1
  let lp = i(vmlp)[first,last]
  let phase = 2*pi*frequency*time[first,last]
  let cosine = 2*mean(lp*cos(phase))
  let sine = 2*mean(lp*sin(phase))
  let output = sqrt(cosine^2 + sine^2)
  let lp = i(vmlp)[first,middle-1]
  let phase = 2*pi*frequency*time[first,middle-1]
  let early = sqrt(mean(lp*cos(phase))^2 + mean(lp*sin(phase))^2)*2
  let lp = i(vmlp)[middle,last]
  let phase = 2*pi*frequency*time[middle,last]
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
echo "fs{$mhz}_lp_ua = $lp_100"
echo "fs{$mhz}_small_ua = $&small_100"
echo "fs{$mhz}_error_db = $error_100"
echo "fs{$mhz}_spread_ua = $spread_100"
echo "fs{$mhz}_lp25_ua = $lp_25"
echo "fs{$mhz}_small25_ua = $&small_25"
echo "fs{$mhz}_error25_db = $error_25"
echo "fs{$mhz}_spread25_ua = $spread_25"
echo "fs{$mhz}_c1_high_v = $c1_high"
echo "fs{$mhz}_c1_low_v = $c1_low"
echo "fs{$mhz}_limit_ua = $&limit_ua"
echo "fs{$mhz}_limit_open = $limit_open"
.endc
.end
