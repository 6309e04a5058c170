* wire loads between the filter's cells, reached by hierarchical name because the product
* netlists hold no ideal elements. the core's lines take the extracted top-level wiring of
* the drawn kaglif_core (an x line with its sense line). vag has 86 fF in the core and, like
* ib4 and vref, an estimate for the routes to the analog-ground buffer and the bias
cw_a iin 0 90f
cw_c1 xdut.xcore.c1 0 39f
cw_c2 xdut.xcore.c2 0 35f
cw_x1 xdut.xcore.x1 0 31f
cw_x2 xdut.xcore.x2 0 24f
cw_x3 xdut.xcore.x3 0 48f
cw_hp ihp 0 27f
cw_bp ibp 0 58f
cw_lp ilp 0 86f
cw_vag vag 0 150f
cw_ib1 xdut.ib1 0 10f
cw_ib2 xdut.ib2 0 33f
cw_ib3 xdut.ib3 0 43f
cw_it1 xdut.it1 0 11f
cw_it2 xdut.it2 0 33f
cw_it3 xdut.it3 0 62f
cw_ib4 xdut.ib4 0 30f
cw_vref xdut.vref 0 20f
