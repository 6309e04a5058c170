dvcc wired as the summer, x against a dc sweep of y2
.include ../spice/bias.sp

vdd vdd 0 {vdd}
xbias vdd 0 ib ib_spare2 ib_spare3 ib_spare4 it it_spare2 it_spare3 vref bias
xspare2 ib_spare2 ib_spare2 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xspare3 ib_spare3 ib_spare3 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xspare4 ib_spare4 ib_spare4 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xspare_it2 it_spare2 it_spare2 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xspare_it3 it_spare3 it_spare3 0 0 sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* y1 and ref at the analog ground, y2 swept about it as c1 moves in the filter. the
* bench source takes the level of the bias block's vref, which the analog-ground buffer
* follows in the filter
vag vag 0 {0.4*vdd}
vy2 y2 vag dc 0
xd vag y2 vag x x zp1 zp2 0 ib it vdd 0 dvcc
rx x vag 2.05k noisy=0
rz1 zp1 z_ref 1k noisy=0
rz2 zp2 z_ref 1k noisy=0
vz z_ref 0 1.2

.control
let range_neg_v = 0
let range_pos_v = 0
let x_neg500_v = 0
let x_pos500_v = 0
let ratio_neg500 = 0
let ratio_pos500 = 0
let x_neg900_v = 0
let x_pos900_v = 0
let hysteresis_mv = 999
let hysteresis_at = 0
save v(x) v(vag) v(y2) v(vref)
op
let vref_v = v(vref)
alter vag dc = $&vref_v
dc vy2 -0.9 0.9 2m

let dv = v(y2) - v(vag)
let out = v(x) - v(vag)
let centre = 450
let out0 = out[centre]
let slope = (out[centre+1] - out[centre-1])/(dv[centre+1] - dv[centre-1])
echo "u1_slope = $&slope"

* the 1 db range is where the deviation from the small-signal line first leaves -1 db to +1 db
let low = 10^(-1/20)
let high = 10^(1/20)
let n = length(dv)
* a range past the sweep prints the sweep's end
let range_pos_v = dv[n-1]
let range_neg_v = dv[0]
let k = centre + 1
while k < n
  let ratio = (out[k] - out0)/(slope*dv[k])
  if (ratio lt low) | (ratio gt high)
    let range_pos_v = dv[k]
    break
  end
  let k = k + 1
end
let k = centre - 1
while k ge 0
  let ratio = (out[k] - out0)/(slope*dv[k])
  if (ratio lt low) | (ratio gt high)
    let range_neg_v = dv[k]
    break
  end
  let k = k - 1
end

* beyond the range x either overshoots (ratio above 1) or compresses, and at the sweep's
* ends it rests at the level that the pairs or the x stage's clamps allow
let x_neg500_v = out[200] - out0
let x_pos500_v = out[700] - out0
let x_neg900_v = out[0] - out0
let x_pos900_v = out[n-1] - out0
let ratio_neg500 = x_neg500_v/(slope*dv[200])
let ratio_pos500 = x_pos500_v/(slope*dv[700])
echo "u1_range_neg_v = $&range_neg_v"
echo "u1_range_pos_v = $&range_pos_v"
echo "u1_x_neg500_v = $&x_neg500_v"
echo "u1_x_pos500_v = $&x_pos500_v"
echo "u1_ratio_neg500 = $&ratio_neg500"
echo "u1_ratio_pos500 = $&ratio_pos500"
echo "u1_x_neg900_v = $&x_neg900_v"
echo "u1_x_pos900_v = $&x_pos900_v"
wrdata u1_range.dat out

* the same sweep downwards, because a loop that snaps past its range may also hold
set rising_plot = $curplot
dc vy2 0.9 -0.9 -2m
let falling = v(x) - v(vag)
let rising = {$rising_plot}.out
let sweep = {$rising_plot}.dv
let n = length(sweep)
let hysteresis_mv = 0
let hysteresis_at = 0
let k = 0
while k < n
  let gap = abs(rising[k] - falling[n - 1 - k])*1e3
  if gap gt hysteresis_mv
    let hysteresis_mv = gap
    let hysteresis_at = sweep[k]
  end
  let k = k + 1
end
echo "u1_hysteresis_mv = $&hysteresis_mv"
echo "u1_hysteresis_at_v = $&hysteresis_at"
wrdata u1_range_down.dat falling
.endc
.end
