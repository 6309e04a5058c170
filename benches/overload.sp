kaglif recovery from a 1 ma, 100 ns overload pulse
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* ten times full scale drives every conveyor far past its input range
iover dac_ref iin dc 0 pulse(0 1m 0.2u 5n 5n 100n 100u)

.control
let ripple_mv = 999
save v(xdut.xcore.c2) v(ilp) v(vag)
tran 1n 4u
* a filter that settles is quiet from 3 us on, while a limit cycle swings c2 by volts
let late = time gt 3u
let c2 = v(xdut.xcore.c2)
let ripple_mv = (vecmax(c2*late - 10*(1 - late)) - vecmin(c2*late + 10*(1 - late)))*1e3
echo "ripple_mv = $&ripple_mv"
.endc
.end
