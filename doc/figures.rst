The figures below are from signoff run signoff/timbre.toml of 2026-12-26 (CI run on a clean clone). Least and greatest are taken over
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
     - 39.90
     - 39.93
     - 39.95
     - dB
     - extracted
   * - ota_gain
     - min 75
     - 84.77
     - 87.53
     - 89.46
     - dB
     - extracted
   * - noise
     - max 4
     - 1.840
     - 1.917
     - 2.387
     - uVrms
     - extracted
   * - bandwidth
     - min 1000
     - 31696
     - 38168
     - 45829
     - Hz
     - extracted
   * - cmrr
     - min 60
     - 74.23
     - 75.48
     - 79.06
     - dB
     - extracted
   * - pm_dm
     - min 55
     - 90.56
     - 90.64
     - 90.70
     - deg
     - extracted
   * - pm_cm
     - min 45
     - 53.30
     - 60.21
     - 65.77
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
     - 35.44
     - 35.44
     - 35.44
     - uA
     - extracted
   * - inject
     - min -0.3, max 0.3
     - -0.09063
     - -0.06531
     - -0.05145
     - dB
     - extracted
   * - function
     - min 39.5, max 40.5
     - 39.89
     - 39.93
     - 39.94
     - dB
     - extracted
   * - function_tt
     - min 39.5, max 40.5
     - 39.93
     - 39.93
     - 39.93
     - dB
     - extracted
   * - model_gain
     - min -0.2, max 0.2
     - 0.008599
     - 0.01976
     - 0.03019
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
     - 0.03045
     - 0.08043
     - 0.2121
     - Hz
     - extracted
   * - noise_tt (stretch)
     - max 3
     - 1.917
     - 1.917
     - 1.917
     - uVrms
     - extracted
   * - leakage
     - max 0.1
     - 8.8e-05
     - 0.000105
     - 0.000232
     - pA
     - schematic
   * - pr_corner
     - max 0.05
     - 0.01038
     - 0.01038
     - 0.01038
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
     - 0.000433
     - 0.004462
     - 0.2121
     - Hz
     - extracted
   * - flatness_10hz
     - min -0.05, max 0.05
     - 0.007670
     - 0.009740
     - 0.01251
     - dB
     - extracted
   * - flatness_100hz
     - min -0.05, max 0.05
     - 0.001780
     - 0.005250
     - 0.006780
     - dB
     - extracted
   * - flatness_1hz
     - min -0.05, max 0.05
     - 0.009340
     - 0.009340
     - 0.009340
     - dB
     - extracted
   * - pair_vsd
     - min 150
     - 264.0
     - 331.9
     - 362.6
     - mV
     - extracted
   * - cm_5mv
     - max 30
     - 1.288
     - 1.288
     - 9.017
     - mV
     - extracted
   * - cm_rest
     - max 15
     - 0.1218
     - 0.1218
     - 5.657
     - mV
     - extracted
   * - cm_rest_mc
     - max 15
     - 0.03523
     - 3.774
     - 11.30
     - mV
     - extracted
   * - overload_gain
     - min 39.5, max 40.5
     - 39.90
     - 39.92
     - 39.94
     - dB
     - extracted
   * - overload_cm
     - max 30
     - 0.2967
     - 0.2967
     - 5.894
     - mV
     - extracted
   * - offset_gain
     - min 39.5, max 40.5
     - 39.89
     - 39.93
     - 39.94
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
     - 0.9365
     - 3.234
     - 9.179
     - mV
     - extracted
   * - short_enter
     - max 30
     - 0.1401
     - 0.1401
     - 5.656
     - mV
     - extracted
   * - short_leave
     - max 30
     - 0.1648
     - 0.1648
     - 5.682
     - mV
     - extracted
   * - function_tt_fast
     - min 39.5, max 40.5
     - 39.94
     - 39.94
     - 39.94
     - dB
     - extracted
   * - recover
     - max 30
     - 0.1516
     - 0.1516
     - 5.653
     - mV
     - extracted
   * - inject_rest
     - min -0.3, max 0.3
     - -0.09063
     - -0.06531
     - -0.05144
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
     - 0.1109
     - 0.8748
     - 3.029
     - mV
     - extracted
   * - op_ota_ol
     - max 5
     - 0.1109
     - 0.8748
     - 3.029
     - mV
     - extracted
   * - op_noise
     - max 5
     - 0.1109
     - 0.8748
     - 3.029
     - mV
     - extracted
   * - op_loop
     - max 5
     - 0.1113
     - 1.030
     - 3.049
     - mV
     - extracted
   * - op_tran
     - max 5
     - 0.1008
     - 0.1359
     - 0.3919
     - mV
     - extracted
   * - op_inject
     - max 5
     - 5.25e-05
     - 0.001082
     - 0.08993
     - mV
     - extracted
   * - op_supply
     - max 5
     - 1.23e-05
     - 0.000753
     - 0.001443
     - mV
     - extracted
   * - op_cm5mv
     - max 5
     - 0.1095
     - 0.9590
     - 3.062
     - mV
     - extracted
   * - op_recover
     - max 5
     - 0.000499
     - 0.000844
     - 0.001446
     - mV
     - extracted
   * - op_overload
     - max 5
     - 1.1e-05
     - 9.48e-05
     - 9.48e-05
     - mV
     - extracted
   * - op_cmstep
     - max 5
     - 3.05e-06
     - 0.00077
     - 0.001443
     - mV
     - extracted
   * - op_shortmode
     - max 5
     - 1.5e-05
     - 0.000718
     - 0.001350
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
     - 1.850
     - 1.880
     - 2.233
     - uVrms
     - model, fitted to the extracted core
   * - model_noise_err
     - min -10, max 10
     - -6.449
     - -1.918
     - 0.5569
     - %
     - model, fitted to the extracted core
   * - op_model
     - max 5
     - 0.1109
     - 0.8748
     - 3.029
     - mV
     - extracted
