Design review
=============

The plan was reviewed once before design work, by reviewers who had no part in it and who worked concrete cases through it by hand. A second reading of the plan later added three cases (R1 to R3), a review of the first working filter's figures added R4 to R15, and a review of the drawn core added R16 to R21 with five faults (P1 to P5) in the plan for their repair. Each row gives the failing case, its severity, what was done about it and the bench, row or run that covers it. Severity is the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P0
     - Two conveyors give only two independent Z currents and two voltage-to-current conversions, but HP, BP and LP are three independent functions of s and w0 needs R2, R3 and R4.
     - serious
     - Three instances of one dvcc cell (U1 summer, U2 and U3 integrators) and a separate analog-ground buffer.
     - ac bench (LP corner and gain, BP and HP at f0), tones
   * - D1
     - The corner rises above 26 MHz at fast devices, bcs passives and -40 C, because conveyor lag and the node-A pole raise Q and the corner by 15 to 30 %.
     - serious
     - The passives were re-centred from the first ac run with the DAC model (passive f0 19.1 MHz, passive Q 0.57), and the conveyor compensation uses cap_cmim against a gm that tracks rppd, so the active shift follows the passives over corners.
     - corner row at every corner and combination. The crossings run (fast devices with bcs passives cold, slow devices with wcs passives hot) is a later run.
   * - D2
     - A static conveyor model misses the transistor corner by 12 to 16 %, because it can only lower the corner.
     - serious
     - model/dvcc.va carries alpha(s) and beta(s) with one pole each, an X impedance R_X + s L_X and the port capacitances, fitted at each corner from the extracted conveyor by the model testbench. The same testbench runs a static model (no pole and no L_X), whose corner is 25 % low at tt, while the fitted model's is within 0.5 % at every corner (doc/model.rst).
     - model_corner row at every corner
   * - D3
     - The noise budget missed the C2-node path, the Z copies of X-stage noise and the three push-pull pairs of Z-. Recomputed 47 nA typical, about 60 nA at fast and hot.
     - serious
     - R1 = R3 = R4 = 4.1 kOhm, NMOS Z- mirror devices 2 um long, folded-cascode sinks degenerated with rppd. The conveyor revision (R4) took the worst point from 87.4 nA to 59.5 nA on the schematic, and the extracted cells give 60.7 and 60.8 nA at fast, 85 C (3.0 and 3.6 V).
     - noise row at every corner and combination. The noise bench writes every noise component to its run folder and prints the share of each cell.
   * - D4
     - 6 nV/rtHz of input noise needs about 105 uA per input device, 10.5 mW in all.
     - serious
     - Input devices at 40 uA each, conveyors at about 0.6 mA.
     - power row, noise row
   * - D5
     - A fourth identical conveyor as the analog-ground buffer has 10 to 18 degrees of margin against the filter's negative conductance and is rated for 200 uA where 300 to 350 uA return.
     - serious
     - vag_buffer is a single-stage class-AB transconductor whose only high-impedance node is VAG, dominant on 30 pF of CVAG, rated 600 uA peak, with a sense pin.
     - pm_vag row with the filter, the DAC and the loads connected. tones and thd at full scale.
   * - D6
     - A block bench with the passives' far ends grounded gives the buffer ten times its real load, and an open one is wrong the other way.
     - moderate
     - Every loop is broken between its drive and sense pins inside the whole filter.
     - stability bench
   * - D7
     - With input pairs in weak inversion the X-loop bandwidth scales with current and a 20 % bias step moves the corner 2.6 to 4 %.
     - serious
     - Input pairs in moderate inversion, all three X loops on equal 4.1 kOhm resistors so the summer is no slower than the integrators, a compensation zero, and X and Z devices held in saturation at full scale. The row is met at 2.47 % on the extracted cells of the second revision.
     - corner_bias_step row
   * - D8
     - U1's pairs carry all of V(C1) as a differential voltage, 0.29 to 0.39 V at f0, where an undegenerated pair steers fully at 0.14 V.
     - moderate
     - The pairs run 60 uA a device in moderate inversion with 320 Ohm rppd legs. Their transfer cancels between the two pairs, so only the loop gain falls at full steering. At 20 MHz the range is not enough for full scale (R7).
     - runs full_scale_slow and full_scale_fast of doc/crossings.rst
   * - D9
     - A Fourier taken over the last period of the two-tone transient leaks about 4 uA of the 2 MHz tone into the 100 MHz bin.
     - moderate
     - Both tones are measured over two whole 2 MHz periods after 1 us of settling. 100 MHz is the 50th harmonic of 2 MHz, so neither tone leaks.
     - tones bench
   * - R1
     - With the filter closed, the X current of U2 also returns through C2, U3, node A and U1, so the loop gain first crosses 0 dB near 12 MHz rising. A measurement at the first crossing reports the filter's crossing and hides a poor X-loop margin.
     - serious
     - The margin is the smallest over every 0 dB crossing from 1 kHz to 5 GHz, rising ones included, and a loop with no falling crossing prints -999 degrees. The bench also prints the number of falling crossings and the unity-gain frequency.
     - stability bench
   * - R2
     - A bias that never starts ends the ramp in its dead state, so a settling time taken against the final values of the same record passes.
     - serious
     - The final values come from an operating point at full supply whose bias current and VAG are checked against a design window (10 to 40 uA, VAG within 5 % of vref, and vref between 0.35 and 0.5 vdd). The ramps start from a discharged circuit (uic), and a record that ends outside 5 % prints 999 us.
     - startup bench, and the planted fault that turns the start-up pull-up off
   * - R3
     - Only noise and corner were to be simulated again from the extracted core, and x and xs merge into one node once extracted, so the stability bench could not break the loop.
     - serious
     - dvcc and khn_rc are listed with their layouts in signoff/kaglif.toml and extracted as separate cells, so x and xs stay separate ports and every testbench simulates the extracted cells. The wiring between them keeps estimated loads taken from the drawn core's routes (benches/wires.sp).
     - every row of `signoff run signoff/kaglif.toml`
   * - R4
     - The noise was 61 to 87 nA against 60 nA. At fast, 85 C, 3.6 V flicker gave about 44 of 87.4 nA, the undegenerated NMOS X and Z devices ranked first, and halving every transistor source alone would leave about 67 nA.
     - serious
     - A written noise budget at the worst point (doc/failures.rst, Conveyor revision), then one revision: Z copies at half the X current with R2 to R4 halved, output units with 2 kOhm rppd degeneration (gm Rs near 0.5) and more gate area, folding sinks at 180 uA with 0.25 V of degeneration, and wider input devices. The schematic reaches 59.5 nA at the worst point. The extracted cells give 60.7 and 60.8 nA at fast, 85 C (3.0 and 3.6 V), so the row stays open.
     - noise row at every corner and combination
   * - R5
     - pm_x1 was 56.8 deg at fast, -40 C, 3.6 V, and drawn wiring on gn, gp and X would take several degrees.
     - serious
     - Compensation redone for the new gate load, 48 um input devices that keep the fold nodes light. The schematic gives 62.0, 62.4 and 59.6 deg (pm_x1 to pm_x3) at fast, -40 C, 3.6 V, and one extracted conveyor alone keeps 66.8 deg (pm_conveyor). In the filter the extracted cells give 54.8 deg for pm_x1 at fast, -40 C, 3.6 V and 52.2 deg for pm_x3 at fast, 85 C, 3.0 V, and no compensation value tried meets both this row and the overload row (doc/failures.rst, Extracted conveyor in the filter).
     - pm_x1 to pm_x3 in `signoff run signoff/kaglif.toml`, pm_conveyor in `signoff run signoff/kaglif_core.toml`
   * - R6
     - corner_bias_step was 2.89 % against 3 %.
     - moderate
     - The compensation sets the shift (2.3 % with 13 um capacitors, 2.9 % with 11 um ones on the schematic). The extracted cells give 2.20 %.
     - corner_bias_step
   * - R7
     - At 20 MHz a 100 uA peak tone drives U1's pairs past their range, because they carry the whole C1 swing.
     - serious
     - Not mended. The LP output leaves the small-signal response by -3.1 dB at slow and +7.0 dB at fast, while 25 uA follows it within 0.08 dB. The largest tone within 1 dB is 48 uA peak at slow and 81 uA at fast. The case is listed in signoff/pending.
     - runs full_scale_slow and full_scale_fast of doc/crossings.rst
   * - R8
     - The offset sigma was 7.2 uA against the 2 uA stretch row, from short undegenerated replicas.
     - moderate
     - Degenerated output units with more gate area, and degenerated Z- mirrors. The extracted cells give 2.09 uA over 20 samples at tt, and the offset testbench splits the LP offset by conveyor (README).
     - offset_sigma, 20 fixed-seed samples
   * - R9
     - The LP response flattens near -48 dB from 400 to 700 MHz, by a path not yet known.
     - minor
     - Found on the extracted cells at tt, 27 C, 3.3 V. Node A is U3's Z- output, and the gate-drain capacitance of its output cascodes (about 7 fF on the NMOS side and 5.5 fF on the PMOS side) couples it onto U3's cascode bias nets vcn and vcp, which carry no decoupling. Those nets gate every cascode of U3, so the signal reaches ilp through the Z+ cascodes and through gn and gp. The response falls at only 15 to 20 dB a decade from 150 to 800 MHz (-50.6 dB at 400 MHz, -55.0 dB at 700 MHz, within 0.5 dB of the schematic). Driving U3's Z- cascode gates from a copy of the bias that A cannot reach moves 500 MHz from -52.5 to -69.8 dB, and the 100 MHz rejection by no more than 0.6 dB. No fix is made, because the two-tone rejection at 100 MHz is 30.8 dB or more on the extracted cells. A few pF of decoupling on vcn and vcp would remove the path, which was tried with ideal capacitors only.
     - ac testbench on the extracted cells, `signoff sim signoff/kaglif.toml ac --corner tt --at temp=27 --at vdd=3.3`, with probes and one change at a time in copies of its deck
   * - R10
     - Output degeneration against headroom: X falls to about 0.75 V at slow, -40 C, 3.0 V while the NMOS half carries its peak.
     - serious
     - 2 kOhm degeneration (gm Rs near 0.5) and cascode biases taken from replicas over fixed drops. At the THD peak three of 72 output devices and cascodes leave saturation by at most 16 mV (U3's NMOS X units), and U1 keeps 139 mV.
     - run headroom_slow of doc/crossings.rst
   * - R11
     - THD was 3 to 4 dB worse at 3.6 V, because VAG sits above the next stage's input and the Z+ copy works at another drain voltage than X.
     - moderate
     - Z- from degenerated mirrors whose gain the resistor ratio sets, with cascodes on both sides. On the extracted cells 3.6 V is at most 0.6 dB worse than 3.0 V at every process corner and temperature (-45.1 against -45.7 dBc at slow, -40 C) and 1.0 to 1.6 dB better at 85 C. The row is still missed at both supplies (signoff/pending).
     - thd row at 3.0 V and 3.6 V
   * - R12
     - The drawn core needs its own analog configuration, with bias outside it, kaglif_core checked for the wiring between cells, and no ideal elements in the product netlists.
     - serious
     - signoff/kaglif_core.toml lists dvcc, khn_rc and kaglif_core, the block testbench takes the bias by .include, and the estimated wire capacitors live in benches/wires.sp. DRC is clean and LVS matches for all three cells, and the planted layout fault (xs joined to the wrong resistor) fails LVS of kaglif_core.
     - `signoff run signoff/kaglif_core.toml`
   * - R13
     - The noise ranking named devices inside khn_rc, which extraction renumbers.
     - moderate
     - The ranking sums the noise components by cell prefix (U1, U2, U3, khn_rc, buffer, bias), so it runs on the extracted cells.
     - noise testbench in `signoff run signoff/kaglif.toml`
   * - R14
     - A command testbench gets only the cells it lists, so a model testbench listing dvcc alone cannot build the comparison filter.
     - moderate
     - The model testbench (benches/model.tcl) lists dvcc, khn_rc, vag_buffer and bias, and builds the comparison filter from $SIGNOFF_NETLIST with the transistor conveyors and with the model in their place.
     - model_corner at every corner in `signoff run signoff/kaglif.toml`
   * - R15
     - The per-device noise totals that ngspice prints for the kit's compiled devices overstate (an rppd's total is 1.58 times its thermal component in power), so a budget from the printout overstates the resistors.
     - moderate
     - The budget and the ranking use the noise components, which add up to the circuit total. The README's per-resistor figures are restated from the components.
     - noise testbench, budget in doc/failures.rst
   * - R16
     - Q is 0.84 to 1.0 (LP peaking 0.38 to 1.31 dB at the twelve points) from a passive Q of 0.5, because the conveyors' lag and the node-A pole cancel 40 to 50 % of the passive damping.
     - serious
     - An excess-phase budget on the fitted model (doc/damping_runs.rst) puts the cancelled share in U2's and U3's X ports, U3's Z- mirror pole, the node-A pole and the C1 node capacitance, and almost none in U1. The passive Q and f0 were set together on the drawn core, with C1 and C2 of 2 and 14 units of 13.6 um (passive Q 0.38). The peaking is held by its own row at 0.5 dB, and the 0.3 dB aimed for is reached only with a compensation that misses the bias-step row (doc/failures.rst). Peaking is at most 0.44 dB (fast, 85 C, 3.0 V) and the corner 14.4 to 22.1 MHz.
     - the peaking row and the corner row of `signoff run signoff/kaglif.toml`
   * - R17
     - A 1 mA, 100 ns pulse left a rail-to-rail limit cycle at four of twelve points, all at -40 C, likely because U1's pairs saturate and the damping's describing gain falls below the cancelled share.
     - serious
     - The deciding runs on the extracted netlist refute the describing-function mechanism as stated: the failing pulse does not scale with U1's range, and the test predicts eight cycles where four occur (doc/damping_runs.rst). The trigger is C2 winding up at U3's output limit, and the cycle holds or not by U1's input stage. U1's input stage now runs at 1.5 times the current from a bias port of its own, and the filter settles at every point. The clamp fault is back in the configuration.
     - overload_recovery at every point and the fault tests/faults/output_clamps_removed.patch
   * - R18
     - A 100 uA tone at 20 MHz leaves the small-signal response, because C1 needs 0.41 V at f0 and U1's pairs give about 0.3 V at slow, -40 C.
     - serious
     - U1's input stage at 1.5 times the current. Its 1 dB range on the schematic is 0.54 V or more at 85 C but 0.39 to 0.46 V on one side at -40 C, where X still steps to the clamp level. The full-scale limit at 20 MHz is stated in doc/full_scale.rst and stays listed (u1_input_range).
     - doc/full_scale.rst at every corner, the u1_range testbench of crossings/kaglif.toml
   * - R19
     - THD -43.1 dBc at slow, 85 C, 3.0 V, where the NMOS X and Z units leave saturation at X3's negative peak.
     - serious
     - VAG rises with temperature by a copy of the bias core current into the vref divider (about 0.1 V from 27 to 85 C), which met -46 dBc at all twelve points on the schematic, and the NMOS Z- mirror cascodes moved to the folding cascodes' bias. On the drawn core the worst point is -45.3 dBc (slow, -40 C, 3.6 V), and the row stays listed with its attempts.
     - thd row, headroom table of doc/crossings_headroom.rst
   * - R20
     - The conveyor was drawn as one 734 by 71 um row over a track channel, with 29 to 85 fF on its high-impedance nets, and the filter lost 7 degrees of X-loop margin against the schematic.
     - serious
     - The conveyor is drawn in five rows along its signal path (227 by 171 um). x and xs carry 19 and 14 fF, sink_d and source_d 35 and 37 fF, and the fold nodes, mirror, gn and gp 26 to 44 fF, most of it within the fingers.
     - pm_x1 to pm_x3 rows, the wiring table of the README
   * - R21
     - C1 and C2 sat in separate groups, while Q follows their ratio.
     - minor
     - C1 and C2 are one common-centroid array of 13.6 um units with a ring of dummies.
     - sample_corner_mhz of the offset testbench over its 20 mismatch samples: 17.31 to 17.87 MHz, a sigma of 0.18 MHz (the CI run of commit 23d9f10)
   * - R22
     - A voltage injection alone read pm_x1 56.3 deg where the return ratio gives 49.6 deg (fast, -40 C, 3.6 V).
     - serious
     - Double injection. U1 (dvcc_summer) takes a 14 um zero resistor: 59.1 deg worst.
     - pm_x1 row, tests/stability.test
   * - R23
     - The bias step ran on the extracted cells alone. On the schematic, which the row names, the corner moved 3.30 % (commit 6ca138f).
     - minor
     - Schematics carry their drawn cells' extracted wiring: 2.62 % (the CI run of commit 23d9f10).
     - corner_bias_step_schematic row
   * - P1
     - Cutting the lag lowers the slow end of the corner, and a passive Q near 0.707 pushes the fast end past 26 MHz.
     - serious
     - The passive Q went down to 0.38 instead, with the passive f0 raised to about 25 MHz.
     - corner row at both ends (14.4 and 22.1 MHz)
   * - P2
     - A deciding run on the schematic at fast, -40 C, 3.6 V decides nothing, since the schematic settles there, and widening the legs also changes the lag.
     - serious
     - Every deciding run was made on the extracted netlist, and U1 was widened at constant transconductance with the legs lengthened to hold 244 uS a side.
     - doc/damping_runs.rst
   * - P3
     - A bound on C1 inside today's range caps a 20 MHz tone near 53 uA, and no range covers C1's rail-to-rail swing in the overload.
     - serious
     - No bound on C1 was added. The range comes from U1's current.
     - overload_recovery, doc/full_scale.rst
   * - P4
     - The node-A pole alone takes about 9 degrees at f0, so the lag cannot be cut far enough for a passive Q near 0.707.
     - serious
     - The budget gives the node-A pole 0.13 of the passive damping at every corner, and the passive Q was lowered openly to 0.38.
     - excess-phase budget of doc/damping_runs.rst, peaking row
   * - P5
     - Lowering R4/k for THD raises the noise to about 69 nA and halves U3's X-loop gain.
     - serious
     - R4/k stays 4.1 kOhm, and VAG follows the temperature instead.
     - noise row (at most 56.1 nA) and thd row
