The figures below are from signoff run signoff/timbre.toml of 2026-12-25. Least and greatest are taken over
the corners, the values of each row's sweep and, where a row has them,
its mismatch samples. Typical is the value at tt, or the median over
tt's sweep or samples. Extracted means every analog block from its
layout. This table is written
by doc/datasheet_table.tcl.

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 12 12 8 18

   * - row
     - limit
     - least
     - typical
     - greatest
     - unit
     - source
   * - gain
     - min 39.5, max 40.5
     - 39.85
     - 39.89
     - 39.91
     - dB
     - extracted
   * - ota_gain
     - min 75
     - 84.69
     - 87.51
     - 89.45
     - dB
     - extracted
   * - noise
     - max 4
     - 1.839
     - 1.901
     - 2.306
     - uVrms
     - extracted
   * - bandwidth
     - min 1000
     - 32159
     - 38532
     - 46142
     - Hz
     - extracted
   * - cmrr
     - min 60
     - 73.79
     - 75.66
     - 77.15
     - dB
     - extracted
   * - pm_dm
     - min 55
     - 90.77
     - 90.86
     - 90.91
     - deg
     - extracted
   * - pm_cm
     - min 45
     - 57.51
     - 62.76
     - 67.17
     - deg
     - extracted
   * - startup
     - min 0.5, max 2.0
     - 0.8131
     - 1.003
     - 1.297
     - uA
     - schematic
   * - supply
     - max 56
     - 33.24
     - 33.24
     - 33.24
     - uA
     - extracted
   * - inject
     - min -0.3, max 0.3
     - -0.1301
     - -0.09667
     - -0.08120
     - dB
     - extracted
   * - function
     - min 39.5, max 40.5
     - 39.61
     - 39.83
     - 39.91
     - dB
     - extracted
   * - function_tt
     - min 39.5, max 40.5
     - 39.81
     - 39.81
     - 39.81
     - dB
     - extracted
   * - model_gain
     - min -0.2, max 0.2
     - 0.04653
     - 0.05845
     - 0.08072
     - dB
     - model, fitted to the extracted core
   * - logic_bench
     - max 0
     - 0
     - 0
     - 0
     - 
     - RTL in Icarus
   * - logic_setup
     - min 0
     - 48.71
     - 48.71
     - 48.71
     - ns
     - routed logic, OpenSTA
   * - logic_hold
     - min 0
     - 0.1090
     - 0.1090
     - 0.1090
     - ns
     - routed logic, OpenSTA
   * - logic_route
     - max 0
     - 0
     - 0
     - 0
     - 
     - routed logic, OpenSTA
   * - hp_70c (stretch)
     - max 1
     - 0.06739
     - 0.1445
     - 0.3369
     - Hz
     - extracted
   * - noise_tt (stretch)
     - max 3
     - 1.901
     - 1.901
     - 1.901
     - uVrms
     - extracted
   * - leakage
     - max 0.1
     - 8.48e-05
     - 0.000105
     - 0.000232
     - pA
     - schematic
   * - pr_corner
     - max 0.05
     - 0.01106
     - 0.01106
     - 0.01106
     - Hz
     - schematic
   * - bias_current
     - min 0.8, max 1.3
     - 0.8077
     - 0.9959
     - 1.288
     - uA
     - schematic
   * - hp
     - max 0.5
     - 0.000657
     - 0.006929
     - 0.3369
     - Hz
     - extracted
   * - pair_vsd
     - min 150
     - 260.1
     - 330.2
     - 361.7
     - mV
     - extracted
   * - cm_5mv
     - max 30
     - 8.038
     - 10.31
     - 20.58
     - mV
     - extracted
   * - cm_rest
     - max 15
     - 1.715
     - 2.775
     - 12.20
     - mV
     - extracted
   * - cm_rest_mc
     - max 15
     - 2.156
     - 5.804
     - 19.78
     - mV
     - extracted
   * - overload_gain
     - min 39.5, max 40.5
     - 39.68
     - 39.88
     - 39.91
     - dB
     - extracted
   * - overload_cm
     - max 30
     - 1.954
     - 2.969
     - 12.49
     - mV
     - extracted
   * - offset_gain
     - min 39.5, max 40.5
     - 39.61
     - 39.82
     - 39.92
     - dB
     - extracted
   * - cm_step
     - max 1
     - 0
     - 0
     - 0
     - ms
     - extracted
   * - cm_step_end
     - max 30
     - 0.6424
     - 3.153
     - 14.54
     - mV
     - extracted
   * - short_enter
     - max 30
     - 1.861
     - 2.762
     - 12.20
     - mV
     - extracted
   * - short_leave
     - max 30
     - 1.885
     - 2.787
     - 12.22
     - mV
     - extracted
   * - recover
     - max 30
     - 1.888
     - 2.747
     - 12.19
     - mV
     - extracted
   * - inject_rest
     - min -0.3, max 0.3
     - -0.1301
     - -0.09678
     - -0.08120
     - dB
     - extracted
   * - tm_reset
     - max 0
     - 0
     - 0
     - 0
     - 
     - RTL in Icarus
   * - atest_cm
     - min 0.49, max 0.51
     - 0.5000
     - 0.5000
     - 0.5000
     - V
     - schematic
   * - atest_bias
     - min 0.95, max 1.05
     - 0.9998
     - 1.0000
     - 1.000
     - uA
     - schematic
   * - ctp_overlap
     - max 0
     - 0
     - 0
     - 0
     - ns
     - schematic
   * - op_ac
     - max 5
     - 0.1098
     - 0.9487
     - 3.727
     - mV
     - extracted
   * - op_ota_ol
     - max 5
     - 0.1098
     - 0.9487
     - 3.727
     - mV
     - extracted
   * - op_noise
     - max 5
     - 0.1098
     - 0.9487
     - 3.727
     - mV
     - extracted
   * - op_loop
     - max 5
     - 0.1087
     - 0.9977
     - 3.048
     - mV
     - extracted
   * - op_tran
     - max 5
     - 0.09998
     - 0.1354
     - 0.3961
     - mV
     - extracted
   * - op_inject
     - max 5
     - 1.12e-05
     - 0.001314
     - 0.09287
     - mV
     - extracted
   * - op_supply
     - max 5
     - 6.07e-06
     - 0.000765
     - 0.001445
     - mV
     - extracted
   * - op_cm5mv
     - max 5
     - 0.001984
     - 0.003484
     - 0.005743
     - mV
     - extracted
   * - op_recover
     - max 5
     - 0.000498
     - 0.000855
     - 0.001512
     - mV
     - extracted
   * - op_overload
     - max 5
     - 3.77e-05
     - 9.76e-05
     - 9.76e-05
     - mV
     - extracted
   * - op_cmstep
     - max 5
     - 1.22e-05
     - 0.000795
     - 0.001438
     - mV
     - extracted
   * - op_shortmode
     - max 5
     - 3.22e-05
     - 0.003896
     - 1.444
     - mV
     - extracted
   * - model_midband
     - min 39.5, max 40.5
     - 39.93
     - 39.95
     - 39.96
     - dB
     - model, fitted to the extracted core
   * - model_noise
     - max 4
     - 1.849
     - 1.880
     - 2.257
     - uVrms
     - model, fitted to the extracted core
   * - model_noise_err
     - min -10, max 10
     - -2.161
     - -1.067
     - 0.5008
     - %
     - model, fitted to the extracted core
   * - op_model
     - max 5
     - 0.1098
     - 0.9487
     - 3.727
     - mV
     - extracted
