.. written by tools/model_records.tcl (make model-records); the prose around the tables is in doc/model.rst

.. list-table:: LP corner of the filter with transistor, fitted and static conveyors
   :header-rows: 1

   * - corner
     - transistors
     - model
     - error
     - static model
     - error
   * - tt
     - 18.4472 MHz
     - 18.4109 MHz
     - 0.197 %
     - 13.7196 MHz
     - 25.628 %
   * - slow
     - 15.3403 MHz
     - 15.3234 MHz
     - 0.110 %
     - 11.4407 MHz
     - 25.421 %
   * - fast
     - 22.1912 MHz
     - 22.0895 MHz
     - 0.458 %
     - 16.4253 MHz
     - 25.983 %

.. list-table:: Fitted parameters
   :header-rows: 1

   * - parameter
     - unit
     - tt
     - slow
     - fast
   * - beta1
     - 1
     - 0.999994
     - 0.999987
     - 1.00001
   * - beta2
     - 1
     - 1.00003
     - 1.00002
     - 1.00006
   * - tau_beta1
     - s
     - 1.63216e-12
     - 0
     - 8.29674e-12
   * - tau_beta2
     - s
     - 1.33542e-11
     - 4.92851e-12
     - 1.80896e-11
   * - r_x
     - Ohm
     - 5.49675
     - 3.80805
     - 22.4967
   * - l_x
     - H
     - 2.51188e-06
     - 3.07959e-06
     - 2.04286e-06
   * - c_x
     - F
     - 9.76729e-14
     - 9.85929e-14
     - 9.69313e-14
   * - g1_x
     - 1/A
     - -1371
     - -1590.51
     - -856.727
   * - g2_x
     - 1/A^2
     - 3.44673e+07
     - 4.43859e+07
     - 2.02127e+07
   * - h1_n
     - 1/A
     - 2050.01
     - 2228.48
     - 2105.38
   * - h2_n
     - 1/A^2
     - 4.5213e+07
     - 5.45374e+07
     - 4.13686e+07
   * - alpha_p1
     - 1
     - 0.500194
     - 0.500168
     - 0.500234
   * - alpha_p2
     - 1
     - 0.500194
     - 0.500168
     - 0.500234
   * - alpha_n
     - 1
     - 0.500259
     - 0.500512
     - 0.498504
   * - tau_alpha_p1
     - s
     - 6.89797e-12
     - 7.87492e-12
     - 7.94734e-12
   * - tau_alpha_p2
     - s
     - 2.15889e-11
     - 2.12641e-11
     - 2.31019e-11
   * - tau_alpha_n
     - s
     - 1.62698e-09
     - 1.6682e-09
     - 1.79138e-09
   * - k2_p
     - 1/A
     - -10.3519
     - -32.0311
     - -5.62163
   * - k3_p
     - 1/A^2
     - 77316.3
     - 248668
     - 37581.1
   * - k2_n
     - 1/A
     - -16.1365
     - -45.786
     - -9.7669
   * - k3_n
     - 1/A^2
     - 108743
     - 296517
     - 81504.1
   * - v_sat_n
     - V
     - 0.136517
     - 0.127201
     - 0.150554
   * - v_sat_p
     - V
     - 0.148303
     - 0.132272
     - 0.167489
   * - v_knee
     - V
     - 0.0591482
     - 0.0557322
     - 0.0676531
   * - c_y1
     - F
     - 5.38118e-14
     - 5.37272e-14
     - 5.40424e-14
   * - c_y2
     - F
     - 5.91692e-14
     - 5.90683e-14
     - 5.92955e-14
   * - c_pair1
     - F
     - 2.74789e-14
     - 2.68382e-14
     - 2.82769e-14
   * - c_pair2
     - F
     - 2.71183e-14
     - 2.65075e-14
     - 2.80103e-14
   * - c_zp1
     - F
     - 3.1187e-14
     - 3.1775e-14
     - 3.08123e-14
   * - c_zp2
     - F
     - 3.16635e-14
     - 3.22613e-14
     - 3.12838e-14
   * - c_zn
     - F
     - 9.916e-14
     - 9.96507e-14
     - 9.9419e-14
   * - g_zp1
     - S
     - 9.40222e-08
     - 8.17058e-08
     - 1.13155e-07
   * - g_zp2
     - S
     - 9.40224e-08
     - 8.1706e-08
     - 1.13155e-07
   * - g_zn
     - S
     - 4.35355e-08
     - 4.04186e-08
     - 4.96708e-08
   * - r_ib
     - Ohm
     - 61333.1
     - 78272.3
     - 48287.1
   * - i_supply
     - A
     - 0.000571444
     - 0.00041665
     - 0.000779261

.. list-table:: THD of the LP output with the model conveyors, tt, in dBc
   :header-rows: 1

   * - amplitude
     - 1 MHz
     - 2 MHz
     - 5 MHz
     - 10 MHz
     - 20 MHz
   * - 25 uA
     - -64.5
     - -58.5
     - -50.5
     - -50.9
     - -48.3
   * - 50 uA
     - -58.3
     - -51.7
     - -42.2
     - -42.0
     - -44.2
   * - 100 uA
     - -52.9
     - -45.8
     - -35.8
     - -34.8
     - -39.6
   * - 150 uA
     - -50.7
     - -43.5
     - -33.9
     - -32.1
     - -34.6
   * - 200 uA
     - -49.5
     - -42.5
     - -33.3
     - -30.8
     - -31.3

.. list-table:: THD of the LP output with the model conveyors, slow, in dBc
   :header-rows: 1

   * - amplitude
     - 1 MHz
     - 2 MHz
     - 5 MHz
     - 10 MHz
     - 20 MHz
   * - 25 uA
     - -61.1
     - -55.4
     - -48.4
     - -49.1
     - -48.6
   * - 50 uA
     - -55.5
     - -49.1
     - -40.6
     - -41.5
     - -44.2
   * - 100 uA
     - -50.9
     - -44.0
     - -34.8
     - -34.3
     - -39.9
   * - 150 uA
     - -48.6
     - -41.8
     - -32.9
     - -31.2
     - -35.2
   * - 200 uA
     - -46.6
     - -40.3
     - -31.9
     - -29.3
     - -31.4

.. list-table:: THD of the LP output with the model conveyors, fast, in dBc
   :header-rows: 1

   * - amplitude
     - 1 MHz
     - 2 MHz
     - 5 MHz
     - 10 MHz
     - 20 MHz
   * - 25 uA
     - -64.5
     - -58.5
     - -50.0
     - -51.7
     - -50.5
   * - 50 uA
     - -58.2
     - -51.9
     - -42.5
     - -42.3
     - -46.1
   * - 100 uA
     - -52.4
     - -45.9
     - -36.1
     - -34.8
     - -40.1
   * - 150 uA
     - -49.9
     - -43.4
     - -33.9
     - -32.1
     - -35.0
   * - 200 uA
     - -48.3
     - -42.2
     - -33.1
     - -30.9
     - -31.9

.. list-table:: THD at tt, model against transistors, in dBc
   :header-rows: 1

   * - amplitude
     - frequency
     - model
     - transistors
   * - 25 uA
     - 2 MHz
     - -58.5
     - -61.7
   * - 50 uA
     - 2 MHz
     - -51.7
     - -52.1
   * - 100 uA
     - 2 MHz
     - -45.8
     - -47.3
   * - 150 uA
     - 2 MHz
     - -43.5
     - -39.1
   * - 200 uA
     - 2 MHz
     - -42.5
     - -29.2
   * - 100 uA
     - 5 MHz
     - -35.8
     - -38.8
   * - 100 uA
     - 10 MHz
     - -34.8
     - -29.3
   * - 25 uA
     - 20 MHz
     - -48.3
     - -47.9
   * - 100 uA
     - 20 MHz
     - -39.6
     - -24.7

.. list-table:: LP gain at 1 MHz and -3 dB corner against the ilp pin level, tt
   :header-rows: 1

   * - ilp level
     - model gain
     - model corner
     - transistor gain
     - transistor corner
   * - 0.2 V
     - -1.21 dB
     - 18.41 MHz
     - -0.82 dB
     - 18.44 MHz
   * - 0.4 V
     - -0.06 dB
     - 18.41 MHz
     - -0.15 dB
     - 18.43 MHz
   * - 0.6 V
     - -0.02 dB
     - 18.41 MHz
     - not run
     - not run
   * - 0.8 V
     - -0.01 dB
     - 18.41 MHz
     - not run
     - not run
   * - 1.0 V
     - -0.01 dB
     - 18.41 MHz
     - not run
     - not run
   * - 1.2 V
     - -0.01 dB
     - 18.41 MHz
     - -0.01 dB
     - 18.45 MHz
   * - 1.4 V
     - -0.01 dB
     - 18.41 MHz
     - not run
     - not run
   * - 1.6 V
     - -0.01 dB
     - 18.41 MHz
     - not run
     - not run
   * - 1.8 V
     - -0.01 dB
     - 18.41 MHz
     - not run
     - not run
   * - 2.0 V
     - -0.01 dB
     - 18.41 MHz
     - not run
     - not run
   * - 2.2 V
     - -0.01 dB
     - 18.41 MHz
     - not run
     - not run
   * - 2.4 V
     - -0.01 dB
     - 18.41 MHz
     - not run
     - not run
   * - 2.6 V
     - -0.01 dB
     - 18.41 MHz
     - -0.03 dB
     - 18.43 MHz
   * - 2.8 V
     - -0.02 dB
     - 18.41 MHz
     - -0.08 dB
     - 18.43 MHz
   * - 3.0 V
     - -0.32 dB
     - 18.41 MHz
     - not run
     - not run
   * - 3.2 V
     - -3.69 dB
     - 18.41 MHz
     - not run
     - not run

.. list-table:: LP gain at 1 MHz and -3 dB corner against the ilp pin level, slow
   :header-rows: 1

   * - ilp level
     - model gain
     - model corner
   * - 0.2 V
     - -1.00 dB
     - 15.32 MHz
   * - 0.4 V
     - -0.05 dB
     - 15.32 MHz
   * - 0.6 V
     - -0.02 dB
     - 15.32 MHz
   * - 0.8 V
     - -0.02 dB
     - 15.32 MHz
   * - 1.0 V
     - -0.02 dB
     - 15.32 MHz
   * - 1.2 V
     - -0.02 dB
     - 15.32 MHz
   * - 1.4 V
     - -0.02 dB
     - 15.32 MHz
   * - 1.6 V
     - -0.02 dB
     - 15.32 MHz
   * - 1.8 V
     - -0.02 dB
     - 15.32 MHz
   * - 2.0 V
     - -0.02 dB
     - 15.32 MHz
   * - 2.2 V
     - -0.02 dB
     - 15.32 MHz
   * - 2.4 V
     - -0.02 dB
     - 15.32 MHz
   * - 2.6 V
     - -0.06 dB
     - 15.32 MHz
   * - 2.8 V
     - -1.07 dB
     - 15.32 MHz

.. list-table:: LP gain at 1 MHz and -3 dB corner against the ilp pin level, fast
   :header-rows: 1

   * - ilp level
     - model gain
     - model corner
   * - 0.2 V
     - -1.55 dB
     - 22.09 MHz
   * - 0.4 V
     - -0.09 dB
     - 22.09 MHz
   * - 0.6 V
     - 0.01 dB
     - 22.09 MHz
   * - 0.8 V
     - 0.02 dB
     - 22.09 MHz
   * - 1.0 V
     - 0.02 dB
     - 22.09 MHz
   * - 1.2 V
     - 0.02 dB
     - 22.09 MHz
   * - 1.4 V
     - 0.02 dB
     - 22.09 MHz
   * - 1.6 V
     - 0.02 dB
     - 22.09 MHz
   * - 1.8 V
     - 0.02 dB
     - 22.09 MHz
   * - 2.0 V
     - 0.02 dB
     - 22.09 MHz
   * - 2.2 V
     - 0.02 dB
     - 22.09 MHz
   * - 2.4 V
     - 0.02 dB
     - 22.09 MHz
   * - 2.6 V
     - 0.02 dB
     - 22.09 MHz
   * - 2.8 V
     - 0.02 dB
     - 22.09 MHz
   * - 3.0 V
     - 0.01 dB
     - 22.09 MHz
   * - 3.2 V
     - -0.11 dB
     - 22.09 MHz

