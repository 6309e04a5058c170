Crossings
=========

The locked corners pair slow devices with wcs passives, cold and at 3.0 V, and fast devices with bcs passives, hot and at 3.6 V. The specification's ranges (3.0 to 3.6 V, -40 to 85 C, each device and passive corner of the PDK) also allow the other pairings, and a block can stop working at one of these crossings while every locked corner passes. Each block's shortest testbench, with THD added, is run at every crossing on the schematic outside CI, together with a full-scale tone at 20 MHz at both locked corners and a headroom record at the slow one.

The runs use crossings/kaglif.toml. It holds the cells, the spice options and the testbenches of the sign-off configuration, with corners and rows of its own in place of the locked table, so CI never runs it. Its rows repeat the specification's limits for the block figures. The specification sets no limit on the 20 MHz tone or on device headroom, so those rows use 1 dB of compression and 0 V of saturation margin. `make crossings` reruns every case in turn, each with two ngspice processes at most, and regenerates the figures below. It fails when a run prints fewer figures than it must (a crash, a missing tool or log) or when a deck, cell or script that the runs read changes while they are going. A missed row is recorded and does not stop it.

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
     - -40 C
     - 3.0 V
   * - fast
     - ff
     - bcs
     - 85 C
     - 3.6 V

The slow_bcs and fast_wcs corners are run at each of their four points with --at, so the 3.3 V and 27 C written in the configuration are never simulated. The slow and fast corners are the locked ones and carry the full-scale tone, and slow alone the headroom record.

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
     - smallest vds - vdsat of every X and Z output device and cascode in use
     - at least 0 V

THD is no block's shortest testbench and is added to every run at the crossings.

Results at the crossings
------------------------

Every row of the shortest testbenches is met at all ten points. The THD row is missed at three of them, all at 85 C, and met at the other seven. Each run name below is the heading of its figures, where its exact command is given.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 12 10 10 10 14

   * - Run
     - f3db (MHz)
     - Gain at 1 MHz (dB)
     - Least X-loop margin (deg)
     - pm_vag (deg)
     - Conveyor alone (deg)
     - settle_us
     - thd_dbc
   * - slow_hot
     - 15.80
     - -0.010
     - 59.7 (x3)
     - 77.1
     - 84.7
     - 0.56
     - -44.5, missed
   * - fast_cold
     - 24.36
     - -0.024
     - 58.5 (x3)
     - 75.2
     - 72.1
     - 0.43
     - -51.5
   * - slow_bcs_cold_low
     - 24.35
     - -0.025
     - 58.0 (x3)
     - 75.8
     - 73.5
     - 0.55
     - -52.0
   * - slow_bcs_cold_high
     - 24.27
     - -0.027
     - 59.1 (x3)
     - 75.5
     - 73.0
     - 0.30
     - -52.2
   * - slow_bcs_hot_low
     - 24.00
     - 0.007
     - 56.0 (x3)
     - 75.7
     - 73.5
     - 0.54
     - -47.1
   * - slow_bcs_hot_high
     - 24.01
     - 0.006
     - 56.9 (x3)
     - 75.5
     - 73.8
     - 0.32
     - -49.0
   * - fast_wcs_cold_low
     - 15.89
     - -0.030
     - 62.0 (x3)
     - 76.4
     - 83.2
     - 0.40
     - -47.7
   * - fast_wcs_cold_high
     - 15.82
     - -0.032
     - 63.0 (x3)
     - 75.9
     - 82.9
     - 0.22
     - -47.2
   * - fast_wcs_hot_low
     - 15.77
     - 0.006
     - 60.1 (x3)
     - 76.4
     - 83.6
     - 0.39
     - -44.0, missed
   * - fast_wcs_hot_high
     - 15.76
     - 0.005
     - 61.0 (x3)
     - 75.9
     - 83.7
     - 0.24
     - -45.4, missed

The corner stays between 15.76 MHz (run fast_wcs_hot_high) and 24.36 MHz (run fast_cold), because the passives set it and the active shift tracks them. Fast devices on wcs passives land within 0.1 MHz of run slow_hot, and slow devices on bcs passives within 0.4 MHz of run fast_cold. The smallest X-loop margin is pm_x3 in every run, lowest in run slow_bcs_hot_low (56.0 deg at 131.1 MHz). The conveyor alone keeps at least 72.1 deg (run fast_cold). Its supply current runs from 428.9 uA (run fast_wcs_cold_low) to 838.7 uA (run slow_bcs_hot_high), because the beta-multiplier bias holds gm near 1/R and so draws most for slow devices on low rppd and least for fast devices on high rppd. The bias settles within 0.56 us at every point.

.. list-table::
   :header-rows: 1
   :widths: 26 14 16 16 28

   * - Run
     - thd_dbc
     - thd_h2_dbc
     - thd_h3_dbc
     - Row
   * - slow_hot
     - -44.50
     - -48.84
     - -49.04
     - missed (thd, at most -46 dBc)
   * - fast_wcs_hot_low
     - -43.97
     - -48.63
     - -48.19
     - missed (thd, at most -46 dBc)
   * - fast_wcs_hot_high
     - -45.37
     - -51.38
     - -48.51
     - missed (thd, at most -46 dBc)

The three missed points share 85 C and wcs passives. Run slow_hot is worst in the second harmonic and the two fast_wcs runs in the third. The thd testbench prints only the harmonics of the LP current, so it does not show which device produces them, and the headroom record was made at -40 C only. The other hot runs, with bcs passives and the larger current of slow devices on low rppd, reach -47.1 dBc (run slow_bcs_hot_low) and -49.0 dBc (run slow_bcs_hot_high). Every cold run gives -47.2 dBc or better.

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
     - 35.54 uA
     - 198.55 uA
   * - Small-signal LP at 100 uA (fs20_small_ua)
     - 50.86 uA
     - 88.79 uA
   * - Error at 100 uA (fs20_error_db)
     - -3.11 dB, missed
     - +6.99 dB, missed
   * - Halves of the window apart at 100 uA (fs20_spread_ua)
     - 0.013 uA
     - 0.633 uA
   * - LP at 25 uA, small-signal LP at 25 uA
     - 12.82 uA, 12.71 uA
     - 22.19 uA, 22.20 uA
   * - Error at 25 uA (fs20_error25_db)
     - +0.071 dB, met
     - -0.003 dB, met
   * - C1 about VAG at 100 uA (fs20_c1_high_v, fs20_c1_low_v)
     - +1.538 V, -1.063 V
     - +1.559 V, -1.214 V
   * - Largest amplitude within 1 dB (fs20_limit_ua)
     - 48.44 uA
     - 81.25 uA

The full_scale_20mhz row is missed at both locked corners, while the 25 uA tone follows the small-signal response within 0.08 dB at both. The small-signal response is therefore right, and the filter runs out of range between 25 uA and 100 uA at 20 MHz. At slow the LP output is compressed 3.1 dB, and at fast it is 7.0 dB too large, with the two halves of the window 0.63 uA apart. Both brackets closed (fs20_limit_open is 0 in both runs), and the largest amplitude found within 1 dB is 48.4 uA peak at slow and 81.25 uA peak at fast.

The C1 figures point to the cause. C1 is the node where U1's Z+ output charges the first integrating capacitor, and U1's (REF, Y2) pair takes C1 about VAG as its whole differential input. At 100 uA it rises 1.54 V (slow) and 1.56 V (fast) above VAG but falls only 1.06 V and 1.21 V below it. VAG sits at 0.4 vdd, 1.199 V in run slow_bcs_cold_low (ss, -40 C, 3.0 V) and 1.436 V in run fast_wcs_hot_high (ff, 85 C, 3.6 V). C1 therefore reaches about 0.14 V above vss at slow and about 0.22 V at fast, which is less than the NMOS cascode, output device and 2 kOhm degeneration of U1's Z+ copy need, so the low half of the C1 swing is clipped against vss. A differential input of 1.5 V also steers U1's (REF, Y2) pair fully, far beyond the linear range that its 320 Ohm legs give. The testbench does not separate these two effects. Note that the largest U1 input is known only at 20 MHz, because the testbench records no other frequency.

Headroom
--------

The headroom testbench repeats the THD case (100 uA peak at 2 MHz) at slow, -40 C and 3.0 V, and prints for every X and Z output device and cascode of U1 to U3 the smallest vds - vdsat over a 4 us record. The kit's MOS is a subcircuit around one compiled psp103 device, which is reached as @n.xdut.xcore.xu3.xmxn1.nsg13_hv_nmos[vds] and [vdss]. psp103 reports both in the device's own sense, positive for a saturated PMOS as for an NMOS, so the same difference serves both types. The run uses --schematic, because extracted devices are renumbered. The device list stands at the top of the testbench and must follow any renaming in dvcc, where the X stage has two output units (xmxn1 and xmxn2, xmxp1 and xmxp2, each with its cascode). Z outputs that kaglif_core returns to a rail (zn of U1 and U2, zp2 of U3) are left out, which leaves 72 devices. The figures come from run headroom_slow, and its table stands at the end of the figures.

The headroom row is missed, at -0.0156 V. Three of the 72 devices leave saturation during the record, all of them NMOS output devices of U3, which drives the LP output and closes the loop at node A.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - Margin (V)
     - Role
   * - xu3 xmxn1, xmxn2
     - -0.0156
     - X stage, NMOS units
   * - xu3 xmz1n
     - -0.0037
     - Z+ copy into LP, NMOS
   * - xu3 xmz3n
     - +0.0045
     - Z- replica, NMOS
   * - xu2 xmz1nc
     - +0.0341
     - Z+ cascode into C2, NMOS
   * - xu3 xmxp1, xmxp2
     - +0.0426
     - X stage, PMOS units
   * - xu3 xmz1p, xmz3p
     - +0.0464, +0.0471
     - Z+ copy and Z- replica, PMOS

The bottom NMOS devices of U3's X stage and its Z copies run out of headroom, not their cascodes. U3's X cascodes keep 0.076 V. The smallest cascode margin is U2's Z+ cascode into C2 (xmz1nc, 0.034 V), and the diode-side cascodes of the Z- mirrors keep 0.069 V (U3 xmqpdc) and more. U1 keeps at least 0.139 V and U2 at least 0.034 V on every device.

Not run
-------

The crossings cover the block benches, THD, the 20 MHz tone and the headroom record only. These were not run:

* the block testbenches at the locked corners themselves, which belong to sign-off (signoff/kaglif.toml)
* noise, tones, power, offset, bias_step and overload at any crossing
* the extracted layout and mismatch samples, because every run is on the schematic at nominal matching
* the 20 MHz tone at the crossings, and the headroom record anywhere other than slow, -40 C, 3.0 V, including the three points where THD is missed
* C1 and the U1 input against frequency, which the full_scale testbench records at 20 MHz only

Figures
-------

.. include:: crossings_table.rst
