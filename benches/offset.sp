kaglif lp output offset current, one mismatch sample
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

.control
* taken after a short transient, because a failed operating point would fall back to one silently
let ilp_offset_ua = 999
tran 5n 2u
meas tran lp_current avg i(vmlp) from=1.5u to=2u
let ilp_offset_ua = lp_current*1e6
echo "ilp_offset_ua = $&ilp_offset_ua"
.endc
.end
