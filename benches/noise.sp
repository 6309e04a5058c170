kaglif lp output noise current
.include ../spice/kaglif_core.sp
.include ../spice/kaglif.sp

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif

* dac model, noiseless
vdac dac_ref 0 1.2
idac dac_ref iin dc 0 ac 1
rdac iin dac_ref 200k noisy=0
cdac iin 0 0.3p

* next-stage loads, noiseless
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

* 1 v per ampere of lp pin current, so output noise reads in a/rthz
hsense lp_noise 0 vmlp 1

.control
let inoise_na = 999
noise v(lp_noise) idac dec 20 1k 20meg 1
setplot noise2
let inoise_na = onoise_total*1e9
echo "inoise_na = $&inoise_na"
* every device's contribution, ranked by tools/noise_rank.tcl
print all > noise_contributions.txt
.endc
.end
