Conveyor-matrix model
=====================

model/dvcc.va describes one dvcc by its port relations, so that a system designer can simulate the filter, or a larger part of the transmitter, with a model in place of each conveyor's 59 transistors, 35 resistors and 4 capacitors. Its ports and their order are those of spice/dvcc.sp, and it drops into kaglif_core in place of the cell. OpenVAF compiles it for ngspice (`make model`, into build/model/dvcc.osdi). The model is continuous-time only.

Equations
---------

With i_x the current that leaves the X branch ahead of the X-node capacitance, and Z currents taken out of their pins,

    V(X) - V(REF) = beta1(s) V(Y1, REF) - beta2(s) V(Y2, REF) - (R_X + s L_X(i_x)) i_x

    I(ZP1) = alpha_p1(s) i_x,   I(ZP2) = alpha_p2(s) i_x,   I(ZN) = -alpha_n(s) i_x

Every tracking term has a DC value and one pole, h0 / (1 + s tau). Around these relations the model carries the port capacitances (Y1, Y2 and X to ground, and the input pairs' gate capacitance between Y1 and XS and between Y2 and REF, which the pairs' tails bootstrap), the Z output conductances about the analog ground, the bias input as a resistor and the quiescent supply current. The X current returns through the supply pins, as in the transistors. A first version returned it through REF, which moved the analog ground's load and put the model's corner 3.3 % above the transistors'.

For the long records the model also holds the large-signal terms that set distortion and compliance:

- L_X falls as 1 / (1 + g1_x i_x + g2_x i_x^2), because the class-AB X stage carries more transconductance at larger currents, and the pole of alpha_n moves with the Z- mirrors' current in the same form (h1_n, h2_n). These two terms dominate the THD of the filter, and both grow with frequency.
- The Z copies have a cubic curvature (k2, k3), which is small.
- Each Z+ output falls to half its gain as the half of its class-AB copy that faces a rail leaves saturation, v_sat_n above vss and v_sat_p below vdd, with a knee v_knee.

One set of parameters serves all three conveyors. It is fitted on a conveyor whose input stage runs at the 20 uA of U2 and U3, so U1, whose input stage runs at 30 uA, is modelled with the smaller input transconductance of U2 and U3, and the model_corner row carries that error. The bias port of the input stage (it) is a resistor in the model, like ib. The input range of U1's pairs is not in the model. The transistors leave the small-signal response at large C1 swings (100 uA at 20 MHz, doc/full_scale.rst), and their THD at 2 MHz falls apart above full scale (150 and 200 uA), where the model's does not.

Characterisation
----------------

benches/model.tcl is the command testbench `model` of signoff/kaglif.toml, and runs at every corner of the sign-off. Its cell key lists dvcc, khn_rc, vag_buffer and bias, because the comparison filter needs all four. It writes its decks into its run folder and simulates, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the extracted dvcc biased from the bias block, X into the filter's 2.05 kOhm and every other pin held at the analog ground by a source:

- seven ac runs, one for each of Y1, Y2, REF, X (a current into X) and the three Z pins, from 100 kHz to 1 GHz,
- the Y1 and X runs again with about 100 uA out of X and into it, for g1_x, g2_x, h1_n and h2_n,
- a DC sweep of Y1 to 250 uA in X for the copy curvature, and DC sweeps of the ZP1 pin from rail to rail for the headroom.

tools/model_fit.tcl turns these into parameters, each by an equation of the port relations. The X-node capacitance comes from two drives of one copy, which must give one alpha. Every pole comes from the phase between 1 and 60 MHz by least squares (tan phase = -2 pi f tau), because the phase near the corner is what moves Q. A fitted phase lead is written down in the run's model_parameters.txt and left out, since one pole can not hold it, and so is a rise of L_X or of the Z- pole against i_x that would reach zero within 1 mA. That happens with the planted fault at slow, and never on the design at its three corners. tests/model_fit.test checks the fit against a synthetic conveyor of known parameters, a pole at twice the frequency, an inverted response, a lead, and garbled, short and missing results, and `make tcl-tests` runs it.

The testbench then runs the filter's ac testbench three times with the same khn_rc, vag_buffer, bias, DAC network and loads: with the three extracted conveyors, with three fitted models, and with a static model (no pole and no L_X). U1 is dvcc_summer, whose shorter zero resistor acts above 100 MHz, and takes the same fit as U2 and U3. It prints the three LP corners, model.corner_error_pct (the specification's model_corner row, at most 3 %), every fitted parameter, and model.x_pole_mhz, the X port's pole R/(2 pi L_X) with 2.05 kOhm. That figure has an own row, x_port_pole, of at least 80 MHz, four times the corner, because the active shift of the corner rests on it. The planted fault tests/faults/it2_mirror_half_width.patch draws the bias block's it2 mirror at half width and must fail that row. The older fault on the ib1 mirror now stops the fit (the starved conveyor's DC and AC copy gains disagree) and gives no value, which signoff/pending lists.

Results
-------

The static model puts the corner 25 % low at every corner, which is the case that the design review foresaw (D2). On the first drawn core the fitted model was within 0.5 % at all three corners. On the second revision it is within 1.9 to 2.4 % (model_corner row of the CI run of commit 23d9f10), most of it from U1's input stage, which the shared fit does not describe.

The fitted model's LP response lies on the transistors' up to about 60 MHz, peaking included (1.2 dB for the model and 1.3 dB for the transistors near 13 MHz at fast). Above 80 MHz it falls faster, because it lacks the coupling through U3's Z- cascodes that sets the transistors' LP floor (design review R9): -58 against -43 dB at 200 MHz at fast (model testbench, `signoff sim signoff/kaglif.toml model --corner fast`, lp_model.dat and lp_transistor.dat of its run folder).

The model's THD agrees with the extracted transistors at tt to within 1.5 dB at 2 MHz up to full scale (100 uA peak), and within 3.2 dB at 25 uA. It is 3 dB pessimistic at 5 MHz and 100 uA, and matches at 20 MHz and 25 uA. Where U1's input range sets in it is optimistic by far: -42.5 against -29.2 dBc at 2 MHz and 200 uA, -34.8 against -29.3 dBc at 10 MHz and 100 uA, and -39.6 against -24.7 dBc at 20 MHz and 100 uA. Its figures above full scale, and at full scale above 5 MHz, are therefore not the filter's.

The LP gain at 1 MHz holds within 0.15 dB from 0.4 V to 2.8 V of the ILP pin at tt on the transistors, and within 0.1 dB in the model, whose edges lie within 0.4 dB of the transistors' at 0.2 V. The corners of the level sweep do not move, because each is taken 3 dB under the gain at the same level.

The THD and level records in this section and the tables below were made on the first drawn core (before the second revision of the conveyor and the core) and were not rerun for it. The tables below are written by `make model-records` (tools/model_records.tcl, about 15 minutes on 4 cores). It takes each corner's fitted model from a run of the model testbench, runs the THD sweep over amplitude and frequency and the level sweep of the ILP pin with model conveyors, and reruns some points with the extracted transistors at tt. THD is taken over the last four periods of a run with at least 2 us of settling, with tools/thd.tcl. A failed run is listed under the tables.

.. include:: model_records_table.rst
