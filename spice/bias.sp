.subckt bias vdd vss ib1 ib2 ib3 ib4 it1 it2 it3 vref scale=1

* beta multiplier core
* vov about 0.25 v at 20 ua, two 6u fingers, l=2u for matching
xm1 vbn vbn vss vss sg13_hv_nmos w=12u l=2u ng=2 as=4.56p ad=2.28p ps=25.52u pd=12.76u
* k=4 (eight 6u fingers) sets gm1 = 2(1-1/sqrt(k))/rs = 1/rs
xm2 d2 vbn s2 vss sg13_hv_nmos w=48u l=2u ng=8 as=11.4p ad=9.12p ps=63.8u pd=51.04u
* 45u/2u is 5.85 kohm, sets the core current to 20 ua at tt
xrs s2 vss vss rppd w=2u l=45u b=0
* copies of m1 and m2 hold the m2 drain near the m1 drain, so vdd does not move the core current
xm1c vbnc vbnc vbn vss sg13_hv_nmos w=12u l=2u ng=2 as=4.56p ad=2.28p ps=25.52u pd=12.76u
xm2c vbpc vbnc d2 vss sg13_hv_nmos w=48u l=2u ng=8 as=11.4p ad=9.12p ps=63.8u pd=51.04u

* pmos mirror with self-biased cascode
* w/l=24 gives vov about 0.25 v, one 48u finger keeps the narrow-width error of scale below 0.05%
xm3 d3 vbp vdd vdd sg13_hv_pmos w=48u l=2u ng=1 as=18.24p ad=18.24p ps=96.76u pd=96.76u
* l=1u cascode at twice the w/l of m3 to save headroom
xm3c vbp vbpc d3 vdd sg13_hv_pmos w=48u l=1u ng=1 as=18.24p ad=18.24p ps=96.76u pd=96.76u
* 20 kohm drops 0.4 v at 20 ua, which puts vsd of m3 to m8 near 0.35 v, above vdsat
xrb vbp vbpc vss rppd w=1u l=77u b=0
xm4 d4 vbp vdd vdd sg13_hv_pmos w=48u l=2u ng=1 as=18.24p ad=18.24p ps=96.76u pd=96.76u
xm4c vbnc vbpc d4 vdd sg13_hv_pmos w=48u l=1u ng=1 as=18.24p ad=18.24p ps=96.76u pd=96.76u

* output mirrors
* copies of m3 and m3c, only the width follows scale
xm5 d5 vbp vdd vdd sg13_hv_pmos w={scale*48u} l=2u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm5c ib1 vbpc d5 vdd sg13_hv_pmos w={scale*48u} l=1u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm6 d6 vbp vdd vdd sg13_hv_pmos w={scale*48u} l=2u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm6c ib2 vbpc d6 vdd sg13_hv_pmos w={scale*48u} l=1u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm7 d7 vbp vdd vdd sg13_hv_pmos w={scale*48u} l=2u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm7c ib3 vbpc d7 vdd sg13_hv_pmos w={scale*48u} l=1u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm8 d8 vbp vdd vdd sg13_hv_pmos w={scale*48u} l=2u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm8c ib4 vbpc d8 vdd sg13_hv_pmos w={scale*48u} l=1u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}

* input-stage currents of the conveyors, it1 1.5 times the others for u1's input range
xm9 d9 vbp vdd vdd sg13_hv_pmos w={scale*72u} l=2u ng=1 as={scale*27.36p} ad={scale*27.36p} ps={2*(scale*72u+0.38u)} pd={2*(scale*72u+0.38u)}
xm9c it1 vbpc d9 vdd sg13_hv_pmos w={scale*72u} l=1u ng=1 as={scale*27.36p} ad={scale*27.36p} ps={2*(scale*72u+0.38u)} pd={2*(scale*72u+0.38u)}
xm10 d10 vbp vdd vdd sg13_hv_pmos w={scale*48u} l=2u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm10c it2 vbpc d10 vdd sg13_hv_pmos w={scale*48u} l=1u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm11 d11 vbp vdd vdd sg13_hv_pmos w={scale*48u} l=2u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}
xm11c it3 vbpc d11 vdd sg13_hv_pmos w={scale*48u} l=1u ng=1 as={scale*18.24p} ad={scale*18.24p} ps={2*(scale*48u+0.38u)} pd={2*(scale*48u+0.38u)}

* start-up
* w/l=0.01 pull-up limits the standing current to about 1 ua
xmpu kick vss vdd vdd sg13_hv_pmos w=0.5u l=50u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* 1/3 of m1, outruns the pull-up once the core carries a few ua
xmsn kick vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* small kick device, pulls vbp toward vbn while the core is off
xmk vbp kick vbn vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* analog ground reference
* vref is 0.23 vdd plus 10 ua of core current into 60 kohm. that current rises about 17% from
* 27 to 85 c against rppd, so vag rises about 0.1 v hot, where the nmos output half runs short
* half of m3 for 10 ua, not scaled because it sets vag and no conveyor current
xm12 d12 vbp vdd vdd sg13_hv_pmos w=24u l=2u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u
* l=1u cascode at twice the w/l of m12, as for m3c
xm12c vref vbpc d12 vdd sg13_hv_pmos w=24u l=1u ng=1 as=9.12p ad=9.12p ps=48.76u pd=48.76u
* five equal 52 kohm units above vref and 78 kohm below set the vdd share to 0.23
xrv1 vdd t1 vss rppd w=1u l=200u b=0
xrv2 t1 t2 vss rppd w=1u l=200u b=0
xrv3 t2 t3 vss rppd w=1u l=200u b=0
xrv4 t3 t4 vss rppd w=1u l=200u b=0
xrv5 t4 vref vss rppd w=1u l=200u b=0
xrv6 vref vss vss rppd w=1u l=300u b=0
* 2 pf against the 60 kohm at vref puts the filter pole near 1.3 mhz
xcv vref vss cap_cmim w=36.5u l=36.5u

.ends bias
