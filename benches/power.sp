kaglif idle supply power from a transient
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac model, idle
vdac dac_ref 0 1.2
rdac iin dac_ref 200k noisy=0
cdac iin 0 0.3p

* next-stage loads
rlp ilp lp_ref 1k noisy=0
clp ilp 0 0.5p
vlp lp_ref 0 1.2
rbp ibp bp_ref 1k noisy=0
cbp ibp 0 0.5p
vbp bp_ref 0 1.2
rhp ihp hp_ref 1k noisy=0
chp ihp 0 0.5p
vhp hp_ref 0 1.2

.control
let power_mw = 999
tran 5n 4u
meas tran supply_current avg i(vdd) from=2u to=4u
let power_mw = -supply_current*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"
.endc
.end
