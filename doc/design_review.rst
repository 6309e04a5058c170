Design review
=============

The plan was reviewed once before design work, by reviewers who had no part in it and who worked concrete cases through it by hand. A second reading of the plan later added three cases (R1 to R3). Each row gives the failing case, its severity, what was done about it and the bench, row or run that covers it. Severity is the reviewers' own.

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
     - The model will carry alpha(s) and beta(s) with one pole each and an X impedance R_X + s L_X, fitted per corner.
     - model_corner row, with the model in a later step
   * - D3
     - The noise budget missed the C2-node path, the Z copies of X-stage noise and the three push-pull pairs of Z-. Recomputed 47 nA typical, about 60 nA at fast and hot.
     - serious
     - R1 = R3 = R4 = 4.1 kOhm, NMOS Z- mirror devices 2 um long, folded-cascode sinks degenerated with rppd. The row is not met yet (see the README).
     - noise row at every corner and combination. The noise bench writes every device contribution to its run folder.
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
     - Input pairs in moderate inversion, all three X loops on equal 4.1 kOhm resistors so the summer is no slower than the integrators, a compensation zero, and X and Z devices held in saturation at full scale. The row is met at 2.9 %.
     - corner_bias_step row
   * - D8
     - U1's pairs carry all of V(C1) as a differential voltage, 0.29 to 0.39 V at f0, where an undegenerated pair steers fully at 0.14 V.
     - moderate
     - The pairs run 40 uA each at about 0.2 V of overdrive with 1 kOhm rppd legs. Their transfer cancels between the two pairs, so only the loop gain falls at full steering.
     - A 100 uA peak transient at 20 MHz at slow and fast is a later run (crossings).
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
     - The final values come from an operating point at full supply whose bias current and VAG are checked against a design window (10 to 40 uA, VAG within 5 % of 0.4 vdd). The ramps start from a discharged circuit (uic), and a record that ends outside 5 % prints 999 us.
     - startup bench, and the planted fault that turns the start-up pull-up off
   * - R3
     - Only noise and corner were to be simulated again from the extracted core, and x and xs merge into one node once extracted, so the stability bench could not break the loop.
     - serious
     - The drawn core will be extracted as separate dvcc and khn_rc cells so that x and xs stay separate ports, and gain, THD, tones and stability run on the extracted view too. Not built yet.
     - listed in signoff/pending until the layout exists
