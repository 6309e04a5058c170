.subckt vag_buffer in out sense ib vdd vss

* bias
xbias ib ib vss vss sg13_hv_nmos w=8u l=1u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u $ long l for mirror accuracy, 20 uA
xbias_feed pbias ib vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ half of ib into the pmos reference
xbias_p pbias pbias vdd vdd sg13_hv_pmos w=8u l=1u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u $ long l for mirror accuracy, 10 uA

* push half, sources the output
xpush_load push_drain pbias vdd vdd sg13_hv_pmos w=8u l=1u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u $ 10 uA through the replica
xpush_replica push_drain sense push_tail vss sg13_hv_nmos w=40u l=1u ng=8 as=9.5p ad=7.6p ps=53.8u pd=43.04u $ weak inversion, long l to limit dibl
xpush_main push_mirror in push_tail vss sg13_hv_nmos w=40u l=1u ng=8 as=9.5p ad=7.6p ps=53.8u pd=43.04u $ same as replica so it idles at 10 uA
xpush_shift vdd push_drain push_gate vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ high vgs keeps the replica saturated
xpush_sink push_gate ib vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 5 uA for the level shift
xpush_tail push_tail push_gate vss vss sg13_hv_nmos w=30u l=0.45u ng=6 as=7.6p ad=5.7p ps=43.04u pd=32.28u $ sinks 85 uA with 0.35 V drain at slow
* the fvf loop is compensated at the replica drain. the series resistor adds a zero
* that keeps the loop damped while the output stage runs at 600 uA.
xpush_zero push_drain push_comp vss rppd w=1u l=20u b=0 $ 5.3 kohm puts the zero near the fvf crossing
xpush_comp push_comp vss cap_cmim w=16u l=16u $ 0.38 pF holds the fvf crossing to 80-200 MHz
xpush_diode push_mirror push_mirror vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ min l for a high mirror pole
xpush_out out push_mirror vdd vdd sg13_hv_pmos w=32u l=0.4u ng=8 as=7.6p ad=6.08p ps=43.8u pd=35.04u $ ratio 8, 115 uA idle, 600 uA peak

* pull half, sinks the output
xpull_load pull_drain pbias vdd vdd sg13_hv_pmos w=8u l=1u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u $ matches push load
xpull_replica pull_drain in pull_tail vss sg13_hv_nmos w=40u l=1u ng=8 as=9.5p ad=7.6p ps=53.8u pd=43.04u $ matches push replica
xpull_main pull_mirror sense pull_tail vss sg13_hv_nmos w=40u l=1u ng=8 as=9.5p ad=7.6p ps=53.8u pd=43.04u $ matches push main
xpull_shift vdd pull_drain pull_gate vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ matches push shift
xpull_sink pull_gate ib vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ matches push sink
xpull_tail pull_tail pull_gate vss vss sg13_hv_nmos w=30u l=0.45u ng=6 as=7.6p ad=5.7p ps=43.04u pd=32.28u $ matches push tail
xpull_zero pull_drain pull_comp vss rppd w=1u l=20u b=0 $ matches push zero
xpull_comp pull_comp vss cap_cmim w=16u l=16u $ matches push comp
xpull_diode pull_mirror pull_mirror vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ min l for a high mirror pole
xpull_copy pull_turn pull_mirror vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 1:1 turn into the nmos mirror
xpull_turn pull_turn pull_turn vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u $ long l, the drain steps 0.5 V to the output
xpull_out out pull_turn vss vss sg13_hv_nmos w=40u l=1u ng=8 as=9.5p ad=7.6p ps=53.8u pd=43.04u $ ratio 8, 115 uA idle, 600 uA peak

.ends vag_buffer
