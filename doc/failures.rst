Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from ngspice runs at the typical corner unless a corner is named.

Conveyor
--------

X loop with positive feedback
   The first conveyor netlist put the XS device on the folding node of the gn side. A rise of XS then pulled gn and gp down and raised X, so the loop was positive. The XS and Y2 devices now share the folding node that feeds the PMOS mirror into gp, and Y1 and REF the node that feeds gn.

Current sources off their ratios
   Tails gave 101 uA instead of 80 uA and the folding sinks 104 uA instead of 120 uA, so the folded branches were nearly starved (2.3 uA) and the class-AB stage idled at 137 uA. Fingers of different widths in the reference and the copies see different narrow-width shifts. Every NMOS and PMOS current source is now built from the 2 um, 1 um long finger of its reference, which gave 27 to 34 uA in the folded branches and 51 to 61 uA in the X stage.

Slow gp side
   With 1 um long PMOS mirror devices and 16 um PMOS output devices, gp lagged gn by 60 degrees at 240 MHz and the X loop reached 57 degrees of margin at only 135 MHz. The mirror was shortened to 0.5 um and the PMOS X and Z devices reduced to 10 um by 0.4 um, which raised the loop to 158 MHz with 62 degrees (block bench, 4.1 kOhm load).

Miller compensation tried
   Miller capacitors from X to gn and gp gave less margin than capacitors from gn and gp to the rails at the same unity-gain frequency (49 degrees at 172 MHz), because the gp path stays inside the Miller loop. The grounded capacitors were kept.

Noise of the folding sinks
   The first noise run gave 82 to 102 nA against the limit of 60 nA. The six 120 uA folding sinks were the largest contributors (23 to 26 nA each at tt, -40 C, 3.0 V). They now have 2.5 kOhm rppd degeneration, with matched degeneration in every NMOS current source and a separate, slightly higher bias for the folding cascodes. The noise fell to 72 to 89 nA at tt.

Input noise of the conveyor
   The conveyor alone read 30 nV/rtHz at its Y1 input at 1 MHz, against a budget of 10 nV/rtHz. Its folding PMOS mirror was the largest source, then the sink resistors, the input devices and the 1 kOhm input legs. The mirror now has 10.4 kOhm of rppd degeneration and the legs are 320 Ohm, which gave 22.7 nV/rtHz and a filter noise of 65 to 81 nA at tt (87 nA at fast, 85 C, 3.6 V). More input-pair current (60 uA a device) gave only 21.4 nV/rtHz and was not kept.

Noise of the X and Z devices
   After those changes the push-pull X-stage and Z devices are the largest sources, 24 nA for each NMOS and 19 nA for each PMOS at fast, 85 C, 3.6 V. The loop copies the X-stage noise to every Z output, and each replica adds its own. A lower class-AB quiescent current (39 uA instead of 53 uA) took the fast corner from 87 to 82 nA but moved the bias-step row to 3.03 %, so it was not kept. Degeneration of these devices would push them into triode at the 112 uA peak of a class-AB half. The noise row is open, and the output stage needs a lower-noise form (less transconductance for its current) that keeps its headroom.

Conveyor revision
-----------------

The conveyor was redesigned once, against the noise, offset, distortion and margin of the first design. Every figure in this section comes from `signoff sim` on the schematic, with the run named, unless it says extracted.

Noise budget
   The budget was taken at fast, 85 C, 3.6 V, the worst point, from the noise components of the noise testbench summed by mechanism (power, nA squared). The components add up exactly to the circuit total, so the table is checked against it. The device totals that ngspice prints for the kit's compiled devices overstate (an rppd's total is about 1.58 times its thermal component in power), so they are not used.

   .. list-table::
      :header-rows: 1

      * - Mechanism
        - First design
        - Revised
        - Second revision
        - What moved it
      * - Z+ copies
        - 2098
        - 700
        - 674
        - copies at half the X current, 2 kOhm degeneration, wider devices (flicker 1238 to 145)
      * - X stage
        - 1673
        - 329
        - 307
        - the same, and the X noise is copied to each output at half weight
      * - input devices
        - 1218
        - 721
        - 624
        - 48 um devices at 60 uA instead of 20 um at 40 uA
      * - Z- replica
        - 658
        - 218
        - 201
        - as the Z+ copies
      * - folding sinks
        - 641
        - 439
        - 356
        - 180 uA sinks with 0.25 V of rppd degeneration, folded current 60 uA
      * - Z- mirrors
        - 463
        - 367
        - 331
        - 1.5 kOhm degeneration, mirror gain set by the resistor ratio
      * - R2 to R4
        - 317
        - 176
        - 159
        - halved with the copies (k = 0.5), each two parallel 4.1 kOhm units
      * - input legs
        - 216
        - 239
        - 215
        - unchanged 320 Ohm
      * - fold cascodes and mirror
        - 178
        - 169
        - 159
        - degeneration bypassed above the loop's crossing
      * - R1
        - 105
        - 114
        - 102
        - unchanged 4.1 kOhm
      * - class-AB control and bias
        - 75
        - 64
        - 63
        -
      * - total
        - 87.4 nA
        - 59.5 nA
        - 56.5 nA
        -

   The revision cut the transistor share from about 7100 to 3200 nA squared and the resistors R2 to R4 by half. Halving every transistor source alone would have left about 67 nA, so the current scaling at the Z outputs carried the rest. The second revision column is the same split on the schematic of commit 2646bb2 (`signoff sim signoff/kaglif.toml noise --corner fast --at temp=85 --at vdd=3.6 --schematic`), whose components add up to its circuit total of 56.5 nA. Every path fell by 5 to 20 %, most of it from the lower passive Q, whose smaller peaking narrows the band in which the conveyors' noise reaches the output. U1's input stage at 1.5 times the current adds less to the folding sinks than the narrower band takes away. On the drawn core the worst point gives 56.1 nA (sign-off run of commit 2646bb2).

Cascode biases that did not track the output devices
   With the old weak-diode cascode biases, lifted and lowered for the degenerated output units, the slow corner had margin but at tt and fast the folding cascodes, the mirror cascodes and the Z- mirror cascodes sat 0.3 to 0.55 V below saturation (100 uA peak, 2 MHz). The diode voltages move with temperature and process differently from the gate voltages of the wide output devices. Every cascode bias now comes from a replica of its cascode at the cascode's current density over a fixed rppd drop from a rail, so the fold nodes and the mirror sources sit at set levels. The worst margin went to -0.09 V or better at slow, tt and fast.

X-loop margin after the revision
   The first revised conveyor reached only 44 to 50 degrees on the HP loop (pm_x1 at fast, -40 C, 3.6 V), because U1's Z+ copy returns through C1 to its own Y2 input and takes about 11 degrees at the crossing. Larger compensation (13 um capacitors, 5.2 kOhm zero) gave 65 to 70 degrees, but see the next entry. 48 um input devices (instead of 60 um) and 11 um capacitors give 64.5 degrees on the schematic.

Limit cycle after an overload
   With 13 um compensation capacitors the startup row failed at -40 C (999 us at slow, 3.0 V, and no result within 30 minutes at fast), and a 1 mA, 100 ns pulse into the input left the whole filter in a full-scale oscillation at 9 MHz at 3.0 V, with C1 and C2 swinging by 2 to 3 V. The conveyors' output currents have no limit, so once the inputs are overdriven their gn and gp nodes run to the rails and recover too slowly to hold the loop. The first design (9 um capacitors) has the same limit cycle after the pulse at fast, -40 C, 3.6 V, and only its start-up missed it. A clamp on each of gn and gp (an sg13_hv_pmos from gn to vss on vcf, an sg13_hv_nmos from vdd to gp on vcpf) now limits the output current far beyond full scale. With 11 um capacitors and the clamps the filter settles after the pulse at every corner tried, while 13 um capacitors still oscillate with the clamps. The overload testbench and its row keep this case, and the planted fault that removes the clamps must fail it.

Distortion after the revision
   THD is worst at slow, 85 C, 3.0 V, where X falls furthest below VAG and the NMOS X and Z units and their cascodes share the least headroom. Attempts at that point: the Z- mirrors without cascodes on their diode side (-43.0 dBc, second harmonic), with diode cascodes on the output cascode biases (-43.5 dBc, second harmonic -48, third -47.7), with the diode cascodes on intermediate biases (second harmonic -52 dBc but third -40.8), 1.2 to 1.5 kOhm output degeneration instead of 2 kOhm (-45.1 to -45.5 dBc, but 60 nA of noise), 2 um Z- mirror devices (-41.5 dBc) and a lower class-AB quiescent current (-46.3 dBc, but only 48.7 degrees on the HP loop). The design keeps 2 kOhm and the diode cascodes, at -44.5 dBc there, and the row stays open.

Bias-step shift after the revision
   The shift follows the compensation: 2.3 % with 13 um capacitors, 3.1 to 3.2 % with 9 um ones, 2.9 % with 11 um ones (tt, 20 % steps). Lower bias raises the corner, because the slower X loops add phase at f0. The row is met, but not with the 2.5 % that the revision aimed for.

Extracted conveyor in the filter
   The extracted cells lose several degrees of X-loop margin in the filter against the schematic at fast, -40 C, 3.6 V: pm_x1 falls from 62.0 to 54.8 degrees and pm_x3 from 59.6 to 55.2 degrees (`signoff sim signoff/kaglif.toml stability --corner fast --at temp=-40 --at vdd=3.6`), while one extracted conveyor alone on its block testbench keeps 66.8 degrees. The same point leaves the extracted filter in the limit cycle after the overload pulse (1993 mV of C2 swing from 3 to 4 us, overload testbench), which the schematic does not show. Both were tried against the compensation by editing the two compensation devices of each conveyor in the extracted netlist of that run and rerunning its deck:

   .. list-table::
      :header-rows: 1

      * - Capacitors, zero resistor
        - pm_x1
        - pm_x3
        - C2 swing after the pulse
      * - 11 um, 24 um (as drawn)
        - 54.8 deg
        - 55.2 deg
        - 1993 mV
      * - 10 um, 24 um
        - 49.5 deg
        - 55.6 deg
        - 0.0000003 mV
      * - 9 um, 24 um
        - not run
        - not run
        - 0.0000003 mV
      * - 11 um, 30 um
        - 52.0 deg
        - 55.2 deg
        - 2001 mV
      * - 11 um, 36 um
        - 47.9 deg
        - 55.3 deg
        - 2003 mV
      * - 10 um, 30 um
        - 48.1 deg
        - 55.7 deg
        - 0.0000003 mV
      * - 11 um, 18 um
        - 54.5 deg
        - 55.1 deg
        - not run
      * - 10 um, 18 um
        - 48.4 deg
        - 55.6 deg
        - 0.0000003 mV
      * - 12 um, 20 um
        - 60.6 deg
        - 54.6 deg
        - not run

   In the cycle C1 swings from 0.05 to 3.0 V and node A from 0.57 to 2.26 V, so U1's input pairs, which carry the whole of V(A) - V(C1), are fully steered. This points to U1's input range, as for the full-scale tone at 20 MHz (doc/crossings.rst), rather than to the compensation alone. Clamps of twice the width (4 um) leave the limit cycle in place (1889 mV). With the drawn values a pulse of 200 uA (twice full scale) settles, and pulses of 300, 400 and 700 uA end in the same cycle (1993 mV). The overload wants smaller capacitors and the HP loop larger ones, and no pair of values tried meets both on the extracted cells (12 um capacitors were run on the stability testbench only), so the drawn values stay and the pm_x1 and overload_recovery rows are open. The margin is lost to the drawn wiring and junctions, and the nodes that carry the loss were not isolated. Because the overload row fails without any fault, the planted fault that removes the clamps (caught on the schematic, 2847 mV at fast, -40 C, 3.6 V) is left out of the configuration until the row passes.

Damping, input range and the compact core
-----------------------------------------

The second revision of the conveyor and the core addressed the filter's Q, its limit cycle after an overload, U1's input range, the output headroom for THD at 3.0 V and the wiring of the drawn conveyor. Figures on the previous design come from doc/damping_runs.rst, which names its runs. Runs "by hand" below are run folders of `signoff sim signoff/kaglif.toml` whose extracted netlist (cells.spice) was edited and rerun with ngspice in place. Runs "on the old wiring" are such folders on the drawn core of commit 7bf7828, given the revised netlist's devices and values. They compare variants on one parasitic load and are no sign-off figure.

Limit cycle not set by U1's pair range alone
   The proposed mechanism held that U1's input pairs, which carry the C1 swing, saturate, and that the damping's describing gain (4/pi)(a/A) then falls below the share f of the passive damping that the conveyors' lag cancels. The runs of doc/damping_runs.rst refute it in that form. The failing pulse at fast, -40 C, 3.6 V (225 uA) did not scale with U1's range: a range 1.17 times wider moved it beyond 1 mA, and U1 with inputs three times wider but a range 4 % narrower settled as well. At fast, 85 C, 3.6 V pulses up to 2 mA drove C1 1.55 to 1.80 V from VAG and settled, and the describing-function test predicted eight cycles at the twelve points where four occur. The trigger is C2 winding up at U3's output limit while the pulse lasts, and whether the cycle then holds depends on U1's input stage (every change to it that was tried removed the cycle), on U2's current and on the compensation, but not on U3. The node that decides it was not isolated, and why the cycle needs both the cold and 3.6 V is not explained.

U1's input stage at more current
   The input tails and the pair share of the folding sinks now mirror a bias current of their own (port it), so U1 can take more there than U2 and U3 while all three share one layout. On the old wiring at fast, -40 C, 3.6 V the 1 mA pulse left a 2230 mV cycle with U1's input stage at 20 uA and settled at 40 uA, with the revision's other changes in place in both runs, and the netlist at 40 uA settled at all four points that cycled before. At 40 uA, however, U1's faster X loop needed a larger compensation than U2 and U3 can carry (next entry), so U1 now takes 30 uA (1.5 times), which settles the 1 mA pulse at all six points at -40 C on the drawn core (`signoff sim signoff/kaglif.toml overload --corner tt,slow,fast --at temp=-40 --at vdd=3.0,3.6`, commit 2646bb2).

U1's range short of 0.5 V when cold
   The u1_range testbench on the schematic gives U1 a 1 dB range of at least 0.54 V at 85 C, but 0.39 to 0.46 V on one side at -40 C (0.39 V at slow, -40 C, 3.6 V), and beyond the range X still steps to the NMOS clamp level at -40 C (ratio 1.32 at 3.0 V and 1.52 at 3.6 V at fast) (`signoff sim crossings/kaglif.toml u1_range --corner slow,fast --at temp=-40,85 --at vdd=3.0,3.6`, commit 2646bb2). At 40 uA it reached 0.44 V at worst. The 0.5 V asked of U1 at every point and a monotonic X beyond it are therefore not met when cold, and the full-scale limit against frequency stays listed.

X-loop margin, X-port pole and bias step against the compensation
   The three conveyors shared one compensation, and three rows pulled it apart: pm_x1 wants U1 slow, the X-port pole of the fitted conveyor (at least 80 MHz) and the peaking want U2 and U3 fast, and the corner's bias step wants little bias-dependent lag. Each line below is one variant, run by hand on the drawn core (pm_x1 at fast, -40 C, 3.6 V, read by a voltage injection alone, which reads high as the next entry shows, ugf_x2 at slow, -40 C, 3.0 V, peak_db at fast, 85 C, 3.0 V with the final passives, shift_pct at tt):

   .. list-table::
      :header-rows: 1

      * - U1 input stage, compensation
        - pm_x1
        - ugf_x2
        - peak_db
        - shift_pct
      * - 40 uA, 13 um, 24 um (the first drawn revision)
        - 48.9 deg
        -
        -
        -
      * - 40 uA, 15 um, 18 um (sign-off run of commit 2e3f26e, passive Q 0.43)
        - 63.1 deg
        -
        - 1.07 dB
        - 1.86 %
      * - 40 uA, 11 um, 24 um, and a second network (3.1 kOhm and a 12 um capacitor) for U1 alone, switched in by an NMOS on a comp port (sign-off run of commit f8d207b)
        - 64.5 deg
        - 106 MHz
        - 0.28 dB
        - 4.91 %
      * - 40 uA, 15 um, 21 um
        - 56.7 deg
        - 88.9 MHz
        - 0.71 dB
        - 2.15 %
      * - 30 uA, 13 um, 24 um
        - 51.5 deg
        - 103.9 MHz
        - 0.46 dB
        - 2.70 %
      * - 30 uA, 14 um, 21 um (kept)
        - 58.2 deg
        - 91.7 MHz
        - 0.59 dB
        - 2.38 %

   The switched network met pm_x1 and the peaking, but U1's slower loop moved the corner by 4.9 % for the 20 % bias step, against the 3 % row, and the model, fitted on U2's configuration, missed U1 by 4.6 %. With 40 uA and 15 um the fitted X-port pole fell to 76.3 MHz at slow and the model error reached 3.2 % at tt (`signoff sim signoff/kaglif.toml model --corner slow,tt,fast` on the variant). That revision kept U1 at 30 uA with 14 um and 21 um in every conveyor, whose X-port pole is 80.9 MHz at slow (the same run on commit 2646bb2). Decoupling capacitors on the output cascode gates vcn and vcp gave 2.7 degrees more on pm_x1 on the schematic but found no room in the drawn rows, and were left out.

U1's X-loop margin read high by a voltage injection
   The stability testbench took each loop gain as -v(x)/v(sense) from a voltage injected at the break. Near 240 MHz, where U1's X loop crosses unity in the filter, the X port's impedance is not small against that of the sense line and the XS gates, so the reading was high: 56.3 deg for pm_x1 at fast, -40 C, 3.6 V, against 49.6 deg from the return ratio by Middlebrook's double injection at the same break (`signoff sim signoff/kaglif.toml stability` at that point, commit 0a8aa2f). pm_x2, pm_x3 and pm_vag moved by less than 0.4 deg at that point. The testbench now uses double injection. U1's loop crossed at 237 MHz, against 145 and 152 MHz for U2 and U3, because its Z+ copy returns through C1 to its own Y2 pair: with U1's Y2 fed from C1 through a 1 MOhm and 100 pF lowpass, the same point gave 70.7 deg at 169 MHz (by hand). Above the compensation zero the loop gain follows the zero resistor. Variants of U1 alone, by hand on the extracted cells at that point (pm_x1): zero resistors of 2 x 15 and 2 x 20 um gave 35.5 and 25.6 deg, compensation capacitors of 16 and 18 um with the 21 um zero 52.3 and 53.8 deg, 2 x 8.5 um with 14, 17 and 20 um capacitors 56.2, 63.9 and 68.1 deg, and 2 x 7 um with the 14 um capacitor 59.1 deg. A larger capacitor also slows the loop near the corner, so U1 became its own cell, dvcc_summer, which is dvcc with a 14 um zero resistor. That moved the LP corner at tt by 0.05 % and the bias step from 2.47 to 2.52 %, where the same resistor in all three conveyors moved them by 2.2 % and to 2.87 % (by hand). Over the twelve points pm_x1 is now 59.1 to 75.3 deg, pm_x2 64.9 to 68.9 deg and pm_x3 59.5 to 65.4 deg, and every other row holds where it held (CI run of commit 00164a2). The conveyor alone, on the dvcc_block testbench, still reads its X loop by a voltage injection, which gave 80.0 deg at fast, -40 C, 3.6 V where double injection gives 70.3 deg (by hand), so pm_conveyor reads about 10 deg high (signoff/pending).

Passive Q and the corner
   With the conveyors' lag the extracted filter had a Q of 0.84 to 1.0 from a passive 0.5. The passive Q and f0 were set together on the drawn core, because less damping lowers the slow end of the corner and a higher f0 raises the peaking. C1 and C2 of 2 and 13 units of 13.9 um gave 0.44 dB of peaking at fast, 85 C, 3.0 V, 2 and 14 units of 13.9 um 0.18 dB but a corner of 14.05 MHz at slow, 85 C, 3.0 V, and 2 and 14 units of 13.6 um 0.28 dB and 14.85 MHz (by hand, with the switched second network in U1). 2 and 14 units of 13.6 um were kept, a passive Q of 0.38.

Output headroom for THD
   THD was worst at slow, 85 C, 3.0 V, where U3's NMOS X and Z units leave saturation at the negative peak of X3. vref now adds a copy of the bias core current (10 uA into the 60 kOhm at vref) to 0.23 vdd, so VAG rises by about 0.1 V from 27 to 85 C and falls by about as much toward -40 C. On the schematic the NMOS half's worst margin there went from -0.170 to -0.037 V and THD from -44.1 to -46.5 dBc, which met the row at all twelve points on the schematic (doc/crossings.rst). On the drawn core it gave -45.2 to -45.9 dBc at five points (sign-off run of commit f8d207b). The NMOS Z- mirror cascodes were then moved from vcn to the folding cascodes' bias vcf, which gained 0.3 to 1.6 dB at every point by hand (-45.6 dBc at slow, -40 C, 3.6 V, the worst, and -46.4 dBc at slow, 85 C, 3.0 V). Moving the PMOS Z- mirror cascodes 0.26 V up as well gained 2 dB more hot but lost 1.3 dB cold (-43.9 dBc at slow, -40 C, 3.6 V), and wider input tails moved THD by less than 0.1 dB, so neither was kept. The input pairs' tails lose the same 0.1 V when hot (-0.099 V at slow, 85 C, 3.0 V). The headroom of both halves at the twelve points is in doc/crossings_headroom.rst (`make crossings`).

Conveyor wiring
   The conveyor was redrawn in five rows over channels of their own, from the output stage at the bottom to the input pairs at the top, with the bias on the left and the X-loop nodes on the right. The wiring of x and xs fell to 19 and 14 fF and that of sink_d and source_d from 85 to 35 and 37 fF, but the fold nodes, mirror, gn and gp stay at 26 to 44 fF. Extracting the pair row alone gives about 21 fF on each fold node, of which about 13 fF couples to the fingers' own source, tail and gate strips, so the 20 fF aim needs multi-finger devices with shared diffusion rather than shorter routes. Removing the extracted capacitance of one group of nets at a time from the drawn core (fast, -40 C, 3.6 V, with an 11 um compensation) raised pm_x1 by 4.5 degrees for the fold nodes, 2.8 for top_p and top_n, 2.1 for the tails and legs and 2 for the mirror, and lowered it by 2.7 degrees for gn and gp.

Clamp fault back in the configuration
   With the overload row met, the planted fault that removes the clamps on gn and gp is back in signoff/kaglif.toml. Without the clamps the drawn core cycles at tt, -40 C, 3.6 V (2950 mV of C2 swing, fault run of the sign-off on commit 2646bb2). The overload testbench now runs with a relative tolerance of 1e-3, because a cycling point took about 400 s at 1e-4 and 90 s at 1e-3 with the same swing (2950 against 2947 mV), and a settled point reads under 0.001 mV at either.

Start-up step collapse on the drawn core
   The start-up testbench stopped at fast, -40 C, 3.0 V on the 1 us ramp (timestep too small near 1.4 us, at node A), which left the startup row without a value and with it the start-up fault. A relative tolerance of 1e-3 and a larger gmin did not help. First-order gear integrates through it, settling in 0.87 us like the neighbouring points, so the testbench now runs with maxord=1.

Bias fault of the model testbench
   The planted fault that draws the ib1 mirror at half width no longer moves x_port_pole to a failing value. With the folding sinks now split between ib and it, the starved conveyor's DC and AC copy gains disagree and the model testbench stops at every corner, so the row gives no value. The fault stays in the configuration and is listed in signoff/pending. A second fault, the it2 mirror at half width, moves the fitted X-port pole to 58.5 MHz at slow and 71.2 MHz at tt (`signoff sim signoff/kaglif.toml model --corner slow,tt,fast` on a copy with the patch applied) and is caught.

Bias step judged on the extracted cells alone
   The specification names the schematic for the corner's move under a bias step of plus and minus 20 %, but the sign-off ran the bias_step testbench on the extracted dvcc, dvcc_summer and khn_rc alone (2.51 %). On the schematics, with only the estimate of benches/wires.sp between the cells, the corner went from 18.744 to 18.146 and 17.731 MHz, a move of 3.30 % (row corner_bias_step_schematic, `signoff sim signoff/kaglif.toml bias_step_schematic --corner tt` on commit 6ca138f). The extracted netlist with the conveyors' wiring capacitors taken out gave 3.28 % (by hand), so the difference is the wiring inside the drawn cells, which the schematics did not carry. Estimates of that wiring, each with `signoff sim signoff/kaglif.toml bias_step --corner tt --schematic` on edited copies of the schematics: the eleven nets of the README's wiring table, each net's whole wiring to vss, 3.01 %; every net of dvcc that the extraction names, the same way, 2.11 %, and with khn_rc's nets 2.15 %; dvcc's port nets y1, y2, ref, zp1, zp2 and zn alone 2.72 %; every wiring capacitor of dvcc and khn_rc kept between the nets that it joins, with joints that the schematic lacks taken to vss, 2.62 %. The last selects no nets and moves no coupling to ground, and every run on the schematic now uses it (README, Layout). Most of the effect is the cells' own wiring on their port nets, which in the filter are C1, C2, VAG and the Z outputs. The row reads 2.62 % (18.638, 18.162 and 17.839 MHz, the same command on commit a2e8fde), and no circuit changed.

Filter
------

Summer slower than the integrators
   With R2 = 1.85 kOhm the U1 X loop ran at 70 MHz against 135 MHz for U2 and U3, because its loop gain is proportional to the load resistor. U1 alone moved the corner by 3.4 % for a 20 % bias step. R2 is now 4.1 kOhm like the other resistors, and Q is set by C1/C2 instead. The largest shift fell from 3.6 % to 2.9 % at a 23 MHz corner. After the passives were re-centred it was 3.6 %, after a compensation zero (4.2 to 6.3 kOhm of rppd in series with smaller capacitors) 3.1 %, and after the cascode biases were raised (see the next entry) 2.7 % at tt, which meets the row. The noise changes later raised the unity-gain frequency, and the compensation capacitors went from 8 um to 9 um squares to keep 55 degrees at the fast corner, which left 2.9 %.

Corner and peaking after the first run
   The first ac run with equal 3 pF capacitors and R2 = 1.85 kOhm gave a 26.5 MHz corner and 2 dB of peaking. The conveyors' excess phase raised Q from 0.67 to about 0.9. The passive Q is now 0.57 and the passive f0 19.1 MHz (1.16 pF and 3.54 pF), which gives a corner of 18.7 to 18.9 MHz with about 0.1 dB of peaking at tt.

Second-harmonic distortion
   THD at 100 uA peak and 2 MHz was -34.5 to -46.4 dBc against -46 dBc, mostly the second harmonic, worst at slow, -40 C and 3.6 V. The distortion was present on C2, so it came from U3's Z- copy that closes the loop at node A. A single conveyor driving 100 uA peak into 4.1 kOhm showed the cause: the X current itself was clean to -50 dBc, while Z+ reached only -40 dBc and Z- -34 dBc. At the 112 uA peak of a class-AB half the bottom X and Z devices entered triode (0.30 V of drain voltage against 0.33 V of saturation voltage), so their cascodes no longer held the drain voltages of the copies equal to that of the X stage. The NMOS and PMOS cascode biases were raised by about 0.15 V each, with the folding cascodes kept where they were. The single conveyor then gave -58, -48 and -41 dBc, and the filter -41.9 dBc at the worst corner. Wider Z- mirror devices did not help (-41 dBc). Longer Z- replica cascodes (0.7 to 2 um, widened to keep their gate voltage, one of them on the higher folding-cascode bias) traded the second harmonic for the third and gave -28 to -39 dBc. The remaining distortion is in the Z- copy, and the row is open.

Bias
----

Output currents off their scale
   With 6 um PMOS output fingers, scale values of 0.8 and 1.2 gave 0.804 and 1.196, because the narrow-width shift changes when the finger width follows scale. Single 48 um fingers bring the error to 0.02 %.

Core current moving with the supply
   The core current moved 2.2 % from 3.0 to 3.6 V, because the drain of the K=4 device followed vdd. Matched NMOS cascodes on both core devices bring this to 0.02 %.

Start-up standing current
   The first start-up pull-up drew 2.3 uA at all times. It was lengthened to 50 um (0.9 uA), and the sense device widened to keep a margin of four over it.

Analog-ground buffer
--------------------

Quiescent current
   With 0.45 um input devices, the main device at 1.9 V of drain ran 67 % above its replica, and the buffer drew 276 uA with a 1.5x spread over corners. 1 um long, 40 um wide devices bring it to 218 uA with a 1.19x spread.

Offset
   Channel-length modulation in the 0.45 um NMOS output mirror gave -4.7 mV of offset. A 1 um mirror gives -1.8 mV.

Internal oscillation
   The flipped-follower loops oscillated at 190 MHz and moved VAG by 8 mV. A 0.38 pF cap_cmim with 5.3 kOhm of rppd at each replica drain compensates them.

Conveyor model
--------------

X current returned through REF
   The first model drove X from a source between REF and X, so the X current that R2 to R4 return to VAG came back out of the REF pin instead of the supplies. The analog-ground buffer then carried almost none of the filter's signal current, and the model's corner was 19.07 MHz against 18.46 MHz for the transistors at tt (3.3 %). The source is now referred to vss and follows V(REF), which gave 18.43 MHz (0.2 %).

Linear model too clean
   With R_X, L_X and the poles fixed at their small-signal values and only the DC curvature of the copies, the model gave -58.7 dBc at 2 MHz and 100 uA peak against -47.3 dBc for the extracted transistors at tt. The conveyor alone showed why: V(X) carries -60.5 dBc of second harmonic at 2 MHz and -47.6 dBc at 10 MHz for 100 uA, so the error grows with frequency, and the Z- copy adds a third harmonic that grows the same way. Both come from the class-AB stage and the Z- mirrors, whose speed follows their current. L_X is 1.71, 2.52 and 2.12 uH at about -100, 0 and +100 uA in X, and the Z- pole 121, 98 and 159 MHz. The model now carries both against i_x, which gave -45.8 dBc against -47.3 dBc.
