Damping and overload runs
=========================

Every run in this note was made on the design of commit 7bf7828, before the second revision of the conveyor and the core, whose changes doc/failures.rst records (Damping, input range and the compact core). The last section gives the revised design's figures.

The damping term of the KHN loop, s/(C1 R2) in the denominator, is carried by U1, whose Y2 input senses C1 and whose Z+ copy of the X current returns the result to C1. With the drawn values (R1 4.1 kOhm, R2 to R4 2.05 kOhm behind half copies, C1 0.94 pF, C2 3.76 pF) the passive Q is sqrt(C1/C2) = 0.5. The extracted filter reaches Q of 0.86 to 1.0 over the 12 points of overload_recovery, so the conveyors and the node parasitics cancel a share f = 1 - 0.5/Q of the passive damping. This note gives the runs on the extracted dvcc and khn_rc that test the proposed mechanism of the overload limit cycle (design review R17) and the budget of that share (R16). Q is taken from the BP response as f0 over the -3 dB bandwidth, with f0 the geometric mean of the BP edges.

Testbenches
-----------

benches/overload.sp takes its pulse amplitude from the parameter `pulse` (1 mA unless `--at pulse=...` sets it) and prints three figures. ripple_mv is the swing of C2 from 3 to 4 us, as before. c1_peak_mv is the largest excursion of V(C1) - V(VAG) from 0.2 to 0.5 us, over the pulse and its first ring. c1_swing_mv is the peak-to-peak swing of C1 from 3 to 4 us, which is the amplitude of a limit cycle. The deck also writes V(C1) - V(VAG) to overload_c1.dat.

benches/u1_range.sp is the `u1_range` testbench of crossings/kaglif.toml. One dvcc is wired as U1, with Y1 and REF at VAG (0.4 vdd from a bench source), Y2 swept from VAG - 0.9 V to VAG + 0.9 V in 2 mV steps, X and XS joined into 2.05 kOhm to VAG, both Z+ outputs into 1 kOhm to 1.2 V and Z- to vss, with the bias block of spice/bias.sp. It prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - u1_slope
     - dV(X)/dV(Y2) at the analog ground
   * - u1_range_neg_v, u1_range_pos_v
     - Y2 - VAG where V(X) - V(VAG) first leaves the small-signal line by 1 dB, on each side
   * - u1_x_neg500_v, u1_x_pos500_v
     - V(X) - V(VAG) at Y2 - VAG = -0.5 V and +0.5 V
   * - u1_ratio_neg500, u1_ratio_pos500
     - the same against the small-signal line (above 1: X overshoots, below 1: X compresses)
   * - u1_x_neg900_v, u1_x_pos900_v
     - V(X) - V(VAG) at the ends of the sweep, where X rests
   * - u1_hysteresis_mv, u1_hysteresis_at_v
     - largest difference between the rising and the falling sweep, and the Y2 - VAG where it occurs

The crossings configuration simulates the schematic. The extracted figures below come from the same deck run by hand (`ngspice -b run.sp`) in a folder holding the cells.spice of a `signoff sim signoff/kaglif.toml` run, which carries the extracted dvcc, with the kit's corner sections written as signoff writes them (mos_tt, res_typ and cap_typ at tt).

Overload threshold
------------------

.. list-table:: Pulse sweep, extracted cells
   :header-rows: 1

   * - pulse
     - fast, -40 C, 3.6 V: ripple_mv
     - c1_peak_mv
     - fast, 85 C, 3.6 V: ripple_mv
     - c1_peak_mv
   * - 200 uA
     - 0.0000003
     - 1017
     - 0.0000001
     - 847
   * - 225 uA
     - 1993
     - 1426
     - not run
     -
   * - 250 uA
     - 1993
     - 1435
     - not run
     -
   * - 300 uA
     - 1993
     - 1699
     - 0.0000001
     - 1552
   * - 400 uA
     - 1993
     - not taken
     - 0.0000001
     - 1769
   * - 600 uA
     - 1993
     - not taken
     - 0.0000001
     - 1801
   * - 1 mA
     - 1993
     - not taken
     - 0.0000001
     - 1776
   * - 2 mA
     - not run
     -
     - 0.0000001
     - 1766

At fast, -40 C, 3.6 V the smallest pulse that leaves the cycle is 225 uA, and 200 uA settles. At fast, 85 C, 3.6 V, the point with the most peaking, no pulse up to 2 mA leaves a cycle, although C1 reaches 1.55 to 1.80 V from VAG. The runs were `signoff sim signoff/kaglif.toml overload --corner fast --at temp=-40 --at vdd=3.6 --at pulse=200u,250u,300u` and `--at pulse=225u`, `--corner fast --at temp=85 --at vdd=3.6 --at pulse=200u,300u,400u,600u,1m,2m`, and for 400 uA to 1 mA at -40 C `--at pulse=200u,300u,400u,600u,1m` with the deck before c1_peak_mv took its present window, so only ripple_mv is quoted from that run.

The cycle swings C1 by 2689 mV peak to peak (c1_swing_mv) at every failing pulse. Waveforms of U1 to U3 at 200 and 250 uA (the run folders of the first command, rerun by hand for 1.2 us with the nodes of the three conveyors saved) show how it starts. During a 250 uA pulse the LP integrator must hold C2 at 250 uA times 4.1 kOhm = 1.03 V above VAG, but X3 stops at +0.90 V, so C2 winds up to +1.83 V (3.27 V, 0.33 V under the supply) while U3 stays saturated. When the pulse ends, C2 has to come back from that level, and C1 falls to -1.21 V and then swings straight to the rails. At 200 uA X3 follows C2 (+0.76 V at the end of the pulse), C1 falls to -0.74 V and the ring decays within 100 ns. At this point the threshold, between 200 and 225 uA, is the pulse at which X3 reaches +0.90 V (0.90 V / 4.1 kOhm = 220 uA). During the cycle gn and gp of U1 and of U3 move by 1 to 2 V, so both conveyors leave their linear region on every half period.

U1 input range
--------------

.. list-table:: u1_range, one extracted conveyor wired as U1
   :header-rows: 1

   * - corner
     - temp
     - vdd
     - 1 dB range
     - X at -0.5 V, +0.5 V
     - X at -0.9 V, +0.9 V
     - beyond the range
   * - tt
     - -40 C
     - 3.0 V
     - -0.420 to +0.484 V
     - +0.385, -0.430 V
     - +0.468, -0.432 V
     - compresses
   * - tt
     - -40 C
     - 3.6 V
     - -0.400 to +0.378 V
     - +0.366, -0.612 V
     - +0.382, -0.614 V
     - overshoots on the + side (1.22)
   * - tt
     - 85 C
     - 3.0 V
     - -0.586 to +0.578 V
     - +0.476, -0.478 V
     - +0.559, -0.523 V
     - compresses
   * - tt
     - 85 C
     - 3.6 V
     - -0.550 to +0.704 V
     - +0.465, -0.505 V
     - +0.514, -0.628 V
     - compresses
   * - slow
     - -40 C
     - 3.0 V
     - -0.422 to +0.450 V
     - +0.389, -0.403 V
     - +0.706, -0.404 V
     - compresses
   * - slow
     - -40 C
     - 3.6 V
     - -0.396 to +0.380 V
     - +0.363, -0.542 V
     - +0.381, -0.543 V
     - overshoots on the + side (1.09)
   * - slow
     - 85 C
     - 3.0 V
     - -0.630 to +0.562 V
     - +0.485, -0.473 V
     - +0.675, -0.511 V
     - compresses
   * - slow
     - 85 C
     - 3.6 V
     - -0.552 to +0.678 V
     - +0.467, -0.504 V
     - +0.521, -0.606 V
     - compresses
   * - fast
     - -40 C
     - 3.0 V
     - -0.422 to +0.530 V
     - +0.386, -0.468 V
     - +0.425, -0.472 V
     - compresses
   * - fast
     - -40 C
     - 3.6 V
     - -0.408 to +0.380 V
     - +0.372, -0.692 V
     - +0.386, -0.695 V
     - overshoots on the + side (1.39)
   * - fast
     - 85 C
     - 3.0 V
     - -0.554 to +0.582 V
     - +0.464, -0.476 V
     - +0.514, -0.523 V
     - compresses
   * - fast
     - 85 C
     - 3.6 V
     - -0.540 to +0.684 V
     - +0.459, -0.498 V
     - +0.501, -0.608 V
     - compresses

The pairs' range is about 0.39 to 0.48 V at -40 C and 0.54 to 0.70 V at 85 C on the extracted cell. At -40 C and 3.6 V, X leaves the line on the + side of Y2 by a step to the level of the X stage's clamps (-0.61 to -0.69 V), which is the overshoot. Elsewhere X compresses. No sweep shows hysteresis (u1_hysteresis_mv at most 0.04 mV). The extracted cell is taken from the cells.spice of the overload run at fast, -40 C, 3.6 V (the extracted cells are the same at every corner). The schematic, run by `signoff sim crossings/kaglif.toml u1_range --corner slow,fast --at temp=-40,85 --at vdd=3.0,3.6`, is close to it, with -0.402 to +0.372 V and X at -0.757 V for +0.5 V at fast, -40 C, 3.6 V, and -0.544 to +0.758 V at fast, 85 C, 3.6 V. The schematic overshoots a little more, and also at fast, -40 C, 3.0 V (ratio 1.08 against 0.94 extracted).

U1 widened at constant transconductance
---------------------------------------

In copies of run folders at fast, -40 C, 3.6 V (ac and stability from `signoff sim signoff/kaglif.toml ac stability --corner fast --at temp=-40 --at vdd=3.6`, overload from the 300 uA run of the pulse sweep with the pulse set in run.sp, and the extracted u1_range folder), U1 was given its own copy of the extracted dvcc, edited as listed, and each deck was rerun by hand. The tail devices and the folding sinks were widened for k times the tail current, the sinks keeping 60 uA for the cascodes, with their degeneration widened in step. The four input legs were lengthened so that the transconductance of one pair stays 244 uS per side at that point, which a separate deck of one pair with an ideal tail source gave (within 0.5 %). One variant keeps the current, triples the input devices and lengthens the legs to the same transconductance.

.. list-table:: U1 variants at fast, -40 C, 3.6 V, extracted cells
   :header-rows: 1

   * - U1
     - tail, sink
     - legs
     - 1 dB range
     - peak_db
     - Q
     - f3db_mhz
     - ugf_x1_mhz
     - pm_x1_deg
     - 300 uA to 1 mA pulse
   * - as drawn
     - 120, 180 uA
     - 9.58 um (320 Ohm)
     - -0.408 to +0.380 V
     - 0.880
     - 0.950
     - 22.93
     - 186.6
     - 54.8
     - cycle (from 225 uA)
   * - k = 1.2
     - 144, 204 uA
     - 13.7 um
     - -0.474 to +0.448 V
     - 0.873
     - 0.948
     - 22.93
     - 187.7
     - 53.7
     - settles (300, 600 uA, 1 mA)
   * - k = 1.5
     - 180, 240 uA
     - 18.0 um
     - -0.576 to +0.714 V
     - 0.865
     - 0.947
     - 22.92
     - 189.0
     - 52.2
     - settles (300, 400, 600 uA, 1 mA)
   * - k = 2
     - 240, 300 uA
     - 22.9 um
     - -0.762 to +0.746 V
     - 0.853
     - 0.944
     - 22.91
     - 189.1
     - 49.8
     - settles (300, 400, 600 uA, 1 mA)
   * - inputs 3 times wider
     - 120, 180 uA
     - 23.5 um
     - -0.390 to +0.362 V
     - 1.051
     - 0.978
     - 22.63
     - 169.4
     - 44.6
     - settles (300, 600 uA, 1 mA)
   * - as drawn, U2 at k = 1.5
     - 120, 180 uA
     - 9.58 um
     - -0.408 to +0.380 V
     - 0.869
     - 0.946
     - 22.89
     - not run
     - not run
     - settles (300 uA, 1 mA)
   * - as drawn, U3 at k = 1.5
     - 120, 180 uA
     - 9.58 um
     - -0.408 to +0.380 V
     - 0.853
     - 0.945
     - 22.88
     - not run
     - not run
     - cycle (300 uA, 1 mA, 1968 mV)

The widening leaves the small-signal filter in place (Q from 0.950 to 0.944, the corner within 0.05 MHz, ugf_x1 within 2.5 MHz). Every pulse settles in every variant of U1, with C1 reaching 1.35 to 1.89 V from VAG. The failing pulse does not scale with the range: a range 1.17 times wider (k = 1.2) moves it from 225 uA to beyond 1 mA, and the variant with three times wider inputs, whose range is 4 % narrower and whose Q is higher, settles too. The last two rows apply the k = 1.5 edit to U2 or to U3 alone, with U1 as drawn. U2, which reads C1 like U1 but carries no damping term, removes the cycle as well, while U3, which reads C2, does not.

A second set keeps every current as drawn and changes only the legs, which trades transconductance for range, or widens U3. U1's lags cancel almost none of the damping (see the budget below), so the slower X1 loop leaves Q nearly in place (0.956 with 30 um legs, from the ac deck edited the same way).

.. list-table:: Legs alone and U3, fast, -40 C, 3.6 V, 1 mA pulse
   :header-rows: 1

   * - change
     - U1 1 dB range
     - ripple_mv
   * - U1 legs 11.5 um
     - -0.418 to +0.390 V
     - 1966 (cycle)
   * - U1 legs 18 um
     - -0.456 to +0.428 V
     - 0.0000001
   * - U1 legs 30 um
     - -0.526 to +0.500 V
     - 0.0000001
   * - U2 legs 30 um
     - as drawn
     - 2004 (cycle)
   * - U3 at k = 2
     - as drawn
     - 1961 (cycle)

In U1 a range 12 % wider, taken from the legs at the same current, removes the cycle and 2.5 % does not. In U2 the same legs leave the cycle in place although the current edit removes it, and U3 does not matter either way.

The same k = 1.5 edit was applied to U1, and separately to U2, in copies of the 1 mA run folders of the 12-point overload run (below) at the other three failing points, with the legs of the fast, -40 C match (18.0 um). Every run settles:

.. list-table:: k = 1.5 at the failing points, 1 mA pulse, ripple_mv
   :header-rows: 1

   * - point
     - as drawn
     - U1 at k = 1.5
     - U2 at k = 1.5
   * - tt, -40 C, 3.6 V
     - 1933
     - 0.0000001
     - 0.0000002
   * - slow, -40 C, 3.0 V
     - 1702
     - 0.0000004
     - 0.0000001
   * - slow, -40 C, 3.6 V
     - 1890
     - 0.0000001
     - 0.00004
   * - fast, -40 C, 3.6 V
     - 1993
     - 0.0000001
     - 0.0000001

Describing-function test
------------------------

For a pair of range a and a C1 amplitude A well past it, the damping's describing gain is about (4/pi)(a/A) of its small-signal value, and the net damping turns negative when that falls below f. The test therefore predicts a cycle wherever the C1 amplitude after the pulse exceeds A_crit = (4/pi) a/f. The table takes a as the mean of the two 1 dB limits of u1_range and f from the ac testbench (`signoff sim signoff/kaglif.toml ac --corner tt,slow,fast --at temp=-40,85 --at vdd=3.0,3.6`).

.. list-table:: Describing-function test at the 12 points of overload_recovery, 1 mA pulse
   :header-rows: 1

   * - corner
     - temp
     - vdd
     - a
     - f
     - A_crit
     - C1 peak
     - predicted
     - run
   * - tt
     - -40 C
     - 3.0 V
     - 0.452 V
     - 0.446
     - 1.29 V
     - 1.51 V
     - cycle
     - settles
   * - tt
     - -40 C
     - 3.6 V
     - 0.389 V
     - 0.442
     - 1.12 V
     - 1.87 V
     - cycle
     - cycle
   * - tt
     - 85 C
     - 3.0 V
     - 0.582 V
     - 0.468
     - 1.58 V
     - 1.29 V
     - settles
     - settles
   * - tt
     - 85 C
     - 3.6 V
     - 0.627 V
     - 0.467
     - 1.71 V
     - 1.78 V
     - cycle
     - settles
   * - slow
     - -40 C
     - 3.0 V
     - 0.436 V
     - 0.420
     - 1.32 V
     - 1.51 V
     - cycle
     - cycle
   * - slow
     - -40 C
     - 3.6 V
     - 0.388 V
     - 0.416
     - 1.19 V
     - 1.88 V
     - cycle
     - cycle
   * - slow
     - 85 C
     - 3.0 V
     - 0.596 V
     - 0.438
     - 1.73 V
     - 1.27 V
     - settles
     - settles
   * - slow
     - 85 C
     - 3.6 V
     - 0.615 V
     - 0.436
     - 1.80 V
     - 1.78 V
     - settles
     - settles
   * - fast
     - -40 C
     - 3.0 V
     - 0.476 V
     - 0.477
     - 1.27 V
     - 1.51 V
     - cycle
     - settles
   * - fast
     - -40 C
     - 3.6 V
     - 0.394 V
     - 0.473
     - 1.06 V
     - 1.87 V
     - cycle
     - cycle
   * - fast
     - 85 C
     - 3.0 V
     - 0.568 V
     - 0.499
     - 1.45 V
     - 1.32 V
     - settles
     - settles
   * - fast
     - 85 C
     - 3.6 V
     - 0.612 V
     - 0.499
     - 1.56 V
     - 1.78 V
     - cycle
     - settles

The C1 peak is c1_peak_mv of `signoff sim signoff/kaglif.toml overload --corner tt,slow,fast --at temp=-40,85 --at vdd=3.0,3.6`, which also gives the four cycles (ripple_mv 1702 to 1993 mV, c1_swing_mv 2237 mV at 3.0 V and 2689 to 2748 mV at 3.6 V) and eight settled runs (ripple_mv under 0.00001 mV). Where the cycle starts was measured at fast, -40 C, 3.6 V only: C1 reaches 1.02 V and settles at 200 uA and 1.43 V and cycles at 225 uA, which brackets the predicted 1.06 V.

The test does not separate the points. It predicts a cycle at eight points, and four of them settle (tt and fast at -40 C, 3.0 V, and tt and fast at 85 C, 3.6 V). The describing gain (4/pi) a/A at the C1 peak is 0.26 to 0.37 at the failing points and 0.38 to 0.60 at the others, so a bound near 0.37 would sort the twelve, but that bound is not f, which is 0.42 to 0.50 at every point and largest where the filter settles.


Excess-phase budget
-------------------

The budget was taken with the fitted conveyor model of each corner point of signoff/kaglif.limits.toml (tt at 27 C, 3.3 V; slow at -40 C, 3.0 V; fast at 85 C, 3.6 V), from `signoff sim signoff/kaglif.toml model --corner tt` and `--corner slow,fast`. In a copy of each model run folder the filter deck of the testbench was rewritten with a model card of its own for each of U1 to U3, with the same extracted khn_rc, bias, vag_buffer, DAC network and loads, and rerun with one term set to zero at a time. The share of a term is Qp (1/Q without it - 1/Q with it), with Qp = 0.5. The model filter gives Q of 0.906, 0.852 and 0.992 against 0.913, 0.862 and 0.998 for the transistor filter in the same deck. With every lag and every port capacitance of the model set to zero, and the DAC capacitor and the wire loads of A, C1, C2 and X1 to X3 removed, it gives 0.498, 0.497 and 0.496, so the terms below account for the whole departure from the passive Q.

A lag tau in the main loop (U2, U3 or node A) turns the denominator into s^2 + (w0/Qp) s + w0^2 (1 - s tau), so the s term falls by w0^2 tau and the share is Qp w0 tau, with w0 from the model filter's f0 (15.40, 13.31 and 17.62 MHz). This is the formula column. A lag in the Y2 path of U1 alone delays the damping term itself and raises the damping by w0 tau / (2 Qp) instead, and a lag common to both paths of U1 (its X port and its Z+ copy) nearly cancels at this Q. The formula reads 10 to 30 % under the zeroing, because each w0 tau is 0.1 to 0.2 rad and the terms interact (the single shares add to 0.36 to 0.41 against 0.42 to 0.50 all at once).

.. list-table:: Share of the passive damping cancelled at f0, by zeroing one term in the model filter
   :header-rows: 1

   * - term
     - tau at tt, slow, fast
     - tt
     - slow
     - fast
     - Qp w0 tau (tt, slow, fast)
   * - U1 Y1 tracking (tau_beta1)
     - 2, -9, 8 ps
     - +0.000
     - +0.000
     - +0.000
     - 
   * - U1 Y2 tracking (tau_beta2)
     - 13, 5, 18 ps
     - -0.001
     - -0.000
     - -0.001
     - 
   * - U1 X port (L_X / R2)
     - 1222, 1379, 1083 ps
     - +0.005
     - +0.003
     - +0.008
     - 
   * - U1 Z+ copy into C1 (tau_alpha_p1)
     - 7, 8, 8 ps
     - +0.000
     - -0.000
     - +0.000
     - 
   * - U1 X node (c_x, a lead)
     - -201, -220, -183 ps
     - -0.003
     - -0.002
     - -0.003
     - 
   * - U2 Y1 tracking (tau_beta1)
     - as U1
     - +0.000
     - +0.000
     - +0.000
     - 
   * - U2 X port (L_X / R3)
     - as U1
     - +0.066
     - +0.066
     - +0.064
     - +0.059, +0.058, +0.060
   * - U2 Z+ copy into C2 (tau_alpha_p1)
     - as U1
     - +0.000
     - +0.000
     - +0.000
     - 
   * - U2 X node (c_x)
     - as U1
     - -0.014
     - -0.014
     - -0.013
     - -0.010, -0.009, -0.010
   * - U3 Y1 tracking (tau_beta1)
     - as U1
     - +0.000
     - +0.000
     - +0.001
     - 
   * - U3 X port (L_X / R4)
     - as U1
     - +0.072
     - +0.071
     - +0.071
     - +0.059, +0.058, +0.060
   * - U3 Z- mirror pole (tau_alpha_n)
     - 1627, 1668, 1791 ps
     - +0.093
     - +0.084
     - +0.115
     - +0.079, +0.070, +0.099
   * - U3 X node (c_x)
     - as U1
     - -0.013
     - -0.013
     - -0.013
     - -0.010, -0.009, -0.010
   * - node-A pole (R1 against 507 fF)
     - 2079, 2262, 1891 ps
     - +0.132
     - +0.126
     - +0.135
     - +0.101, +0.095, +0.105
   * - of which the DAC and the wiring (354 fF)
     - 
     - +0.089
     - +0.086
     - +0.089
     - 
   * - C1 node capacitance (193 fF)
     - 
     - +0.054
     - +0.052
     - +0.054
     - 
   * - C2 node capacitance
     - 
     - -0.013
     - -0.012
     - -0.014
     - 
   * - sum of the single terms
     - 
     - 0.380
     - 0.361
     - 0.405
     - 
   * - every term at once (model)
     - 
     - 0.453
     - 0.419
     - 0.504
     - 
   * - transistor filter, same deck
     - 
     - 0.453
     - 0.420
     - 0.499
     - 

The node-A capacitance is the DAC's 0.3 pF, 54 fF of wiring, U1's Y1 (54 fF) and U3's Z- output (99 fF). The C1 node carries U1's Y2 (59 fF), U1's Y2 pair (27 fF), U1's Z+ output (31 fF), U2's Y1 (54 fF) and 22 fF of wiring, which raise the passive Q itself. By conveyor the shares are +0.005, +0.003 and +0.008 for U1, +0.067, +0.067 and +0.065 for U2, and +0.169, +0.158 and +0.194 for U3 (all of its terms at once). The voltage-tracking and current-copy lags of the Y and Z+ paths fit within 20 ps (some as small leads, which the model holds at zero) and cancel nothing measurable. The excess phase sits in the X ports of U2 and U3, in U3's Z- mirror and at node A, while U1, which carries the damping term, adds almost none.

The ac testbench gives 0.723 dB of peaking and Q 0.913 (f 0.452) at tt, 0.443 dB and Q 0.862 (f 0.420) at slow, and 1.256 dB and Q 0.997 (f 0.499) at fast (`signoff sim signoff/kaglif.toml ac stability --corner tt --at temp=27 --at vdd=3.3`, and the 12-point ac run above for slow and fast), which agrees with the transistor filter of the model deck within 0.002 in f. The X-port term is the X loop's finite bandwidth. The stability testbench gives ugf_x2 and ugf_x3 of 118 and 119 MHz at tt, 111 and 112 MHz at slow and 122 and 124 MHz at fast (with `signoff sim signoff/kaglif.toml stability --corner slow --at temp=-40 --at vdd=3.0` and `--corner fast --at temp=85 --at vdd=3.6`), and 1/(2 pi ugf) of 1.33, 1.43 and 1.29 ns is within 15 % of the fitted L_X/R. Each X port of U2 and U3 therefore cancels about Qp f0/ugf of the damping (0.065 at tt), and the Z- mirror and the node-A pole together cancel 0.21 to 0.25.


Result
------

The proposed mechanism, in which U1's input pairs saturate on the C1 swing and the damping's describing gain (4/pi)(a/A) falls below the cancelled share f, does not hold in the form stated, although U1's range takes part:

- The failing pulse does not scale with U1's range. A range 1.12 times wider (legs) or 1.17 times wider (current) moves it at fast, -40 C, 3.6 V from 225 uA to beyond 1 mA, where the describing gain predicts an onset of 1.19 and 1.24 V of C1, well inside the 1.87 V that the 1 mA pulse reaches.
- U1 with three times wider inputs settles at every pulse with a range 4 % narrower and a higher Q.
- Widening U2 by current, which leaves U1 and the damping term as drawn, removes the cycle too, while U2's range alone (legs) does not.
- At fast, 85 C, 3.6 V the pulse drives C1 to 1.55 to 1.80 V from VAG, past the predicted onset of 1.56 V, at the point with the largest f (0.499), and the filter settles up to 2 mA.
- Against f, the describing gain predicts eight cycles at the twelve points, and four of those settle.

What the runs show instead is a trigger and a sustained state. The trigger is the windup of C2 at the LP integrator. Once the pulse asks for more LP current than U3 can return, C2 runs towards the supply while the pulse lasts, and its return drives C1 below VAG by more than 1.2 V. One extracted conveyor wired as U3 (the u1_range deck with Y1 swept instead of Y2, run by hand at five points) follows Y1 up to +0.80 V at slow, -40 C, 3.0 V, +0.89 V at tt, -40 C, 3.0 V, +0.99 V at fast, -40 C, 3.0 V, +1.01 V at fast, -40 C, 3.6 V and +1.19 V at fast, 85 C, 3.6 V. The windup therefore starts between 195 and 290 uA, and every 1 mA pulse winds C2 up, at the points that settle as well. The cycle then holds with U1 and U3 alternately saturated. Whether it holds depends on the two conveyors that read C1: on U1's range, on U2's current and on the conveyors' compensation capacitor (doc/failures.rst), but not on U3. The describing gain of U1's pairs against f does not predict where it holds. The part of U1 and U2 that decides it was not isolated.

The temperature and supply pattern is recorded without a cause. At -40 C the range is 0.39 to 0.48 V against 0.54 to 0.70 V at 85 C, at -40 C and 3.6 V X steps to the clamp level past the range instead of compressing, and the cycle swings C1 by 2.7 V peak to peak at 3.6 V against 2.2 V at 3.0 V. Because the describing gain does not predict the points, these runs do not say why the cycle needs the cold. Widening U1 by current (k = 1.5 gives -0.58 to +0.71 V at -40 C) meets the 0.5 V range asked of U1 and settles the 1 mA pulse at all four failing points, at a cost of 2.6 degrees of pm_x1 at fast, -40 C, 3.6 V, and the same edit in U2 settles all four as well.

The excess-phase budget puts the cancelled share in U2's and U3's X ports (0.064 to 0.072 each), U3's Z- mirror pole (0.084 to 0.115), the node-A pole (0.126 to 0.135) and the C1 node capacitance (0.052 to 0.054). U1's lags cancel less than 0.01.

Not run
-------

- The pulse sweep was not refined below 225 uA at fast, -40 C, 3.6 V, and the onset of the cycle (the C1 amplitude at the smallest failing pulse) was measured at that point only. At the other three failing points only the 1 mA pulse was run.
- The edited conveyors were run in the filter at the four failing points only (k = 1.2, k = 2, the wider inputs, the legs alone and U3 at fast, -40 C, 3.6 V alone), and never at 85 C. Their noise, THD and offset were not run, nor the stability testbench for the U2 and U3 variants and the legs alone, and the legs of the k variants were matched for the transconductance at fast, -40 C only.
- u1_range on the extracted cell was run by hand in folders built from signoff runs, and through crossings/kaglif.toml on the schematic only (that configuration has no layout keys).
- The node that decides whether the cycle holds was not found. The waveforms were saved for 1.2 us at 200 and 250 uA only.
- The budget rests on the fitted model, which meets model_corner within 0.5 %. Terms were not zeroed in the transistor netlist.

The revised design
------------------

The revision lowered the passive Q to 0.38 (C1 and C2 of 2 and 14 units of 0.28 pF, passive f0 26 MHz) against the budget above, and gave U1 1.5 times the input-stage current. The sign-off run of commit 2646bb2 (`signoff run signoff/kaglif.toml`) gives the LP peaking and corner below, at each corner the least and the largest over -40 and 85 C with 3.0 and 3.6 V, and settles the 1 mA pulse at all twelve points (C2 swing under 0.001 mV from 3 to 4 us).

.. list-table::
   :header-rows: 1

   * - corner
     - peak_db
     - f3db_mhz
   * - tt
     - 0.04 to 0.22 dB
     - 17.57 to 17.73 MHz
   * - slow
     - 0.0004 to 0.08 dB
     - 14.36 to 14.47 MHz
   * - fast
     - 0.16 to 0.44 dB
     - 21.58 to 22.14 MHz

The peaking is largest at fast, 85 C, as before, where the X ports of U2 and U3 and U3's Z- mirror are slowest against f0.

