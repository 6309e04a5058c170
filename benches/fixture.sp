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

* estimated wire loads of the filter, on the nets between its cells, reached by their
* hierarchical names because the product netlists hold no ideal elements
cw_a iin 0 40f
cw_c1 xdut.xcore.c1 0 25f
cw_c2 xdut.xcore.c2 0 25f
cw_x1 xdut.xcore.x1 0 20f
cw_x2 xdut.xcore.x2 0 20f
cw_x3 xdut.xcore.x3 0 20f
cw_vag vag 0 100f
cw_ib1 xdut.ib1 0 30f
cw_ib2 xdut.ib2 0 30f
cw_ib3 xdut.ib3 0 30f
cw_ib4 xdut.ib4 0 30f
cw_vref xdut.vref 0 20f
