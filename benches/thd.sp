kaglif lp distortion at 100 ua peak, 2 mhz
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp
.include fixture.sp
.include wires.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac signal
itone dac_ref iin dc 0 sin(0 100u 2meg)

.control
save i(vmlp)
tran 1n 4u 0 1n
* a uniform 1 ns grid gives exactly 500 samples a period for tools/thd.tcl
linearize i(vmlp)
set wr_singlescale
set wr_vecnames
wrdata thd.dat i(vmlp)
.endc
.end
