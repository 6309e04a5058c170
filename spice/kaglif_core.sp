.subckt kaglif_core a ilp ibp ihp vag ib1 ib2 ib3 it1 it2 it3 vdd vss

* hp summer, bp and lp integrators
* unused z outputs (u1 zn, u2 zn, u3 zp2) return to vss, never to vag
xu1 a c1 vag x1 x1 c1 ihp vss ib1 it1 vdd vss dvcc_summer
xu2 c1 vag vag x2 x2 c2 ibp vss ib2 it2 vdd vss dvcc
xu3 c2 vag vag x3 x3 ilp vss a ib3 it3 vdd vss dvcc
xrc a c1 c2 x1 x2 x3 vag vss khn_rc

.ends kaglif_core
