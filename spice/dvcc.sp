.subckt dvcc y1 y2 ref x xs zp1 zp2 zn ib vdd vss

* bias from ib (20 uA in)
xmb0 ib ib b0_deg vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 um fingers at 10 uA, the unit of every nmos mirror
xrb0 b0_deg vss vss rppd w=1u l=57.5u b=0 $ 15 kohm, 0.3 v of degeneration in every nmos current source
xmb1 vbp ib b1_deg vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA into the pmos reference
xrb1 b1_deg vss vss rppd w=1u l=115u b=0 $ 30 kohm, the same 0.3 v at 10 uA
xmb2 vbp vbp vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um finger at 10 uA, the unit of every pmos mirror

* cascode bias
xmb3 vcf vbp vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
xrcf vcf vcn vss rppd w=0.5u l=25u b=0 $ 13 kohm lifts the folding cascodes 0.13 v above vcn
xmb4 vcn vcn vss vss sg13_hv_nmos w=0.6u l=2.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak diode sets vcn so the x and z devices stay saturated at 150 uA peak
xmb5 vcp ib b5_deg vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
xrb5 b5_deg vss vss rppd w=1u l=115u b=0
xmb6 vcp vcp vdd vdd sg13_hv_pmos w=1u l=2.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak diode for vcp, the same margin on the pmos side

* input pairs (y1, xs) and (ref, y2)
xmt1 tail1 vbp vdd vdd sg13_hv_pmos w=16u l=1u ng=8 as=4.08p ad=3.04p ps=24.12u pd=19.04u $ 80 uA tail
xmt2 tail2 vbp vdd vdd sg13_hv_pmos w=16u l=1u ng=8 as=4.08p ad=3.04p ps=24.12u pd=19.04u $ 80 uA tail
xrs1a tail1 s1a vss rppd w=2u l=2.2u b=0 $ 320 ohm legs, more would add noise than linear range
xrs1b tail1 s1b vss rppd w=2u l=2.2u b=0
xrs2a tail2 s2a vss rppd w=2u l=2.2u b=0
xrs2b tail2 s2b vss rppd w=2u l=2.2u b=0
xmy1 fold_n y1 s1a tail1 sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ moderate inversion at 40 uA for noise
xmxs fold_p xs s1b tail1 sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmref fold_n ref s2a tail2 sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmy2 fold_p y2 s2b tail2 sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* folded cascode
xmsp fold_p ib sp_deg vss sg13_hv_nmos w=24u l=1u ng=12 as=5.68p ad=4.56p ps=30.2u pd=28.56u $ 120 uA, 40 uA left for the cascode
xrsp sp_deg vss vss rppd w=2u l=19.1u b=0 $ 2.5 kohm cuts the sink noise, the largest in the filter
xmsn fold_n ib sn_deg vss sg13_hv_nmos w=24u l=1u ng=12 as=5.68p ad=4.56p ps=30.2u pd=28.56u
xrsn sn_deg vss vss rppd w=2u l=19.1u b=0
xmcp mirror vcf fold_p vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ folding cascodes at 40 uA
xmcn gn vcf fold_n vss sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmtp top_p mirror tp_deg vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ short for a fast mirror pole, gp lags gn otherwise
xmtn top_n mirror tn_deg vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xrtp vdd tp_deg vss rppd w=1u l=40u b=0 $ 10.4 kohm takes the mirror's noise down, it was the largest in the conveyor
xrtn vdd tn_deg vss rppd w=1u l=40u b=0
xmtpc mirror vcp top_p vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ cascodes hold the mirror ratio while gp moves
xmtnc gp vcp top_n vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* class-ab control
xmfn gp vfn gn vss sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA each side of the floating source
xmfp gn vfp gp vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmb7 vfn vbp vdd vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
xmfnr vfn vfn stack_n vss sg13_hv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ half of mfn at half current
xmxnr stack_n stack_n vss vss sg13_hv_nmos w=1.2u l=0.5u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u $ one fifth of mxn sets 50 uA quiescent
xmb8 vfp ib b8_deg vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 uA
xrb8 b8_deg vss vss rppd w=1u l=115u b=0
xmfpr vfp vfp stack_p vdd sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ half of mfp at half current
xmxpr stack_p stack_p vdd vdd sg13_hv_pmos w=2u l=0.4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ one fifth of mxp

* compensation
xcgn gn_comp vss cap_cmim w=9u l=9u $ dominant pole, tracks rppd and cmim like the filter
xrgn gn gn_comp vss rppd w=1u l=24u b=0 $ 6.3 kohm puts a zero near 200 mhz, for margin at the x-loop crossing
xcgp vdd gp_comp cap_cmim w=9u l=9u
xrgp gp gp_comp vss rppd w=1u l=24u b=0

* x stage
xmxp xp_s gp vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 50 uA quiescent, small to keep gp light
xmxpc x vcp xp_s vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ cascoded like the z copies, so both see one drain voltage
xmxnc x vcn xn_s vss sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmxn xn_s gn vss vss sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 6u against 10u of pmos balances the push-pull gm

* z+ replicas
xmz1p z1p_s gp vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ exact replica of the x stage
xmz1pc zp1 vcp z1p_s vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmz1nc zp1 vcn z1n_s vss sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmz1n z1n_s gn vss vss sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmz2p z2p_s gp vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmz2pc zp2 vcp z2p_s vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmz2nc zp2 vcn z2n_s vss sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmz2n z2n_s gn vss vss sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* z- through mirrors
xmz3p z3p_s gp vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ replicas feeding the z- mirrors
xmz3pc sink_d vcp z3p_s vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmz3nc source_d vcn z3n_s vss sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmz3n z3n_s gn vss vss sg13_hv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmqnd qn_d sink_d vss vss sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ l=2u keeps flicker noise low
xmqndc sink_d vcn qn_d vss sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ low-voltage cascode, the bottom gate sits on the cascode drain
xmqno qn_o sink_d vss vss sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmqnoc zn vcn qn_o vss sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmqpd qp_d source_d vdd vdd sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ l=1u is enough, pmos flicker noise is lower
xmqpdc source_d vcp qp_d vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmqpo qp_o source_d vdd vdd sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmqpoc zn vcp qp_o vdd sg13_hv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.ends dvcc
