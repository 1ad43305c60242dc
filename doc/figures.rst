The figures below are from signoff run signoff/timbre.toml of 2026-12-25. Least and greatest are taken over
the corners, the values of each row's sweep and, where a row has them,
its mismatch samples. Typical is the value at tt, or the median over
tt's sweep or samples. Extracted means the OTA and the CMFB from their
layout with every other block on its schematic. This table is written
by tools/datasheet_table.tcl.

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
     - 39.83
     - 39.88
     - 39.90
     - dB
     - extracted
   * - ota_gain
     - min 75
     - 83.05
     - 87.01
     - 88.57
     - dB
     - extracted
   * - noise
     - max 4
     - 1.971
     - 2.045
     - 2.730
     - uVrms
     - extracted
   * - bandwidth
     - min 1000
     - 30094
     - 35809
     - 42327
     - Hz
     - extracted
   * - cmrr
     - min 60
     - 73.91
     - 75.35
     - 78.18
     - dB
     - extracted
   * - pm_dm
     - min 55
     - 89.85
     - 89.89
     - 90.01
     - deg
     - extracted
   * - pm_cm
     - min 45
     - 52.60
     - 58.90
     - 63.96
     - deg
     - extracted
   * - startup
     - min 0.5, max 2.0
     - 0.8117
     - 1.000
     - 1.295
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
     - -0.1635
     - -0.1197
     - -0.1020
     - dB
     - extracted
   * - function
     - min 39.5, max 40.5
     - 39.76
     - 39.88
     - 39.90
     - dB
     - extracted
   * - function_tt
     - min 39.5, max 40.5
     - 39.88
     - 39.88
     - 39.88
     - dB
     - extracted
   * - model_gain
     - min -0.2, max 0.2
     - -0.006810
     - -0.004547
     - 0.001415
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
     - 48.89
     - 48.89
     - 48.89
     - ns
     - routed logic, OpenSTA
   * - logic_hold
     - min 0
     - 0.1120
     - 0.1120
     - 0.1120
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
     - 0.07042
     - 0.2270
     - 0.9353
     - Hz
     - extracted
   * - noise_tt (stretch)
     - max 3
     - 2.045
     - 2.045
     - 2.045
     - uVrms
     - extracted
   * - leakage
     - max 0.1
     - 3.04e-05
     - 8.54e-05
     - 0.000491
     - pA
     - schematic
   * - pr_corner
     - max 0.05
     - 0.01088
     - 0.01088
     - 0.01088
     - Hz
     - schematic
   * - bias_current
     - min 0.8, max 1.3
     - 0.8078
     - 0.9946
     - 1.287
     - uA
     - schematic
   * - cm_5mv
     - max 30
     - 2.210
     - 2.210
     - 19.14
     - mV
     - extracted
   * - cm_rest
     - max 15
     - 2.174
     - 2.174
     - 13.82
     - mV
     - extracted
   * - overload_gain
     - min 39.5, max 40.5
     - 39.83
     - 39.87
     - 39.89
     - dB
     - extracted
   * - overload_cm
     - max 30
     - 2.335
     - 2.335
     - 14.19
     - mV
     - extracted
   * - offset_gain
     - min 39.5, max 40.5
     - 39.76
     - 39.88
     - 39.90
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
     - 0.6026
     - 2.910
     - 18.73
     - mV
     - extracted
   * - short_enter
     - max 30
     - 2.210
     - 2.210
     - 13.82
     - mV
     - extracted
   * - short_leave
     - max 30
     - 7.791
     - 7.791
     - 19.32
     - mV
     - extracted
   * - recover
     - max 30
     - 2.215
     - 2.215
     - 13.81
     - mV
     - extracted
   * - inject_rest
     - min -0.3, max 0.3
     - -0.1635
     - -0.1197
     - -0.1020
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
     - 0.08268
     - 1.195
     - 4.425
     - mV
     - extracted
   * - op_ota_ol
     - max 5
     - 0.08268
     - 1.195
     - 4.425
     - mV
     - extracted
   * - op_noise
     - max 5
     - 0.08268
     - 1.195
     - 4.425
     - mV
     - extracted
   * - op_loop
     - max 5
     - 0.08240
     - 1.195
     - 4.315
     - mV
     - extracted
   * - op_tran
     - max 5
     - 0.008667
     - 0.01257
     - 0.02449
     - mV
     - extracted
   * - op_inject
     - max 5
     - 2.11e-06
     - 2.11e-06
     - 5.9e-06
     - mV
     - extracted
   * - op_supply
     - max 5
     - 9.2e-07
     - 4.22e-06
     - 4.57e-06
     - mV
     - extracted
   * - op_cm5mv
     - max 5
     - 0.000174
     - 0.000251
     - 0.000495
     - mV
     - extracted
   * - op_recover
     - max 5
     - 4.95e-05
     - 5.81e-05
     - 0.000166
     - mV
     - extracted
   * - op_overload
     - max 5
     - 1.29e-06
     - 2.46e-06
     - 5.35e-06
     - mV
     - extracted
   * - op_cmstep
     - max 5
     - 7.07e-07
     - 1.08e-06
     - 1.81e-06
     - mV
     - extracted
   * - op_shortmode
     - max 5
     - 8.9e-07
     - 1.17e-06
     - 3.01e-06
     - mV
     - extracted
   * - model_midband
     - min 39.5, max 40.5
     - 39.83
     - 39.88
     - 39.89
     - dB
     - model, fitted to the extracted core
   * - model_noise
     - max 4
     - 1.962
     - 2.036
     - 2.729
     - uVrms
     - model, fitted to the extracted core
   * - model_noise_err
     - min -10, max 10
     - -0.4503
     - -0.4503
     - -0.03989
     - %
     - model, fitted to the extracted core
   * - op_model
     - max 5
     - 0.08268
     - 1.195
     - 4.425
     - mV
     - extracted
