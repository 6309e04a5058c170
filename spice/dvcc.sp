.subckt dvcc y1 y2 ref x xs zp1 zp2 zn ib it vdd vss zero=21u

* bias from ib (20 uA in)
xmb0 ib ib b0_deg vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 um fingers at 10 uA, the unit of every nmos mirror
xrb0 b0_deg vss vss rppd w=1u l=47.9u b=0 $ 12.5 kohm, 0.25 v of degeneration in every nmos current source
xmb1 vbp ib b1_deg vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA into the pmos reference
xrb1 b1_deg vss vss rppd w=1u l=95.8u b=0 $ 25 kohm, the same 0.25 v at 10 uA
xmb2 vbp vbp vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um finger at 10 uA, the unit of every pmos mirror

* cascode bias, from replicas of the folding cascodes over fixed drops, so the fold nodes
* sit at a set level above the rails whatever the thresholds do
xmb3 vcn vbp vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
xrcn vcn vcf vss rppd w=1u l=80u b=0 $ output cascodes above the folding cascodes, for the output devices' peak
xmb4 vcf vcf fold_level vss sg13_hv_nmos w=2.7u l=0.5u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ replica of the folding cascodes at their current density
xrcf fold_level vss vss rppd w=1u l=180u b=0 $ the fold nodes settle near this drop
xmb5 vcp ib b5_deg vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
xrb5 b5_deg vss vss rppd w=1u l=95.8u b=0
xrcp vcpf vcp vss rppd w=1u l=192u b=0 $ output cascodes below the mirror cascodes, for the output devices' peak
xmb6 vcpf vcpf top_level vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of the mirror cascodes at their current density
xrcpf vdd top_level vss rppd w=1u l=153u b=0 $ the mirror cascode sources settle near this drop

* input stage bias from it (20 uA in), a port of its own so that u1 alone can take more
* current for its input range while the three conveyors share one layout
xmb9 it it b9_deg vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrb9 b9_deg vss vss rppd w=1u l=47.9u b=0
xmb10 vbt it b10_deg vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA into the tail reference
xrb10 b10_deg vss vss rppd w=1u l=95.8u b=0
xmb11 vbt vbt vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pairs (y1, xs) and (ref, y2)
xmt1 tail1 vbt vdd vdd sg13_hv_pmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ 120 uA tail at 20 uA into it
xmt2 tail2 vbt vdd vdd sg13_hv_pmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ 120 uA tail
xrs1a tail1 s1a vss rppd w=8u l=9.58u b=0 $ 320 ohm legs, more would add noise than linear range
xrs1b tail1 s1b vss rppd w=8u l=9.58u b=0
xrs2a tail2 s2a vss rppd w=8u l=9.58u b=0
xrs2b tail2 s2b vss rppd w=8u l=9.58u b=0
xmy1 fold_n y1 s1a tail1 sg13_hv_pmos w=48u l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 60 uA in moderate inversion, 48 um keeps the fold nodes light for the x-loop margin
xmxs fold_p xs s1b tail1 sg13_hv_pmos w=48u l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xmref fold_n ref s2a tail2 sg13_hv_pmos w=48u l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xmy2 fold_p y2 s2b tail2 sg13_hv_pmos w=48u l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u

* folded cascode, each sink in two parts: one follows the tails, the other keeps 60 uA in
* the cascode whatever it is
xmsp fold_p it sp_deg vss sg13_hv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ 120 uA, the pair currents
xrsp sp_deg vss vss rppd w=4u l=31.8u b=0 $ 0.25 v of degeneration keeps the sink noise below the input pairs
xmsq fold_p ib sq_deg vss sg13_hv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 60 uA for the cascode
xrsq sq_deg vss vss rppd w=2u l=31.8u b=0
xmsn fold_n it sn_deg vss sg13_hv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xrsn sn_deg vss vss rppd w=4u l=31.8u b=0
xmsm fold_n ib sm_deg vss sg13_hv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xrsm sm_deg vss vss rppd w=2u l=31.8u b=0
xmcp mirror vcf fold_p vss sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ folding cascodes at 60 uA
xmcn gn vcf fold_n vss sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmtp top_p mirror tp_deg vdd sg13_hv_pmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ short for a fast mirror pole
xmtn top_n mirror tn_deg vdd sg13_hv_pmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xrtp vdd tp_deg vss rppd w=2u l=32u b=0 $ degeneration takes the mirror's noise down
xrtn vdd tn_deg vss rppd w=2u l=32u b=0
xctp tp_deg vdd cap_cmim w=14u l=14u $ bypasses the degeneration above the loop's crossing, so gp keeps up with gn
xctn tn_deg vdd cap_cmim w=14u l=14u
xmtpc mirror vcpf top_p vdd sg13_hv_pmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ cascodes hold the mirror ratio while gp moves
xmtnc gp vcpf top_n vdd sg13_hv_pmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* class-ab control
xmfn gp vfn gn vss sg13_hv_nmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ 30 uA each side of the floating source
xmfp gn vfp gp vdd sg13_hv_pmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmb7 vfn vbp vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
xmfnr vfn vfn stack_n vss sg13_hv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ a third of mfn at a third of its current
xmxnr stack_n stack_n xnr_deg vss sg13_hv_nmos w=4.8u l=0.5u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u $ one fifth of the x stage sets 50 uA quiescent
xrxnr xnr_deg vss vss rppd w=1u l=19.08u b=0 $ five times the x stage's degeneration
xmb8 vfp ib b8_deg vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
xrb8 b8_deg vss vss rppd w=1u l=95.8u b=0
xmfpr vfp vfp stack_p vdd sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ a third of mfp at a third of its current
xmxpr stack_p stack_p xpr_deg vdd sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ one fifth of the x stage
xrxpr vdd xpr_deg vss rppd w=1u l=19.08u b=0

* output current limit
xmkn vss vcf gn vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clamps gn and gp far beyond full scale, so an overload cannot leave the filter in a limit cycle
xmkp vdd vcpf gp vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* compensation
xcgn gn_comp vss cap_cmim w=14u l=14u $ dominant pole, tracks rppd and cmim like the filter, sized for u1 at 1.5 times the input-stage current
xrgn gn gn_comp vss rppd w=1u l={zero} b=0 $ zero near 100 mhz, for margin at the x-loop crossing
xcgp vdd gp_comp cap_cmim w=14u l=14u
xrgp gp gp_comp vss rppd w=1u l={zero} b=0

* x stage, two output units, so each z copy carries half the x current
xmxp1 xp1_s gp xp1_deg vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 25 uA quiescent
xrxp1 vdd xp1_deg vss rppd w=4u l=30.55u b=0 $ 2 kohm, gm rs near 0.5, so rppd sets the copy ratio
xmxp2 xp2_s gp xp2_deg vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrxp2 vdd xp2_deg vss rppd w=4u l=30.55u b=0
xmxpc1 x vcp xp1_s vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ cascoded like the z copies, so both see one drain voltage
xmxpc2 x vcp xp2_s vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmxnc1 x vcn xn1_s vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmxnc2 x vcn xn2_s vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmxn1 xn1_s gn xn1_deg vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ wide and degenerated for flicker noise and matching
xrxn1 xn1_deg vss vss rppd w=4u l=30.55u b=0
xmxn2 xn2_s gn xn2_deg vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xrxn2 xn2_deg vss vss rppd w=4u l=30.55u b=0

* z+ copies, one unit each
xmz1p z1p_s gp z1p_deg vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrz1p vdd z1p_deg vss rppd w=4u l=30.55u b=0
xmz1pc zp1 vcp z1p_s vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmz1nc zp1 vcn z1n_s vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmz1n z1n_s gn z1n_deg vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xrz1n z1n_deg vss vss rppd w=4u l=30.55u b=0
xmz2p z2p_s gp z2p_deg vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrz2p vdd z2p_deg vss rppd w=4u l=30.55u b=0
xmz2pc zp2 vcp z2p_s vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmz2nc zp2 vcn z2n_s vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmz2n z2n_s gn z2n_deg vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xrz2n z2n_deg vss vss rppd w=4u l=30.55u b=0

* z- from a copy through degenerated mirrors, whose gain the resistor ratio sets
xmz3p z3p_s gp z3p_deg vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrz3p vdd z3p_deg vss rppd w=4u l=30.55u b=0
xmz3pc sink_d vcp z3p_s vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmz3nc source_d vcn z3n_s vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmz3n z3n_s gn z3n_deg vss sg13_hv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xrz3n z3n_deg vss vss rppd w=4u l=30.55u b=0
xmqnd qn_d sink_d qnd_deg vss sg13_hv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ diode side of the nmos mirror
xmqndc sink_d vcf qn_d vss sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ on the folding cascodes' lower bias, which leaves the mirror room when hot
xrqnd qnd_deg vss vss rppd w=4u l=22.84u b=0 $ 1.5 kohm, ten times 1/gm, sets the mirror gain
xmqno qn_o sink_d qno_deg vss sg13_hv_nmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xrqno qno_deg vss vss rppd w=4u l=22.84u b=0
xmqnoc zn vcf qn_o vss sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmqpd qp_d source_d qpd_deg vdd sg13_hv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ diode side of the pmos mirror
xmqpdc source_d vcp qp_d vdd sg13_hv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xrqpd vdd qpd_deg vss rppd w=4u l=22.84u b=0
xmqpo qp_o source_d qpo_deg vdd sg13_hv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xrqpo vdd qpo_deg vss rppd w=4u l=22.84u b=0
xmqpoc zn vcp qp_o vdd sg13_hv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

.ends dvcc
