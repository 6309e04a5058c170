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
        - What moved it
      * - Z+ copies
        - 2098
        - 700
        - copies at half the X current, 2 kOhm degeneration, wider devices (flicker 1238 to 145)
      * - X stage
        - 1673
        - 329
        - the same, and the X noise is copied to each output at half weight
      * - input devices
        - 1218
        - 721
        - 48 um devices at 60 uA instead of 20 um at 40 uA
      * - Z- replica
        - 658
        - 218
        - as the Z+ copies
      * - folding sinks
        - 641
        - 439
        - 180 uA sinks with 0.25 V of rppd degeneration, folded current 60 uA
      * - Z- mirrors
        - 463
        - 367
        - 1.5 kOhm degeneration, mirror gain set by the resistor ratio
      * - R2 to R4
        - 317
        - 176
        - halved with the copies (k = 0.5), each two parallel 4.1 kOhm units
      * - input legs
        - 216
        - 239
        - unchanged 320 Ohm
      * - fold cascodes and mirror
        - 178
        - 169
        - degeneration bypassed above the loop's crossing
      * - R1
        - 105
        - 114
        - unchanged 4.1 kOhm
      * - class-AB control and bias
        - 75
        - 64
        -
      * - total
        - 87.4 nA
        - 59.5 nA
        -

   The revision cut the transistor share from about 7100 to 3200 nA squared and the resistors R2 to R4 by half. Halving every transistor source alone would have left about 67 nA, so the current scaling at the Z outputs carried the rest.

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
