* estimated wire loads between the filter's cells, reached by hierarchical name because the
* product netlists hold no ideal elements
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
