# KAGLIF

KAGLIF is a current-mode second-order lowpass filter with a 20 MHz corner for the IHP SG13G2 process, built on the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) for a 3.0 to 3.6 V supply from -40 to 85 C. It smooths the output current of the pilot-tone DAC in the transmit section of an optical-link chip. The filter is a current-mode KHN biquad of differential voltage current conveyors (DVCCs) whose only passives are grounded rppd resistors and cap_cmim capacitors, so its corner is set by passives and not by a transconductance. The HP, BP and LP outputs are high-impedance Z currents.

With the conveyor relations V(X) - V(REF) = V(Y1) - V(Y2) and I(Z+) = -I(Z-) = I(X), the LP transfer is

    I(LP)/iin = w0^2 / (s^2 + s/(C1 R2) + w0^2)
    w0 = sqrt(R1/(R2 R3 R4 C1 C2))      Q = sqrt(R1 R2 C1/(R3 R4 C2))

and the LP gain at DC is exactly the ratio of U3's two Z gains, whatever the resistors.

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
| iin | current in | zero-mean signal current from the DAC, up to 100 uA peak |
| ilp, ibp, ihp | current out | Z outputs into the next stage's input |
| vag | out | analog ground, for monitoring only |
| scale | parameter | bias current scale, nominal 1, for the bias-step testbench |

## Results

Every figure below comes from one run of `signoff run signoff/kaglif.toml` on the schematic (junction areas and estimated wire loads, no layout yet), with the PDK's typical, slow (ss, rppd and cmim wcs) and fast (ff, bcs, bcs) corners, each at -40 and 85 C with 3.0 and 3.6 V where the row asks for it. The tt column gives the range over the typical corner's four combinations. Rows that are not met stand in signoff/pending with their reason.

| row | tt | worst, where | limit | status |
|---|---|---|---|---|
| function_pass_tt (2 MHz tone, 3.3 V, 27 C) | -0.04 dB | -0.04 dB | at least -3 dB | met |
| function_reject_tt (100 MHz tone, 3.3 V, 27 C) | 32.0 dB | 32.0 dB | at least 20 dB | met |
| function_pass | -0.07 to -0.03 dB | -0.09 dB, slow, -40 C, 3.6 V | at least -3 dB | met |
| function_reject | 31.6 to 32.9 dB | 27.6 dB, fast, -40 C, 3.0 V | at least 20 dB | met |
| corner | 18.7 to 18.9 MHz | 15.2 MHz (slow, 85 C, 3.6 V) to 23.7 MHz (fast, -40 C, 3.0 V) | 14 to 26 MHz | met |
| corner_bias_step (3.3 V, 27 C) | 2.89 % | 2.89 % | at most 3 % | met |
| gain (1 MHz) | -0.07 to -0.04 dB | -0.08 dB, slow, -40 C, 3.6 V | -0.5 to 0.5 dB | met |
| noise (1 kHz to 20 MHz, .noise) | 66 to 81 nA rms | 87.4 nA rms, fast, 85 C, 3.6 V | at most 60 nA rms | pending |
| thd (100 uA peak, 2 MHz) | -49.5 to -45.1 dBc | -42.0 dBc, slow, -40 C, 3.6 V | at most -46 dBc | pending |
| pm_x1 | 60.3 to 62.6 deg | 56.8 deg, fast, -40 C, 3.6 V | at least 55 deg | met |
| pm_x2 | 60.2 to 60.5 deg | 59.1 deg, fast, -40 C, 3.0 V | at least 55 deg | met |
| pm_x3 | 61.1 to 62.6 deg | 60.3 deg, fast, 85 C, 3.0 V | at least 55 deg | met |
| pm_vag | 74.8 to 75.3 deg | 73.5 deg, fast, 85 C, 3.6 V | at least 55 deg | met |
| startup (1 us and 100 us ramps) | 0.25 to 0.47 us | 0.57 us, slow, -40 C, 3.0 V | at most 10 us | met |
| power (3.3 V, 27 C) | 7.04 mW | 7.04 mW | at most 9 mW | met |
| offset_sigma (stretch, 20 samples, 3.3 V, 27 C) | 7.22 uA | 7.22 uA | at most 2 uA | missed, gates nothing |
| noise_stretch | 66 to 81 nA rms | 87.4 nA rms | at most 40 nA rms | missed, gates nothing |
| thd_stretch | -49.5 to -45.1 dBc | -42.0 dBc | at most -55 dBc | missed, gates nothing |
| model_corner | | | at most 3 % | pending, the model is not built yet |

At tt, -40 C and 3.0 V the ac testbench gives f0 = 17.5 MHz from the BP edges, BP at f0 of 1.8 dB and HP at f0 of -3.5 dB, with 0.11 dB of LP peaking. The three largest noise contributors there are the Z+ replica and X-stage NMOS devices of U2 and the Z+ replica NMOS of U3 (19.4 to 19.6 nA each), and R1 and R2 contribute 11.0 and 11.3 nA, which shows that the rppd resistors make noise in .noise.

The conveyor alone (dvcc_block testbench, bias block feeding it, 4.1 kOhm and 20 fF at X, `make sim BENCH=dvcc_block`) reaches the following, against first-cut targets of 400 MHz, 60 degrees, 10 nV/rtHz and 0.5 mA:

| corner | supply current | X-loop unity gain | phase margin | input noise at 1 MHz |
|---|---|---|---|---|
| tt | 600 uA | 217 MHz | 68.5 deg | 22.7 nV/rtHz |
| slow | 444 uA | 192 MHz | 74.2 deg | 20.5 nV/rtHz |
| fast | 811 uA | 213 MHz | 65.2 deg | 24.2 nV/rtHz |

These come from `signoff sim signoff/kaglif.toml dvcc_block --corner CORNER` on the schematic at each corner's own temperature and supply.

## Use

Two commands do all the work on a machine that has the tools below:

    make sim                # the filter on transistors at the typical corner (two-tone testbench)
    make test               # the Tcl tests, then the whole sign-off

`make sim BENCH=ac CORNER=slow` runs any one testbench at one corner. `make test` is what `.ci/run` calls, after it has checked the tools and installed what is missing from Debian's packages.

The project needs `signoff`, the sign-off command of this design environment, together with ngspice, tclsh (with tcltest) and the IHP SG13G2 PDK under $PDK_ROOT. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is where the design stands now.

## Architecture

The loop uses three instances of one conveyor cell (U1 summer and HP, U2 BP integrator, U3 LP integrator), because each Z output copies one X current and HP, BP and LP are three independent functions of s. A fourth block, vag_buffer, holds the analog ground, since every passive returns its current to VAG.

| cell | file | contents |
|---|---|---|
| kaglif | spice/kaglif.sp | top: kaglif_core, vag_buffer and bias |
| kaglif_core | spice/kaglif_core.sp | U1 to U3 and khn_rc, with estimated wire loads |
| dvcc | spice/dvcc.sp | two PMOS pairs (Y1, XS) and (REF, Y2) with rppd legs, folded cascode, floating class-AB control, cascoded push-pull X stage, cascoded Z replicas (zp1, zp2) and Z- through cascoded mirrors |
| khn_rc | spice/khn_rc.sp | R1 to R4 (rppd), C1 and C2 (cap_cmim), CVAG (four 7.5 pF cap_cmim) |
| vag_buffer | spice/vag_buffer.sp | single-stage class-AB transconductor, output pole dominant on CVAG, 600 uA peak |
| bias | spice/bias.sp | constant-gm beta multiplier on rppd with start-up, four 20 uA outputs and vref = 0.4 vdd |

The conveyor's X loop is compensated by cap_cmim capacitors with an rppd zero on its two driver nodes, against transconductances that the constant-gm bias ties to rppd, so the loop bandwidth follows the passives over corners. Each conveyor draws about 0.6 mA. Three planned values changed after the first ac run and are recorded in doc/failures.rst:

| item | planned | built | reason |
|---|---|---|---|
| R2 | 1.85 kOhm | 4.1 kOhm | all three X loops get the same load and bandwidth, and Q is set by C1/C2 |
| C1, C2 | 3.0 pF each | 1.16 pF, 3.54 pF | passive f0 19.1 MHz and Q 0.57, re-centred with the conveyors and the DAC model |
| VAG | 1.2 V | 0.4 vdd (1.2 to 1.44 V) | a divider of the bias block, so the PMOS pairs keep their headroom at 3.0 V |

The stability testbench builds the filter from its blocks with a break source between each drive pin and its sense pin (x and xs of each conveyor, out and sense of vag_buffer), because the product netlist joins them at the resistor.

## Testbenches

Each testbench in benches/ is a plain ngspice deck. The DAC is a zero-mean current source with 200 kOhm and 0.3 pF to a 1.2 V bench source, and each output drives 1 kOhm and 0.5 pF to a 1.2 V bench source. Source and load resistors are noiseless.

| testbench | figures |
|---|---|
| tones | pass_db (2 MHz), reject_db (100 MHz), 50 uA per tone, over two whole 2 MHz periods after 1 us |
| ac | gain_1mhz_db, f3db_mhz, peak_db, f0_mhz, bp_f0_db, hp_f0_db |
| bias_step | shift_pct, for bias scales of 0.8 and 1.2 |
| noise | inoise_na from .noise, and the share of each cell (noise_<cell>_na, tools/noise_rank.tcl) from the noise components, which add up to the total |
| thd | thd_dbc of a 100 uA peak 2 MHz tone, from the record measured by tools/thd.tcl |
| stability | pm and unity-gain frequency of each loop, the smallest margin over every 0 dB crossing from 1 kHz to 5 GHz |
| startup | settle_us for supply ramps of 1 us and 100 us from a discharged circuit, against an operating point checked against its design window |
| power | power_mw, idle, averaged over a transient |
| offset | ilp_offset_ua, 20 fixed-seed mismatch samples |

A planted fault (tests/faults/startup_pullup_off.patch) turns the start-up pull-up of the bias off, and the startup row must fail with it. The design review is kept in doc/design_review.rst.
