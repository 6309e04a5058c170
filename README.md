# KAGLIF

KAGLIF is a current-mode second-order lowpass filter with a 20 MHz corner for the IHP SG13G2 process, built on the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) for a 3.0 to 3.6 V supply from -40 to 85 C. It smooths the output current of the pilot-tone DAC in the transmit section of an optical-link chip. The filter is a current-mode KHN biquad of differential voltage current conveyors (DVCCs) whose only passives are grounded rppd resistors and cap_cmim capacitors, so its corner is set by passives and not by a transconductance. The HP, BP and LP outputs are high-impedance Z currents.

With the conveyor relations V(X) - V(REF) = V(Y1) - V(Y2) and I(Z+) = -I(Z-) = k I(X), and with R2 to R4 standing for their resistance divided by k, the LP transfer is

    I(LP)/iin = w0^2 / (s^2 + s/(C1 R2) + w0^2)
    w0 = sqrt(R1/(R2 R3 R4 C1 C2))      Q = sqrt(R1 R2 C1/(R3 R4 C2))

and the LP gain at DC is exactly the ratio of U3's two Z gains, whatever the resistors.

The datasheet (doc/datasheet.rst) states every figure with its source, the limits of operation and the plots, and doc/model.rst describes the conveyor model and its records.

## Block diagram

    iin --> A --+-- R1 -- VAG
                +--> U1.Y1   U1.Y2 <-- C1      U1.X --> R2 -- VAG   U1.Z+ --> C1, ihp
                             U2.Y1 <-- C1      U2.X --> R3 -- VAG   U2.Z+ --> C2, ibp
                             U3.Y1 <-- C2      U3.X --> R4 -- VAG   U3.Z+ --> ilp
                A <---------------------------------------------   U3.Z-
    C1, C2, CVAG -- VAG      U2.Y2 = U3.Y2 = every REF = VAG
    bias: beta multiplier + start-up --> ib1..ib4, vref      vag_buffer: vref --> VAG

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V |
| iin | current in | zero-mean signal current from the DAC, up to 100 uA peak up to 5 MHz (datasheet, Limits) |
| ilp, ibp, ihp | current out | Z outputs into the next stage's input |
| vag | out | analog ground, for monitoring only |
| scale | parameter | bias current scale, nominal 1, for the bias-step testbench |

## Results

Every figure in the first table comes from one run of `signoff run signoff/kaglif.toml` (the CI run of commit 23d9f10), in which dvcc, dvcc_summer and khn_rc are the netlists that Magic extracts from the drawn core (device junctions and wiring capacitance) and vag_buffer and bias are their schematics with junction areas. The wiring between the cells carries the capacitance of the drawn core's own routes, and the routes to the buffer and the bias an estimate (benches/wires.sp). Because two cells have no layout yet, signoff labels each row "on the schematic". The specification names the schematic for the bias step, so the own row corner_bias_step_schematic runs the same testbench on the schematics of every cell (benches/schematic.tcl), each drawn cell with the wire loads of its extraction (Layout). The corners are the PDK's typical, slow (ss, rppd and cmim wcs) and fast (ff, bcs, bcs) ones, each at -40 and 85 C with 3.0 and 3.6 V where the row asks for it. Rows that are not met stand in signoff/pending with their best figure and the attempts made.

| row | tt | worst, where | limit | status |
|---|---|---|---|---|
| function_pass_tt (2 MHz tone, 3.3 V, 27 C) | -0.02 dB | -0.02 dB | at least -3 dB | met |
| function_reject_tt (100 MHz tone, 3.3 V, 27 C) | 36.6 dB | 36.6 dB | at least 20 dB | met |
| function_pass | -0.03 to -0.01 dB | -0.05 dB, slow, -40 C, 3.6 V | at least -3 dB | met |
| function_reject | 35.8 to 37.4 dB | 30.4 dB, fast, -40 C, 3.6 V | at least 20 dB | met |
| corner | 17.6 to 17.7 MHz | 14.4 MHz (slow, 85 C, 3.6 V) to 22.2 MHz (fast, -40 C, 3.0 V) | 14 to 26 MHz | met |
| corner_bias_step (3.3 V, 27 C) | 2.51 % | 2.51 % | at most 3 % | met |
| corner_bias_step_schematic (own row, the schematic with wire loads, 3.3 V, 27 C) | 2.62 % | 2.62 % | at most 3 % | met |
| gain (1 MHz) | -0.03 to -0.02 dB | -0.04 dB, slow, -40 C, 3.6 V | -0.5 to 0.5 dB | met |
| noise (1 kHz to 20 MHz, .noise) | 40.6 to 51.7 nA rms | 56.1 nA rms, fast, 85 C, 3.6 V | at most 60 nA rms | met |
| thd (100 uA peak, 2 MHz) | -48.5 to -46.5 dBc | -45.3 dBc, slow, -40 C, 3.6 V | at most -46 dBc | pending |
| pm_x1 | 64.5 to 70.1 deg | 59.1 deg, fast, -40 C, 3.6 V | at least 55 deg | met |
| pm_x2 | 66.5 to 67.5 deg | 64.9 deg, fast, 85 C, 3.6 V | at least 55 deg | met |
| pm_x3 | 60.9 to 64.1 deg | 59.5 deg, fast, 85 C, 3.0 V | at least 55 deg | met |
| pm_vag | 76.2 to 76.5 deg | 75.5 deg, fast, 85 C, 3.6 V | at least 55 deg | met |
| startup (1 us and 100 us ramps) | 0.68 to 1.03 us | 1.23 us, slow, -40 C, 3.0 V | at most 10 us | met |
| power (3.3 V, 27 C) | 7.49 mW | 7.49 mW | at most 9 mW | met |
| offset_sigma (stretch, 20 samples, 3.3 V, 27 C) | 1.92 uA | 1.92 uA | at most 2 uA | met, gates nothing |
| noise_stretch | 40.6 to 51.7 nA rms | 56.1 nA rms | at most 40 nA rms | missed, gates nothing |
| thd_stretch | -48.5 to -46.5 dBc | -45.3 dBc | at most -55 dBc | missed, gates nothing |
| peaking (own row, LP peak above the 1 MHz gain) | 0.04 to 0.22 dB | 0.44 dB, fast, 85 C, 3.0 V | at most 0.5 dB | met |
| overload_recovery (own row, 1 mA for 100 ns) | below 0.001 mV | below 0.001 mV | at most 1 mV | met |
| model_corner (conveyor model against the transistors) | 2.44 % | 2.44 %, tt | at most 3 % | met |
| x_port_pole (own row, R/(2 pi L_X) of the fitted conveyor) | 98.0 MHz | 80.9 MHz, slow | at least 80 MHz | met |

The peaking row aims at Butterworth and holds 0.3 dB or less everywhere but at fast, 85 C. U1, whose input pairs carry the whole C1 swing, runs its input stage at 1.5 times the current of U2 and U3, which settles the filter after the overload pulse at every point. The three conveyors share one compensation capacitor, set between the X-port pole and the bias step, and U1 takes a shorter zero resistor (dvcc_summer), because its Z+ copy returns through C1 to its own Y2 pair and lifts its X loop's crossing. The margins are thin on x_port_pole (0.9 MHz) and on the slow end of the corner (0.4 MHz). doc/failures.rst records the variants tried, doc/damping_runs.rst the runs that tested the limit-cycle mechanism and the excess-phase budget, and the planted fault that removes the output clamps leaves the filter in a limit cycle at tt, -40 C, 3.6 V.

At fast, 85 C, 3.6 V the noise testbench splits the 56.1 nA by cell from the noise components, which add up to the total: U1 27.8 nA, U2 28.6 nA, U3 35.6 nA, khn_rc 16.4 nA, bias 4.6 nA and vag_buffer 1.9 nA. The written budget of doc/failures.rst, taken from the components of the schematic at that point (56.5 nA), gives R1 10.1 nA and R2 to R4 together 12.6 nA. The device totals that ngspice prints for the kit's compiled devices overstate an rppd by 1.58 times in power, so they are not used.

The offset testbench splits the LP offset of each sample into three parts that add up to it: U1 and U2 set the DC levels of A and C1 and so the current in R1, and U3's part is what its Z+ output leaves over against its Z- output into A. It also prints each sample's LP corner, whose spread over the 20 samples is that of the C1 and C2 array and the conveyors. In the CI run of commit 23d9f10 the parts have sigmas of 1.13 uA (U1), 0.96 uA (U2) and 1.03 uA (U3), the whole 1.92 uA around a mean of -3.39 uA, and the corner lies between 17.31 and 17.87 MHz with a sigma of 0.18 MHz (1.0 %).

Full scale is held up to 5 MHz and not at 10 MHz. On the extracted cells the largest tone within 1 dB of the small-signal response is above 200 uA peak from 1 to 5 MHz at tt, slow and fast, and 81 uA at 10 MHz, 62 uA at 15 MHz and 58 uA at 20 MHz at the worst corner, slow (`make full-scale` on commit f00e224, doc/full_scale.rst), against 58, 62 and 53 uA before the second revision. The cause is the input range of U1, whose pairs carry the whole C1 swing and reach only 0.39 to 0.46 V on one side at -40 C (signoff/pending, u1_input_range). The crossings of devices, passives, temperature and supply, and the headroom of the output devices and the input pairs at the THD peak at the twelve points, are recorded in doc/crossings.rst and doc/crossings_headroom.rst.

The conveyor alone (dvcc_block testbench, its bias taken from the bias block at the input-stage current of U2 and U3, inputs and analog ground at the bias block's vref, 2.05 kOhm and 20 fF at X) gives on the extracted cell:

| corner | supply current | X-loop unity gain | phase margin | input noise at 1 MHz |
|---|---|---|---|---|
| tt | 484 to 684 uA | 102 to 137 MHz | 87.8 to 90.7 deg | 15.3 to 19.8 nV/rtHz |
| slow | 424 to 599 uA | 81 to 108 MHz | 94.3 to 95.8 deg | 16.0 to 20.8 nV/rtHz |
| fast | 560 to 791 uA | 125 to 174 MHz | 80.0 to 85.0 deg | 14.5 to 18.8 nV/rtHz |

Each range covers -40 and 85 C at 3.0 and 3.6 V, from the dvcc_block runs of `signoff run signoff/kaglif_core.toml` (the CI run of commit 23d9f10). The phase margin is read by a voltage injection alone, which at fast, -40 C, 3.6 V gives 80.0 deg where double injection at the same break gives 70.3 deg, so the method stays open in signoff/pending (conveyor_loop_method).

## Layout

layout/kaglif_core.tcl holds the drawing procedures and builds dvcc, dvcc_summer, khn_rc and kaglif_core from the PDK's Magic device generators (layout/dvcc.tcl, layout/khn_rc.tcl, layout/assembly.tcl). `make layout` writes build/gds/, which is never committed. The conveyor is drawn in five rows along its signal path, each over a channel of its own: the NMOS output stage with the PMOS Z- mirror at the bottom, then the PMOS output stage with the NMOS Z- mirror, the bias resistors with the class-AB control, the folding stage, and the bias devices with the tails and the input pairs at the top. The bias stands on the left and the X-loop nodes on the right, next to the ports. The input pairs, folding sinks, folding cascodes and mirror, X and Z units and Z- mirrors stand in common-centroid rows with dummies (dummy, ABBA ABBA, dummy). In khn_rc, C1 and C2 form one common-centroid array of 13.6 um units inside a ring of dummies, R1 to R4 are interdigitated 4.1 kOhm units, and CVAG lies under the VAG star. dvcc_summer is the same drawing with 7 um zero resistor segments in place of 10.5 um. The three conveyors are stacked left of a bus of shielded tracks, with khn_rc beside U2, so each X and XS line runs about 30 um.

| cell | size | area |
|---|---|---|
| dvcc, dvcc_summer | 226.9 um by 169.9 um | 38,560 um^2 |
| khn_rc | 105.8 um by 436.7 um | 46,190 um^2 |
| kaglif_core | 370.8 um by 518.3 um | 192,160 um^2 |

Wiring capacitance of the conveyor's high-impedance nets and X lines in the extracted cell (build/extracted/dvcc.spice of `signoff extract signoff/kaglif_core.toml dvcc`, every capacitor on the net, coupling included), against the single-row conveyor that came before:

| net | single row | five rows |
|---|---|---|
| fold_n | 45.6 fF | 39.8 fF |
| fold_p | 44.3 fF | 44.3 fF |
| mirror | 29.1 fF | 25.7 fF |
| gn | 40.7 fF | 34.1 fF |
| gp | 53.0 fF | 36.4 fF |
| sink_d | 85.5 fF | 34.7 fF |
| source_d | 83.1 fF | 37.2 fF |
| x | 22.6 fF | 19.0 fF |
| xs | 52.5 fF | 14.4 fF |

Only x and xs are under the 20 fF aimed at. About two thirds of what remains on the fold nodes couples to the fingers' own source, tail and gate strips within the device rows, because every finger is drawn as a device of its own (doc/failures.rst, Conveyor wiring).

Every run on the schematic gives dvcc and khn_rc the wire loads of their extraction (tools/wire_loads.tcl): each wiring capacitor of the extracted cell stays between the nets that it joins, and an end on a joint that the schematic lacks (inside a resistor or between fingers) goes to vss. The row's command testbench takes them from the extracted cells of the sign-off's own netlist, and `make schematics` writes the two schematics with them into build/schematic/ for `signoff sim --schematic` and the crossings. dvcc_summer wraps dvcc and takes its loads. Most of what they change in the filter is the cells' own wiring on their port nets (doc/failures.rst, Bias step judged on the extracted cells alone).

![kaglif_core](doc/layout.png)

doc/layout.png is written by layout/plot.tcl. signoff/kaglif_core.toml checks DRC with the PDK's KLayout deck and LVS for all four cells, so the wiring between the cells is checked too, and holds pm_conveyor on the extracted conveyor. A planted fault (tests/faults/xs_sense_wrong_resistor.patch) joins one conveyor's sense line to the wrong resistor and must fail LVS of kaglif_core. `make rules` runs the project's own LU.b and wide-metal spacing checks (tools/rules.tcl) on the built core.

## Use

Two commands do all the work on a machine that has the tools below:

    make sim                # the drawn filter at the typical corner (two-tone testbench)
    make test               # the Tcl tests, the layout rules, then the whole sign-off

`make sim BENCH=ac CORNER=slow` runs any one testbench at one corner. Both build the layout first (`make layout`, into build/gds/) and the conveyor model (`make model`, OpenVAF into build/model/). `make plots` reruns the datasheet's plots, `make model-records` the THD and output-level records of doc/model.rst, and `make full-scale` the full-scale record of doc/full_scale.rst, none of which is part of sign-off. `make schematics` writes the drawn cells' schematics with their wire loads, for runs with --schematic. `make rules` runs the project's own layout rules on the built core, and `make crossings` reruns the record of doc/crossings.rst, which is no part of sign-off. `make test` is what `.ci/run` calls, after it has checked the tools and installed what is missing from Debian's packages. The whole `.ci/run` took 42 minutes on 8 cores here on a clean clone of commit 23d9f10, most of it in the transient testbenches on the extracted cells and the fault runs.

The project needs `signoff`, the sign-off command of this design environment, together with ngspice, OpenVAF, Magic, KLayout, Netgen, tclsh (with tcltest) and the IHP SG13G2 PDK under $PDK_ROOT. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is where the design stands now.

## Architecture

The loop uses three conveyors of one design (U1 summer and HP, U2 BP integrator, U3 LP integrator), because each Z output copies one X current and HP, BP and LP are three independent functions of s. A fourth block, vag_buffer, holds the analog ground, since every passive returns its current to VAG.

| cell | file | contents |
|---|---|---|
| kaglif | spice/kaglif.sp | top: kaglif_core, vag_buffer and bias |
| kaglif_core | spice/kaglif_core.sp | U1 to U3 and khn_rc, the drawn core |
| dvcc | spice/dvcc.sp | two PMOS pairs (Y1, XS) and (REF, Y2) with 320 Ohm rppd legs, whose tails and the matching share of the folding sinks follow the input-stage current at port it (60 uA a device at 20 uA, U1 at 30 uA for its input range), folded cascode with degenerated sinks and mirror, cascode biases from replicas over fixed rppd drops, floating class-AB control, an X stage of two push-pull units with 2 kOhm rppd degeneration, Z+ copies (zp1, zp2) of one unit each, Z- through degenerated mirrors, and clamps on gn and gp far beyond full scale, for U2 and U3 |
| dvcc_summer | spice/dvcc_summer.sp | dvcc with a 14 um zero resistor in place of 21 um, for U1 |
| khn_rc | spice/khn_rc.sp | R1 (4.1 kOhm rppd), R2 to R4 (two 4.1 kOhm units each), C1 and C2 (2 and 14 units of 0.28 pF cap_cmim in one array), CVAG (25 units of 1.2 pF) |
| vag_buffer | spice/vag_buffer.sp | single-stage class-AB transconductor, output pole dominant on CVAG, 600 uA peak |
| bias | spice/bias.sp | constant-gm beta multiplier on rppd with start-up, four 20 uA outputs (ib1 to ib4), input-stage currents it1 (30 uA) and it2, it3 (20 uA), and vref = 0.23 vdd plus a copy of the core current into the divider, which rises about 0.1 V from 27 to 85 C |

Each Z copy carries half the X current (k = 0.5), and R2 to R4 are halved to 2.05 kOhm, so the filter sees R/k = 4.1 kOhm in the transfer above and w0, Q and every node voltage are those of 4.1 kOhm with whole copies. The noise of R2 to R4 and of the output stage then reaches the outputs at half the power. The X loop is compensated by cap_cmim capacitors with an rppd zero on the two driver nodes gn and gp, against transconductances that the constant-gm bias ties to rppd, so the loop bandwidth follows the passives over corners. U1's zero resistor is shorter, which lowers its loop gain above the zero, where the return through C1 to its own Y2 had lifted its crossing, and leaves the loop near the corner as it is. U2 and U3 each draw 0.42 to 0.79 mA over the corners (dvcc_block). Values that changed from the plan are recorded in doc/failures.rst:

| item | planned | built | reason |
|---|---|---|---|
| R2 | 1.85 kOhm | 2.05 kOhm with Z copies at half the X current (4.1 kOhm seen by the filter) | all three X loops get the same load and bandwidth, Q is set by C1/C2, and the copies halve the noise of R2 to R4 |
| R3, R4 | 4.1 kOhm | 2.05 kOhm, as R2 | the same current scaling |
| C1, C2 | 3.0 pF each | 0.56 pF, 3.91 pF | passive f0 26 MHz and Q 0.38, set against the conveyors' excess phase on the drawn core |
| VAG | 1.2 V | 0.23 vdd plus a share of the bias current (1.16 to 1.59 V) | rises with temperature, so the NMOS output half has room when hot and the PMOS pairs when cold |
| U1 input stage | as U2 and U3 | 1.5 times the current, from its own bias port | the input range that settles the filter after an overload |
| U1 zero resistor | as U2 and U3 | 14 um against 21 um, a cell of its own (dvcc_summer) | U1's X-loop margin in the filter |

The stability testbench builds the filter from the same cells as kaglif_core with a break source between each drive pin and its sense pin (x and xs of each conveyor, out and sense of vag_buffer) and a current source into each sense pin, because the product netlist joins them at the resistor.

## Testbenches

Each testbench in benches/ is a plain ngspice deck. The DAC is a zero-mean current source with 200 kOhm and 0.3 pF to a 1.2 V bench source, and each output drives 1 kOhm and 0.5 pF to a 1.2 V bench source (benches/fixture.sp). Source and load resistors are noiseless. The extracted runs shunt every node with 1 TOhm (rshunt), because the floating pieces of drawn metal otherwise make the operating point take minutes of gmin stepping at -40 C.

| testbench | figures |
|---|---|
| tones | pass_db (2 MHz), reject_db (100 MHz), 50 uA per tone, over two whole 2 MHz periods after 1 us |
| ac | gain_1mhz_db, f3db_mhz, peak_db, f0_mhz, bp_f0_db, hp_f0_db |
| bias_step | shift_pct, for bias scales of 0.8 and 1.2 |
| bias_step_schematic (benches/schematic.tcl, a command testbench) | shift_pct of the bias_step deck on the schematics, dvcc and khn_rc with the wire loads of their extraction |
| noise | inoise_na from .noise, and the share of each cell (noise_<cell>_na, tools/noise_rank.tcl) from the noise components, which add up to the total |
| thd | thd_dbc of a 100 uA peak 2 MHz tone, from the record measured by tools/thd.tcl |
| stability | pm and unity-gain frequency of each loop from its return ratio by double injection (a voltage run and a current run at the break), the smallest margin over every 0 dB crossing from 1 kHz to 5 GHz |
| startup | settle_us for supply ramps of 1 us and 100 us from a discharged circuit, against an operating point checked against its design window (VAG within 5 % of vref, vref 0.35 to 0.5 vdd), with first-order gear because the second-order step collapsed once on the drawn core |
| power | power_mw, idle, averaged over a transient |
| offset | ilp_offset_ua, 20 fixed-seed mismatch samples, its parts offset_u1_ua to offset_u3_ua, and each sample's LP corner (sample_corner_mhz) |
| overload | ripple_mv, the swing of C2 from 3 to 4 us after a 100 ns pulse into the input (1 mA, or the parameter pulse), with C1's peak and late swing, at a relative tolerance of 1e-3 |
| dvcc_block | one conveyor with its X resistor: X-loop margin and unity gain, input noise, supply current |
| model (benches/model.tcl, a command testbench) | the conveyor matrix fitted from the extracted dvcc, the LP corner with transistor, fitted and static conveyors (corner_error_pct), x_pole_mhz and every fitted parameter |
| full_scale, headroom, u1_range | the 20 MHz full-scale tone, the margins of the output devices and input pairs at the THD peak, and U1's 1 dB input range from a DC sweep of one conveyor wired as U1, run by `make crossings` only |

A planted fault (tests/faults/startup_pullup_off.patch) turns the start-up pull-up of the bias off, and the startup row must fail with it. Two more draw a mirror of the bias block at half width, ib1 (tests/faults/ib1_mirror_half_width.patch) and it2 (tests/faults/it2_mirror_half_width.patch), which slows the characterised conveyor's X port, and the x_port_pole row must fail. With ib1 at half width the model testbench now stops on a fit that disagrees with itself, so that fault gives no value and is listed in signoff/pending. A fourth (tests/faults/output_clamps_removed.patch) leaves out the clamps on gn and gp, and the overload_recovery row must fail. The design review is kept in doc/design_review.rst.
