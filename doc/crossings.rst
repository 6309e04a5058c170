Crossings
=========

The locked corners pair slow devices with wcs passives, cold and at 3.0 V, and fast devices with bcs passives, hot and at 3.6 V. The specification's ranges (3.0 to 3.6 V, -40 to 85 C, each device and passive corner of the PDK) also allow the other pairings, and a block can stop working at one of these crossings while every locked corner passes. Each block's shortest testbench, with THD added, is run at every crossing on the schematic outside CI, together with a full-scale tone at 20 MHz at both locked corners and a headroom record at the twelve points of the THD row.

The runs use crossings/kaglif.toml. It holds the cells, the spice options and the testbenches of the sign-off configuration, with corners and rows of its own in place of the locked table, so CI never runs it. Its rows repeat the specification's limits for the block figures. The specification sets no limit on the 20 MHz tone or on device headroom, so those rows use 1 dB of compression and 0 V of saturation margin. `make crossings` reruns every case in turn, each with two ngspice processes at most, and regenerates the figures below: the block and full-scale runs in doc/crossings_table.rst and the headroom runs in doc/crossings_headroom.rst. `tclsh tools/crossings.tcl PATTERN ...` reruns only the runs whose names match one of the glob patterns (for example `headroom_*`) and rewrites a file only when every run in it was made. The script fails when a run prints fewer figures than it must (a crash, a missing tool or log) or when a deck, cell or script that the runs read changes while they are going. A missed row is recorded and does not stop it.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 18 14 22 22 24

   * - Corner
     - Devices
     - rppd and cap_cmim
     - Temperature
     - Supply
   * - tt
     - tt
     - typical
     - -40 C and 85 C
     - 3.0 V and 3.6 V
   * - slow_hot
     - ss
     - wcs
     - 85 C
     - 3.0 V
   * - fast_cold
     - ff
     - bcs
     - -40 C
     - 3.0 V
   * - slow_bcs
     - ss
     - bcs
     - -40 C and 85 C
     - 3.0 V and 3.6 V
   * - fast_wcs
     - ff
     - wcs
     - -40 C and 85 C
     - 3.0 V and 3.6 V
   * - slow
     - ss
     - wcs
     - -40 C (and 85 C)
     - 3.0 V (and 3.6 V)
   * - fast
     - ff
     - bcs
     - 85 C (and -40 C)
     - 3.6 V (and 3.0 V)

The slow_bcs and fast_wcs corners are run at each of their four points with --at, so the 3.3 V and 27 C written in the configuration are never simulated. The slow and fast corners are the locked ones and carry the full-scale tone as locked. The headroom record is run at tt, slow and fast at each of the four points of temperature and supply, which are the twelve points of the THD row, so tt is never simulated at 27 C and 3.3 V either.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 16 34 28

   * - Block
     - Testbench
     - Figures
     - Row
   * - dvcc
     - dvcc_block
     - X-loop unity gain and phase margin into 4.1 kOhm, input noise, supply current
     - margin at least 55 deg
   * - khn_rc, filter function
     - ac
     - f3db_mhz, gain_1mhz_db, peaking
     - 14 to 26 MHz, gain within 0.5 dB
   * - vag_buffer, X loops in the filter
     - stability
     - pm_x1_deg to pm_x3_deg, pm_vag_deg
     - every margin at least 55 deg
   * - bias
     - startup
     - settle_us
     - at most 10 us
   * - whole filter
     - thd
     - thd_dbc at 100 uA peak, 2 MHz
     - at most -46 dBc
   * - whole filter
     - full_scale
     - LP amplitude at 20 MHz against the small-signal response, C1 swing, 1 dB limit
     - within 1 dB at 100 uA and 25 uA
   * - dvcc in the filter
     - headroom
     - smallest vds - vdsat of every X and Z output device, cascode and input-pair device in use, U3's NMOS X and Z units at the negative peak of X3, U3's input pairs at the positive peak of C2
     - each at least 0 V

THD is no block's shortest testbench and is added to every run at the crossings.

Results at the crossings
------------------------

The figures below come from the runs of commit 1f3acdb, with vref rising with temperature and U1's input stage at twice the current of the others. The THD column also gives, in parentheses, the figure of the same run on commit 6ae6eac, before both changes. Each run name is the heading of its figures in doc/crossings_table.rst, where its exact command is given.

.. list-table::
   :header-rows: 1
   :widths: 20 9 9 11 9 9 9 11 13

   * - Run
     - f3db (MHz)
     - Gain at 1 MHz (dB)
     - Least X-loop margin (deg)
     - pm_vag (deg)
     - Conveyor alone (deg)
     - VAG (V)
     - settle_1u_us
     - thd_dbc
   * - slow_hot
     - 15.79
     - -0.011
     - 59.9 (x3)
     - 77.0
     - 84.8
     - 1.357
     - 1.23, 999 printed
     - -46.48 (-44.50)
   * - fast_cold
     - 24.43
     - -0.025
     - 53.7 (x1)
     - 75.2
     - 72.5
     - 1.216
     - 0.89
     - -51.52 (-51.5)
   * - slow_bcs_cold_low
     - 24.40
     - -0.026
     - 56.1 (x1)
     - 75.8
     - 73.8
     - 1.248
     - 1.18
     - -52.01 (-52.0)
   * - slow_bcs_cold_high
     - 24.36
     - -0.027
     - 55.1 (x1)
     - 75.5
     - 73.4
     - 1.386
     - 0.76
     - -52.07 (-52.2)
   * - slow_bcs_hot_low
     - 23.95
     - 0.001
     - 56.6 (x3)
     - 75.8
     - 73.8
     - 1.448
     - 1.11, 999 printed
     - -49.02 (-47.1)
   * - slow_bcs_hot_high
     - 24.08
     - 0.003
     - 56.5 (x1)
     - 75.4
     - 74.1
     - 1.586
     - 0.75, 999 printed
     - -49.17 (-49.0)
   * - fast_wcs_cold_low
     - 15.93
     - -0.030
     - 61.3 (x1)
     - 76.4
     - 83.4
     - 1.157
     - 1.00
     - -47.03 (-47.7)
   * - fast_wcs_cold_high
     - 15.87
     - -0.033
     - 60.0 (x1)
     - 75.9
     - 83.1
     - 1.295
     - 0.66, 999 printed
     - -46.26 (-47.2)
   * - fast_wcs_hot_low
     - 15.79
     - 0.004
     - 60.1 (x3)
     - 76.3
     - 83.9
     - 1.321
     - 0.95, 999 printed
     - -45.07, missed (-44.0)
   * - fast_wcs_hot_high
     - 15.81
     - 0.003
     - 60.9 (x3)
     - 75.9
     - 83.9
     - 1.459
     - 0.71
     - -45.20, missed (-45.4)

The corner stays between 15.79 MHz (runs slow_hot and fast_wcs_hot_low) and 24.43 MHz (run fast_cold), because the passives set it and the active shift tracks them. The gain at 1 MHz stays within 0.033 dB. The HP loop (pm_x1) is now the least X-loop margin in six runs and is missed in run fast_cold (53.7 deg), which the sign-off runs at fast, -40 C show with either vref (see Start-up, stability and noise), so it follows from the input stage of U1 and not from VAG. pm_vag keeps at least 75.2 deg and the conveyor alone at least 72.5 deg.

VAG depends on the passives as well as on temperature. The core current times rppd goes as 1/(mobility x rppd), so bcs rppd and slow devices raise the 10 uA term and wcs rppd and fast devices lower it. VAG thus spans 1.157 V (run fast_wcs_cold_low) to 1.586 V (run slow_bcs_hot_high), against 1.198 to 1.436 V with vref at 0.4 vdd.

The startup testbench prints 999 us for settle_us in five runs, because VAG at its operating point is more than 5 % away from 0.4 vdd, the testbench's design window, and not because a ramp fails. The settle_1u_us column is the settling time after the 1 us ramp that the testbench measures before that check, and the 100 us ramp settles with it at every point (settle_100u_us is 0).

The THD row is missed at fast_wcs_hot_low (-45.07 dBc) and fast_wcs_hot_high (-45.20 dBc), where fast devices on wcs passives give the smallest VAG rise, and met at the other eight. Both are led by the third harmonic (-48.5 and -48.3 dBc), as at the locked hot points. Run slow_hot gains 2.0 dB and run slow_bcs_hot_low 1.9 dB. The two fast_wcs cold runs lose 0.7 and 0.9 dB with VAG 0.04 V and 0.14 V lower than before, and stay met.

Full scale at 20 MHz
--------------------

The full_scale testbench drives the DAC source (200 kOhm and 0.3 pF, as in the THD testbench) with a tone at 20 MHz and compares the 20 MHz component of the LP current with the small-signal response that an ac analysis of the same deck gives. The component is taken over the last 1 us of a 1.5 us record, which is 20 whole periods after 500 ns of settling. The two halves of that window are also compared, because a record that is not a steady tone shows as a difference between them. A 100 uA and a 25 uA tone come first. Four more runs then bracket the largest amplitude that stays within 1 dB of the small-signal gain, between the largest amplitude inside 1 dB and the smallest outside it, up to 200 uA. The figures come from runs full_scale_slow and full_scale_fast.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - full_scale_slow
     - full_scale_fast
   * - LP at 100 uA (fs20_lp_ua)
     - 38.94 uA
     - 88.86 uA
   * - Small-signal LP at 100 uA (fs20_small_ua)
     - 51.04 uA
     - 88.87 uA
   * - Error at 100 uA (fs20_error_db)
     - -2.35 dB, missed
     - -0.001 dB, met
   * - Halves of the window apart at 100 uA (fs20_spread_ua)
     - 12.40 uA
     - 0.000004 uA
   * - LP at 25 uA, small-signal LP at 25 uA
     - 12.75 uA, 12.76 uA
     - 22.14 uA, 22.22 uA
   * - Error at 25 uA (fs20_error25_db)
     - -0.007 dB, met
     - -0.029 dB, met
   * - C1 about VAG at 100 uA (fs20_c1_high_v, fs20_c1_low_v)
     - +1.357 V, -0.943 V
     - +0.528 V, -0.519 V
   * - Largest amplitude within 1 dB (fs20_limit_ua)
     - 76.56 uA
     - 200 uA, bracket open

The figures are those of commit 1f3acdb. At fast the 100 uA tone now follows the small-signal response, and no amplitude up to 200 uA leaves 1 dB (fs20_limit_open is 1). At slow the LP output is compressed 2.35 dB at 100 uA, and the two halves of the window are 12.4 uA apart, so the record is no steady tone there. The 25 uA tone follows the small-signal response within 0.03 dB at both corners, and the largest amplitude within 1 dB at slow is 76.6 uA peak. On commit 6ae6eac the same runs gave -3.11 dB at slow and +6.99 dB at fast, with limits of 48.4 uA and 81.25 uA. C1 swings 0.52 V each way about VAG at fast, and at slow it still rises 1.36 V above VAG while it falls 0.94 V below, so the low half is still clipped there. The runs do not separate the effect of U1's input current from that of the rising VAG.

Headroom
--------

Analog ground against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vag_buffer copies vref of the bias block to VAG. vref is 0.23 vdd from an rppd divider (five 52 kOhm units above vref, 78 kOhm below) plus 10 uA copied from the beta-multiplier core into the 60 kOhm that the divider presents at vref. The constant-gm core current rises with temperature, from 17.1 uA at -40 C to 23.2 uA at 85 C at tt (bias_core_ua of the startup testbench), while rppd moves by about 2 % over the range. VAG therefore rises by 0.17 to 0.19 V from -40 to 85 C at every corner and supply, and still follows vdd. The 0.23 vdd share and the 10 uA term are sized so that VAG stays near its former 1.2 V at -40 C and 3.0 V, where the NMOS half is already short, and gains the most at 85 C, where it runs short at the negative peak of X3. Before, vref was 0.4 vdd from five equal units at every temperature (1.198 V at 3.0 V and 1.436 V at 3.6 V).

The headroom runs print VAG (vag_v, the mean over the record) at each point:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - -40 C, 3.0 V
     - 85 C, 3.0 V
     - -40 C, 3.6 V
     - 85 C, 3.6 V
   * - tt
     - 1.199 V
     - 1.379 V
     - 1.337 V
     - 1.516 V
   * - slow
     - 1.184 V
     - 1.357 V
     - 1.322 V
     - 1.494 V
   * - fast
     - 1.216 V
     - 1.404 V
     - 1.354 V
     - 1.542 V

Note that the startup testbench still checks VAG at its operating point against 0.4 vdd within 5 %, a window that the rising VAG leaves at 85 C and at 3.6 V. Where it does, the testbench prints 999 us for settle_us although both supply ramps settle (see Start-up, stability and noise).

Testbench
~~~~~~~~~

The headroom testbench repeats the THD case (100 uA peak at 2 MHz) and prints, for every X and Z output device and cascode of U1 to U3 and for the input devices and tails of both input pairs, the smallest vds - vdsat over a 4 us record. It also reads U3's NMOS X and Z units with their cascodes at the sample where X3 is lowest against VAG, and U3's input devices with their tails at the sample where C2 is highest, and prints the smallest of each group (margin_nmos_x3_low_v and margin_pairs_c2_high_v) with the two levels (x3_low_v and c2_high_v, both about VAG). The kit's MOS is a subcircuit around one compiled psp103 device, which is reached as @n.xdut.xcore.xu3.xmxn1.nsg13_hv_nmos[vds] and [vdss]. psp103 reports both in the device's own sense, positive for a saturated PMOS as for an NMOS, so the same difference serves both types. The runs use --schematic, because extracted devices are renumbered. The device lists stand at the top of the testbench and must follow any renaming in dvcc, where the X stage has two output units (xmxn1 and xmxn2, xmxp1 and xmxp2, each with its cascode). Z outputs that kaglif_core returns to a rail (zn of U1 and U2, zp2 of U3) are left out, which leaves 90 devices. A group or device list that is found empty prints -99 V, so its row fails.

The table in doc/crossings_headroom.rst is generated by tools/crossings.tcl from runs headroom_tt_cold_low to headroom_fast. For each run it gives VAG, X3 low and C2 high, each half at its peak, and the device with the smallest margin of each half over the whole record, which can be another conveyor's. The NMOS half there is every xmxn, xmxnc, xmz n and xmz nc device, and the input pairs are xmt1, xmt2, xmy1, xmxs, xmref and xmy2.

Results
~~~~~~~

U3's NMOS X and Z units keep their margin at X3's negative peak at every 3.6 V point and at fast, 85 C, 3.0 V, where they had -0.164 V before. Both halves still run short at 85 C and 3.0 V at tt and slow, because VAG cannot serve both there, and the input-pair tail xmt1 of U3 now runs short at the positive peak of C2 at all three hot 3.0 V points. The two margins at slow, 85 C, 3.0 V add up to about the same shortfall as with vref at 0.4 vdd (-0.14 V against -0.13 V), and the rising VAG moves it from the NMOS half to the pair tail:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - U3 NMOS at X3 low, before
     - U3 NMOS at X3 low, after
     - U3 pairs at C2 high, before
     - U3 pairs at C2 high, after
   * - tt, 85 C, 3.0 V
     - -0.165 V
     - -0.008 V
     - +0.118 V
     - -0.049 V
   * - slow, 85 C, 3.0 V
     - -0.170 V
     - -0.037 V
     - +0.042 V
     - -0.099 V
   * - fast, 85 C, 3.0 V
     - -0.164 V
     - +0.018 V
     - +0.188 V
     - -0.007 V
   * - slow, -40 C, 3.0 V
     - -0.022 V
     - -0.022 V
     - +0.114 V
     - +0.128 V

The before figures come from the same testbench (commit 1f3acdb) run on the circuit of commit 985301f at the twelve points with `signoff sim crossings/kaglif.toml headroom --corner tt,slow,fast --at temp=-40,85 --at vdd=3.0,3.6 --schematic -j 2`. The pair tail keeps at least 0.128 V at every cold point and at least 0.355 V at every 3.6 V point. THD improves at these points all the same, so a pair tail at -0.1 V costs less than the NMOS units at X3. Its current is common to both sides of the pair.

Over the whole record, U2's Z+ cascode into C2 (xu2 xmz1nc, at the negative peak of C2) is the NMOS X or Z device with the least margin at every hot point, -0.089 V at slow, 85 C, 3.0 V. At -40 C the NMOS half is short only at slow (xu3 xmxn1, -0.022 V at 3.0 V and -0.015 V at 3.6 V), as before.

The headroom row over every device is missed at every hot point and at the slow and fast cold points, led by the diode-side cascodes of U3's Z- mirrors (xmqpdc, down to -0.366 V at fast, 85 C, 3.0 V, and xmqndc, down to -0.265 V there). They sit on the output cascode biases vcp and vcn of dvcc, which are set for the X and Z units' peak, so VAG does not move them. They were at -0.242 V (xmqpdc) at slow, 85 C, 3.0 V before as well, and the third harmonic that leads THD at 85 C did not follow VAG either. At slow, -40 C, 3.0 V the least margin is xu3 xmxn1 (-0.022 V).


THD before and after
~~~~~~~~~~~~~~~~~~~~

The THD row was run on the schematic at all twelve points with `signoff sim signoff/kaglif.toml thd --corner tt,slow,fast --schematic -j 2`, once on commit 985301f (vref = 0.4 vdd) and once on commit 7f3e40f (vref rising with temperature, the same circuit as this record).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - thd_dbc before
     - thd_dbc after
     - thd_h2_dbc after
     - thd_h3_dbc after
   * - tt, -40 C, 3.0 V
     - -49.83
     - -49.83
     - -54.12
     - -54.72
   * - tt, -40 C, 3.6 V
     - -49.63
     - -49.53
     - -53.00
     - -54.22
   * - tt, 85 C, 3.0 V
     - -45.57, missed
     - -46.97
     - -54.08
     - -49.45
   * - tt, 85 C, 3.6 V
     - -47.09
     - -47.15
     - -53.78
     - -49.55
   * - slow, -40 C, 3.0 V
     - -47.97
     - -47.89
     - -52.02
     - -53.94
   * - slow, -40 C, 3.6 V
     - -47.44
     - -47.27
     - -50.44
     - -52.56
   * - slow, 85 C, 3.0 V
     - -44.12, missed
     - -46.48
     - -53.16
     - -49.71
   * - slow, 85 C, 3.6 V
     - -46.51
     - -46.60
     - -52.56
     - -49.61
   * - fast, -40 C, 3.0 V
     - -51.49
     - -51.52
     - -55.55
     - -55.63
   * - fast, -40 C, 3.6 V
     - -51.55
     - -51.47
     - -54.84
     - -55.73
   * - fast, 85 C, 3.0 V
     - -46.49
     - -47.81
     - -53.47
     - -50.11
   * - fast, 85 C, 3.6 V
     - -48.01
     - -48.10
     - -53.73
     - -50.31

The row (at most -46 dBc) is now met at all twelve points on the schematic, with 0.48 dB to spare at slow, 85 C, 3.0 V, and the -50 dBc design target is reached only at fast and cold. The rising VAG lowers the second harmonic at 85 C and 3.0 V by 4.9 dB at slow (to -53.2 dBc), and leaves every cold point and every 3.6 V point within 0.2 dB. The third harmonic near -49.5 dBc at 85 C is the same at 3.0 V and 3.6 V, where VAG differs by 0.14 V and U3's NMOS half keeps 0.05 V at 3.6 V, so it is not set by the NMOS half at X3. The extracted cells gave about 1 dB less than the schematic at slow, 85 C, 3.0 V before this change (-43.1 dBc in the pending list), which this margin does not cover.

Start-up, stability and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup and stability testbenches were run on the schematic at the same twelve points with `signoff sim signoff/kaglif.toml startup stability --corner tt,slow,fast --schematic -j 2`, and noise at the four fast points with `signoff sim signoff/kaglif.toml noise --corner fast --schematic -j 2`, each on commits 985301f and 7f3e40f.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, range over the points
     - Before (985301f)
     - After (7f3e40f)
   * - pm_vag_deg
     - 74.84 to 77.12
     - 74.83 to 77.11
   * - pm_x1_deg
     - 52.89 to 65.69, missed at 4 fast points
     - 52.81 to 66.15, missed at 3 fast points
   * - pm_x3_deg
     - 56.72 to 62.44
     - 56.95 to 62.43
   * - settle_1u_us (1 us supply ramp)
     - 0.45 to 1.05
     - 0.55 to 1.27
   * - settle_100u_us (100 us supply ramp)
     - 0 at every point
     - 0 at every point
   * - settle_us (startup row)
     - 0.45 to 1.05
     - 999 at 8 points (VAG window), 0.88 to 1.24 at the other 4
   * - inoise_na at fast
     - 46.47 to 59.07
     - 46.48 to 59.10

The analog-ground loop keeps its margin within 0.03 deg. The HP loop misses at fast with either vref, so that miss is the conveyor's and not this change's. Start-up takes up to 0.22 us longer, because part of vref now waits for the core current. The bias block's share of the noise ranking rises from 3.4 to 4.1 nA at fast, 85 C, 3.6 V, and the circuit total by 0.03 nA.

Not run
-------

The crossings cover the block benches, THD, the 20 MHz tone and the headroom record only. These were not run:

* the block testbenches at the locked corners themselves, which belong to sign-off (signoff/kaglif.toml), apart from the THD, startup, stability and noise runs named above
* noise at any crossing and at the tt and slow points, and tones, power, offset, bias_step and overload anywhere with the rising VAG
* the extracted layout and mismatch samples, because every run is on the schematic at nominal matching
* the 20 MHz tone at the crossings, and the headroom record at the crossings of devices and passives (slow_bcs, fast_wcs), including the two points where THD is missed
* C1 and the U1 input against frequency, which the full_scale testbench records at 20 MHz only

Figures
-------

.. include:: crossings_table.rst

Headroom figures
----------------

.. include:: crossings_headroom.rst
