kaglif lp distortion at 100 ua peak, 2 mhz
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac model
vdac dac_ref 0 1.2
itone dac_ref iin dc 0 sin(0 100u 2meg)
rdac iin dac_ref 200k noisy=0
cdac iin 0 0.3p

* next-stage loads
vmlp ilp lp_load 0
rlp lp_load lp_ref 1k noisy=0
clp lp_load 0 0.5p
vlp lp_ref 0 1.2
rbp ibp bp_ref 1k noisy=0
cbp ibp 0 0.5p
vbp bp_ref 0 1.2
rhp ihp hp_ref 1k noisy=0
chp ihp 0 0.5p
vhp hp_ref 0 1.2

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
