KAGLIF datasheet
================

KAGLIF is a current-mode second-order lowpass filter with a 20 MHz corner for the IHP SG13G2 process. It smooths the output current of the pilot-tone DAC in the transmit section of an optical-link chip, and runs from 3.0 to 3.6 V between -40 and 85 C on the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). The filter is a current-mode KHN biquad of three differential voltage current conveyors (DVCCs) whose only passives are grounded rppd resistors and cap_cmim capacitors, so its corner is set by passives and follows their spread, not that of a transconductance. HP, BP and LP are high-impedance Z currents, and LP is the output in use.

Design
------

Each conveyor copies the voltage difference of its Y inputs to X, V(X) - V(REF) = V(Y1) - V(Y2), and copies half of the X current to each Z+ output and, inverted, to Z-. U1 sums the input with the fed-back LP and forms HP on C1, U2 integrates into C2 (BP), and U3 converts C2 into LP and returns it into the input node A. With R2 to R4 standing for their resistance divided by the copy gain of 0.5,

    I(LP)/iin = w0^2 / (s^2 + s/(C1 R2) + w0^2)

    w0 = sqrt(R1/(R2 R3 R4 C1 C2))      Q = sqrt(R1 R2 C1/(R3 R4 C2))

The LP gain at DC is the ratio of U3's two Z gains, whatever the resistors. The conveyors' own lag raises Q and the corner, so the passive Q is set to 0.38 and the passive f0 to 26 MHz, which bring the filter close to Butterworth at its corners. The shift is held over corners because each conveyor's X loop is compensated with cap_cmim against a transconductance that the constant-gm bias ties to rppd. U1, whose input pairs carry the whole C1 swing, runs its input stage at 1.5 times the current of U2 and U3 for input range. Its Z+ copy also returns through C1 to its own Y2 pair, which lifts its X loop's crossing, so U1 is a cell of its own (dvcc_summer) with a shorter zero resistor in its compensation.

::

    iin --> A --+-- R1 -- VAG
                +--> U1.Y1   U1.Y2 <-- C1      U1.X --> R2 -- VAG   U1.Z+ --> C1, ihp
                             U2.Y1 <-- C1      U2.X --> R3 -- VAG   U2.Z+ --> C2, ibp
                             U3.Y1 <-- C2      U3.X --> R4 -- VAG   U3.Z+ --> ilp
                A <---------------------------------------------   U3.Z-
    C1, C2, CVAG -- VAG      U2.Y2 = U3.Y2 = every REF = VAG
    bias: beta multiplier + start-up --> ib1..ib4, it1..it3, vref      vag_buffer: vref --> VAG

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - dvcc (U2, U3)
     - two degenerated PMOS input pairs whose current follows the input-stage bias port it, folded cascode, class-AB X stage of two 2 kOhm degenerated units, Z+ copies of one unit each, Z- through degenerated mirrors
   * - dvcc_summer (U1)
     - dvcc with a 14 um zero resistor in place of 21 um
   * - khn_rc
     - R1 4.1 kOhm, R2 to R4 2.05 kOhm, C1 0.56 pF and C2 3.91 pF in one common-centroid array, CVAG 30 pF
   * - vag_buffer
     - class-AB transconductor holding VAG at vref on CVAG, rated 600 uA peak
   * - bias
     - constant-gm beta multiplier on rppd with start-up, four 20 uA outputs, input-stage currents of 30, 20 and 20 uA, and vref, 0.23 vdd plus a share of the core current, which rises about 0.1 V from 27 to 85 C

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, 0 V
   * - iin
     - current in
     - zero-mean signal current from the DAC, up to 100 uA peak up to 5 MHz (see Limits)
   * - ilp
     - current out
     - LP output into the next stage's input
   * - ibp, ihp
     - current out
     - BP and HP outputs, loaded like ilp
   * - vag
     - out
     - analog ground, for monitoring only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 3.0 to 3.6 V
   * - temperature
     - -40 to 85 C
   * - signal
     - up to 100 uA peak at iin up to 5 MHz (see Limits), from a DAC of 200 kOhm and 0.3 pF
   * - load at ilp, ibp, ihp
     - 1 kOhm and 0.5 pF to 1.2 V (the next stage's input)

Results
-------

The corners are the PDK's typical one (tt, 27 C, 3.3 V), slow devices with wcs rppd and cap_cmim and fast devices with bcs ones. Rows with temperature and supply are run at -40 and 85 C with 3.0 and 3.6 V at each corner, and "worst" is the worst of those points. Every figure comes from the sign-off run of .ci/run (the CI run of commit 23d9f10, `signoff run signoff/kaglif.toml`, whose table is build/signoff/kaglif/spec/table.md) unless another run is named. In it dvcc, dvcc_summer and khn_rc are the netlists that Magic extracts from the drawn core (device junctions and wiring capacitance), and vag_buffer and bias are schematics with junction areas, so the source is "extracted" for the filter and "model" where the conveyor model stands in. The specification names the schematic for the bias step, whose "schematic" row has every cell as its schematic with junction areas, and dvcc and khn_rc with the wire loads of their extraction (README, Layout). Noise is from .noise.

.. list-table::
   :header-rows: 1
   :widths: 22 18 26 14 20

   * - Figure
     - tt
     - worst, where
     - limit
     - source
   * - LP corner (-3 dB)
     - 17.6 to 17.7 MHz
     - 14.4 MHz (slow, 85 C, 3.6 V), 22.2 MHz (fast, -40 C, 3.0 V)
     - 14 to 26 MHz
     - extracted
   * - LP peak above the 1 MHz gain
     - 0.04 to 0.22 dB
     - 0.44 dB (fast, 85 C, 3.0 V)
     - at most 0.5 dB (own row)
     - extracted
   * - LP gain at 1 MHz
     - -0.03 to -0.02 dB
     - -0.04 dB (slow, -40 C, 3.6 V)
     - -0.5 to 0.5 dB
     - extracted
   * - 2 MHz tone, two-tone transient
     - -0.03 to -0.01 dB
     - -0.05 dB (slow, -40 C, 3.6 V)
     - at least -3 dB
     - extracted
   * - 100 MHz tone rejected
     - 35.8 to 37.4 dB
     - 30.4 dB (fast, -40 C, 3.6 V)
     - at least 20 dB
     - extracted
   * - corner shift for a bias step of 20 % (3.3 V, 27 C)
     - 2.62 %
     - 2.62 %
     - at most 3 %
     - schematic
   * - corner shift for a bias step of 20 % (3.3 V, 27 C)
     - 2.51 %
     - 2.51 %
     - at most 3 %
     - extracted
   * - output noise, 1 kHz to 20 MHz
     - 40.6 to 51.7 nA rms
     - 56.1 nA rms (fast, 85 C, 3.6 V)
     - at most 60 nA rms
     - extracted, .noise
   * - THD, 100 uA peak at 2 MHz
     - -48.5 to -46.5 dBc
     - -45.3 dBc (slow, -40 C, 3.6 V), missed
     - at most -46 dBc
     - extracted
   * - X-loop phase margin of U1, U2, U3 in the filter, return ratio by double injection
     - 64.5 to 70.1, 66.5 to 67.5, 60.9 to 64.1 deg
     - 59.1 deg (U1, fast, -40 C, 3.6 V)
     - at least 55 deg
     - extracted
   * - analog-ground buffer phase margin
     - 76.2 to 76.5 deg
     - 75.5 deg (fast, 85 C, 3.6 V)
     - at least 55 deg
     - extracted
   * - start-up, 1 us and 100 us supply ramps
     - 0.68 to 1.03 us
     - 1.23 us (slow, -40 C, 3.0 V)
     - at most 10 us
     - extracted
   * - supply power, idle
     - 7.49 mW
     - 11.1 mW (fast, 85 C, 3.6 V, `signoff sim signoff/kaglif.toml power --corner fast` on commit f00e224)
     - at most 9 mW at tt
     - extracted
   * - LP offset sigma, 20 mismatch samples (3.3 V, 27 C)
     - 1.92 uA
     - 1.92 uA
     - at most 2 uA (stretch)
     - extracted
   * - recovery from a 1 mA, 100 ns input pulse
     - below 0.001 mV of C2 swing
     - below 0.001 mV
     - at most 1 mV (own row)
     - extracted
   * - model corner against the transistors
     - 2.44 %
     - 2.44 % (tt)
     - at most 3 %
     - model against extracted
   * - X-port pole of the fitted conveyor, R/(2 pi L_X) with 2.05 kOhm
     - 98.0 MHz
     - 80.9 MHz (slow)
     - at least 80 MHz (own row)
     - model fit of the extracted dvcc

The missed row stands in signoff/pending with its best figure and the attempts made, which doc/failures.rst records. At the worst point of the noise row the noise components split as U1 27.8 nA, U2 28.6 nA, U3 35.6 nA, khn_rc 16.4 nA, bias 4.6 nA and vag_buffer 1.9 nA.

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Source
   * - dvcc, dvcc_summer
     - 38,560 um^2 (226.9 um by 169.9 um)
     - drawn
   * - khn_rc (with CVAG)
     - 46,190 um^2 (105.8 um by 436.7 um)
     - drawn
   * - kaglif_core (three conveyors and khn_rc, routed)
     - 192,160 um^2 (370.8 um by 518.3 um)
     - drawn
   * - bias
     - about 43,000 um^2
     - estimated
   * - vag_buffer
     - about 10,000 um^2
     - estimated
   * - whole IP
     - about 0.25 mm^2
     - estimated

The bias and vag_buffer have no layout. Their areas are estimates, each the sum of its devices' gate, resistor and capacitor areas in the schematic times 11.7, the ratio of the first drawn conveyor's area to that sum for its own devices. The bias estimate predates its three input-stage outputs and the vref current copy.

Normal operation
----------------

The LP, BP and HP responses of the extracted filter at the three corners, at their own temperature and supply (`make plots`, runs build/plots/ac_tt, ac_slow and ac_fast). The LP corners are 17.7, 14.5 and 21.7 MHz, with 0.10, 0.01 and 0.38 dB of peaking. Above 300 MHz the LP floor near -57 dB is the coupling through U3's Z- cascodes that doc/design_review.rst describes (R9).

.. image:: response.png

The LP output noise current density from .noise (`make plots`, runs build/plots/noise_tt and noise_fast). Flicker noise of the conveyors dominates below 100 kHz, and the white floor is near 10 pA/rtHz. In total 46.7 nA rms at tt and 56.1 nA rms at fast, 85 C, 3.6 V.

.. image:: noise_density.png

THD of the LP output against input amplitude at 2 MHz and tt on the first drawn core, from the conveyor model and from the extracted transistors (`make model-records`, doc/model.rst). These records were not rerun for the second revision. The two agree within 1.5 dB up to the 100 uA full scale. Above it the transistors' THD rises quickly, where U1's input pairs reach the end of their range, and the model does not follow.

.. image:: thd_amplitude.png

Limits
------

Largest input against frequency
   The largest input tone whose LP component stays within 1 dB of the small-signal response is above 200 uA peak up to 5 MHz at every corner. It falls to 81 uA at 10 MHz, 62 uA at 15 MHz and 58 uA at 20 MHz, each at slow, on the extracted cells (`make full-scale`, doc/full_scale.rst, on commit f00e224). At 20 MHz and tt no steady tone forms at 81 and 86 uA. Full scale is therefore held up to 5 MHz and not at 10 MHz. The cause is U1's input range, whose pairs carry the whole C1 swing and reach only 0.39 to 0.46 V on one side at -40 C (signoff/pending, u1_input_range).

Output compliance
   On the first drawn core (records of doc/model.rst, not rerun for the second revision) the LP gain at 1 MHz stayed within 0.15 dB of its value at 1.2 V while the ilp pin lay between 0.4 and 2.8 V at tt on the extracted transistors, and fell by 0.8 dB at 0.2 V. Within 0.1 dB the model gave 0.4 to 2.8 V at tt, 0.4 to 2.6 V at slow (3.0 V) and 0.4 to 3.0 V at fast (3.6 V) (`make model-records`, doc/model.rst).

Start-up
   From a discharged circuit the bias and the analog ground come within 5 % of their final values at most 1.23 us after the end of a 1 us supply ramp (slow, -40 C, 3.0 V), and by the end of a 100 us ramp, at every corner and combination. The DAC's and the loads' 1.2 V references of the testbench stand from the start, so on the 100 us ramp VAG rises towards 1.2 V before the supply does. A planted fault that holds the start-up pull-up off must fail this row.

Offset
   The LP output offset over 20 fixed-seed mismatch samples at tt, 3.3 V, 27 C has a mean of -3.39 uA and a sigma of 1.92 uA, within the stretch goal of 2 uA. The offset testbench splits it into parts with sigmas of 1.13 uA (U1), 0.96 uA (U2) and 1.03 uA (U3) (README, Results).

Overload
   After a 1 mA, 100 ns pulse into iin the drawn filter settles at every point (C2 swings by less than 0.001 mV from 3 to 4 us). Without the clamps on the conveyors' gn and gp it stays in a limit cycle at tt, -40 C, 3.6 V, which the planted clamp fault shows.

Not run
   Noise in a transient, THD at the crossings of the locked corners on the extracted cells (the crossings run uses the schematic, doc/crossings.rst), mismatch at other than the typical corner, the full-scale limit at the 12 temperature and supply points of each corner, the model's THD and level records on the second revision (doc/model.rst), and any layout of the bias and vag_buffer.

Model
-----

A Verilog-A model of the conveyor matrix (model/dvcc.va) replaces each dvcc in system simulations. The model testbench of the sign-off fits it at every corner from the extracted conveyor and compares the filter's LP corner with the transistors'. doc/model.rst gives its equations, parameters and records.

Layout
------

kaglif_core is drawn by layout/kaglif_core.tcl from the PDK's Magic device generators, with DRC and LVS clean in `signoff run signoff/kaglif_core.toml`. The three conveyors stand on the left, each in five rows from the output stage up to the input pairs, the shielded bus in the middle, and khn_rc on the right with the C1 and C2 array, the resistors and CVAG. The wiring capacitance of the conveyor's high-impedance nets is tabled in the README.

.. image:: layout.png
