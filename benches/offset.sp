kaglif lp output offset current, one mismatch sample
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac model, idle
vdac dac_ref 0 1.2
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
* taken after a short transient, because a failed operating point would fall back to one silently
let ilp_offset_ua = 999
tran 5n 2u
meas tran lp_current avg i(vmlp) from=1.5u to=2u
let ilp_offset_ua = lp_current*1e6
echo "ilp_offset_ua = $&ilp_offset_ua"
.endc
.end
