kaglif idle supply power from a transient
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

.control
let power_mw = 999
tran 5n 4u
meas tran supply_current avg i(vdd) from=2u to=4u
let power_mw = -supply_current*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"
.endc
.end
