kaglif recovery from a 100 ns overload pulse into the input
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp

.param pulse=1m

* a limit cycle swings c2 by volts and a settled filter by under a microvolt, so a relative
* tolerance of 1e-3 decides the row as well and runs a cycling point about four times faster
.options reltol=1e-3

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* the default, ten times full scale, drives every conveyor far past its input range
iover dac_ref iin dc 0 pulse(0 {pulse} 0.2u 5n 5n 100n 100u)

.control
let ripple_mv = 999
let c1_swing_mv = 999
let c1_peak_mv = 999
save v(xdut.xcore.c2) v(xdut.xcore.c1) v(ilp) v(vag)
tran 1n 4u

* a filter that settles is quiet from 3 us on, while a limit cycle swings c2 by volts
let late = time gt 3u
let c2 = v(xdut.xcore.c2)
let ripple_mv = (vecmax(c2*late - 10*(1 - late)) - vecmin(c2*late + 10*(1 - late)))*1e3
echo "ripple_mv = $&ripple_mv"

* c1 about vag, largest over the pulse and the first ring, and peak to peak from 3 us
let ring = (time gt 0.2u) & (time lt 0.5u)
let c1 = v(xdut.xcore.c1) - v(vag)
let c1_peak_mv = vecmax(abs(c1)*ring)*1e3
let c1_swing_mv = (vecmax(c1*late - 10*(1 - late)) - vecmin(c1*late + 10*(1 - late)))*1e3
echo "c1_peak_mv = $&c1_peak_mv"
echo "c1_swing_mv = $&c1_swing_mv"
wrdata overload_c1.dat c1
.endc
.end
