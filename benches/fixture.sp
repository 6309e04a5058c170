* dac network, each deck adds its own signal source from dac_ref into iin
vdac dac_ref 0 1.2
rdac iin dac_ref 200k noisy=0
cdac iin 0 0.3p

* next-stage loads, with ammeters at the pins
vmlp ilp lp_load 0
rlp lp_load lp_ref 1k noisy=0
clp lp_load 0 0.5p
vlp lp_ref 0 1.2
vmbp ibp bp_load 0
rbp bp_load bp_ref 1k noisy=0
cbp bp_load 0 0.5p
vbp bp_ref 0 1.2
vmhp ihp hp_load 0
rhp hp_load hp_ref 1k noisy=0
chp hp_load 0 0.5p
vhp hp_ref 0 1.2
