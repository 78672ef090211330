Crossings
=========

Written by ``tools/crossings.py`` (``make crossings``), which runs every block bench of
``benches/blocks`` below with ``tools/blocksim`` at each corner listed here, schematic
netlists made by xschem from the schematics, nominal devices. Do not edit it by hand. A run that failed
or printed no figure is marked, and its log is in ``build/blocks``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices, supply, temperature
   * - typical
     - tt, 3.3 V, 27 C
   * - slow_cold
     - ss, passives wcs, 3.0 V, -40 C
   * - fast_hot
     - ff, passives bcs, 3.6 V, 125 C
   * - ss_hot_3v0
     - ss, passives wcs, 3.0 V, 125 C
   * - ff_cold_3v6
     - ff, passives bcs, 3.6 V, -40 C
   * - ff_hot_3v0
     - ff, passives bcs, 3.0 V, 125 C
   * - ss_cold_3v6
     - ss, passives wcs, 3.6 V, -40 C
   * - ss_bcs_cold
     - ss, passives bcs, 3.0 V, -40 C
   * - ss_bcs_hot
     - ss, passives bcs, 3.0 V, 125 C
   * - ff_wcs_cold
     - ff, passives wcs, 3.6 V, -40 C
   * - ff_wcs_hot
     - ff, passives wcs, 3.6 V, 125 C
   * - sf_cold
     - sf, 3.0 V, -40 C
   * - sf_hot
     - sf, 3.0 V, 125 C
   * - fs_cold
     - fs, 3.0 V, -40 C
   * - fs_hot
     - fs, 3.0 V, 125 C

core_dc: Brokaw core at code 64, DC and over temperature
--------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - vbg_v
     - vce1_v
     - vce2_v
     - idd_ua
     - vbg_drift_ppm
   * - typical
     - 1.201
     - 0.805
     - 0.8602
     - 47.13
     - 6.919
   * - slow_cold
     - 1.205
     - 0.9
     - 0.9446
     - 38.26
     - 21.12
   * - fast_hot
     - 1.194
     - 0.657
     - 0.7293
     - 60.12
     - 15.12
   * - ss_hot_3v0
     - 1.209
     - 0.6615
     - 0.7383
     - 49.37
     - 21.12
   * - ff_cold_3v6
     - 1.197
     - 0.9054
     - 0.9458
     - 46.93
     - 15.12
   * - ff_hot_3v0
     - 1.195
     - 0.6484
     - 0.7241
     - 59.65
     - 13.76
   * - ss_cold_3v6
     - 1.205
     - 0.9126
     - 0.9541
     - 38.92
     - 19.44
   * - ss_bcs_cold
     - 1.197
     - 0.8905
     - 0.9352
     - 45.99
     - 12.13
   * - ss_bcs_hot
     - 1.195
     - 0.6458
     - 0.7231
     - 59.52
     - 12.13
   * - ff_wcs_cold
     - 1.205
     - 0.9158
     - 0.9562
     - 39.2
     - 18.11
   * - ff_wcs_hot
     - 1.208
     - 0.6731
     - 0.7454
     - 49.97
     - 18.11
   * - sf_cold
     - 1.2
     - 0.8961
     - 0.94
     - 41.9
     - 7.479
   * - sf_hot
     - 1.2
     - 0.6534
     - 0.7296
     - 54.03
     - 7.479
   * - fs_cold
     - 1.2
     - 0.8959
     - 0.9399
     - 41.79
     - 7.083
   * - fs_hot
     - 1.2
     - 0.6531
     - 0.7295
     - 53.95
     - 7.083

core_loop: Brokaw loop gain
---------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - core_pm_deg
     - core_ugf_hz
     - core_dc_gain_db
   * - typical
     - 95.42
     - 4.479e+05
     - 77.5
   * - slow_cold
     - 94.88
     - 3.767e+05
     - 79.62
   * - fast_hot
     - 96.1
     - 5.351e+05
     - 74.48
   * - ss_hot_3v0
     - 94.61
     - 3.524e+05
     - 74.15
   * - ff_cold_3v6
     - 96.4
     - 5.698e+05
     - 79.87
   * - ff_hot_3v0
     - 96.1
     - 5.338e+05
     - 74.15
   * - ss_cold_3v6
     - 94.88
     - 3.774e+05
     - 79.97
   * - ss_bcs_cold
     - 96.2
     - 5.597e+05
     - 79.41
   * - ss_bcs_hot
     - 95.9
     - 5.249e+05
     - 73.95
   * - ff_wcs_cold
     - 95.04
     - 3.827e+05
     - 80.01
   * - ff_wcs_hot
     - 94.78
     - 3.587e+05
     - 74.51
   * - sf_cold
     - 95.56
     - 4.562e+05
     - 79.62
   * - sf_hot
     - 95.28
     - 4.278e+05
     - 74.16
   * - fs_cold
     - 95.56
     - 4.595e+05
     - 79.59
   * - fs_hot
     - 95.28
     - 4.31e+05
     - 74.17

core_start, start 0: core start from a 1 us VDDA ramp
-----------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - tsettle_us
     - vbg_end
   * - typical
     - 2.226
     - 1.201
   * - slow_cold
     - 2.516
     - 1.205
   * - fast_hot
     - 2.351
     - 1.194
   * - ss_hot_3v0
     - 2.594
     - 1.209
   * - ff_cold_3v6
     - 2.334
     - 1.197
   * - ff_hot_3v0
     - 2.531
     - 1.195
   * - ss_cold_3v6
     - 2.463
     - 1.205
   * - ss_bcs_cold
     - 2.052
     - 1.197
   * - ss_bcs_hot
     - 2.599
     - 1.195
   * - ff_wcs_cold
     - 2.376
     - 1.205
   * - ff_wcs_hot
     - 2.847
     - 1.208
   * - sf_cold
     - 2.316
     - 1.2
   * - sf_hot
     - 2.833
     - 1.2
   * - fs_cold
     - 2.262
     - 1.2
   * - fs_hot
     - 3.085
     - 1.2

core_start, start 2: core start with VBG high and the cascodes off
------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - tsettle_us
     - vbg_end
   * - typical
     - 1.408
     - 1.201
   * - slow_cold
     - 0.9865
     - 1.205
   * - fast_hot
     - 1.559
     - 1.194
   * - ss_hot_3v0
     - 0.8852
     - 1.209
   * - ff_cold_3v6
     - 1.228
     - 1.197
   * - ff_hot_3v0
     - 1.029
     - 1.195
   * - ss_cold_3v6
     - 1.752
     - 1.205
   * - ss_bcs_cold
     - 1.348
     - 1.197
   * - ss_bcs_hot
     - 1.573
     - 1.195
   * - ff_wcs_cold
     - 1.795
     - 1.205
   * - ff_wcs_hot
     - 2.192
     - 1.208
   * - sf_cold
     - 0.9718
     - 1.2
   * - sf_hot
     - 0.759
     - 1.2
   * - fs_cold
     - 0.9422
     - 1.2
   * - fs_hot
     - 0.8243
     - 1.2

trim_switch: closed ladder switches in LSB at -40 and 125 C
-----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - code64_lsb_cold
     - code64_lsb_hot
     - code0_lsb_cold
     - code0_lsb_hot
   * - typical
     - 2.438
     - 4.089
     - 4.901
     - 8.219
   * - slow_cold
     - 2.453
     - 4.228
     - 4.931
     - 8.498
   * - fast_hot
     - 2.445
     - 4.004
     - 4.915
     - 8.048
   * - ss_hot_3v0
     - 2.453
     - 4.228
     - 4.931
     - 8.498
   * - ff_cold_3v6
     - 2.445
     - 4.004
     - 4.915
     - 8.048
   * - ff_hot_3v0
     - 2.633
     - 4.477
     - 5.292
     - 8.998
   * - ss_cold_3v6
     - 2.297
     - 3.781
     - 4.617
     - 7.601
   * - ss_bcs_cold
     - 2.975
     - 5.134
     - 5.979
     - 10.32
   * - ss_bcs_hot
     - 2.975
     - 5.134
     - 5.979
     - 10.32
   * - ff_wcs_cold
     - 2.016
     - 3.297
     - 4.053
     - 6.628
   * - ff_wcs_hot
     - 2.016
     - 3.297
     - 4.053
     - 6.628
   * - sf_cold
     - 2.613
     - 4.49
     - 5.251
     - 9.025
   * - sf_hot
     - 2.613
     - 4.49
     - 5.251
     - 9.025
   * - fs_cold
     - 2.457
     - 4.193
     - 4.94
     - 8.428
   * - fs_hot
     - 2.457
     - 4.193
     - 4.94
     - 8.428

ota_loop: buffer loop gain
--------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_deg
     - dc_gain_db
   * - typical
     - 63.59
     - 97.24
   * - slow_cold
     - 65.71
     - 96.53
   * - fast_hot
     - 61.23
     - 89.34
   * - ss_hot_3v0
     - 66.27
     - 65.28
   * - ff_cold_3v6
     - 60.61
     - 98.54
   * - ff_hot_3v0
     - 61.29
     - 82.38
   * - ss_cold_3v6
     - 65.67
     - 96.94
   * - ss_bcs_cold
     - 61.49
     - 96.61
   * - ss_bcs_hot
     - 62.08
     - 65.28
   * - ff_wcs_cold
     - 64.92
     - 98.43
   * - ff_wcs_hot
     - 65.5
     - 89.33
   * - sf_cold
     - 63.19
     - 97.21
   * - sf_hot
     - 63.8
     - 70.04
   * - fs_cold
     - 63.56
     - 97.7
   * - fs_hot
     - 64.14
     - 75.31

ota_noise: buffer noise and supply rejection
--------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - vn_uv
     - psrr_db
   * - typical
     - 7.644
     - 71.39
   * - slow_cold
     - 6.464
     - 71.06
   * - fast_hot
     - 9.305
     - 71.5
   * - ss_hot_3v0
     - 9.546
     - 69.23
   * - ff_cold_3v6
     - 6.281
     - 72.67
   * - ff_hot_3v0
     - 9.328
     - 71.08
   * - ss_cold_3v6
     - 6.443
     - 71.4
   * - ss_bcs_cold
     - 6.464
     - 72.15
   * - ss_bcs_hot
     - 9.554
     - 70.21
   * - ff_wcs_cold
     - 6.282
     - 71.57
   * - ff_wcs_hot
     - 9.3
     - 70.39
   * - sf_cold
     - 6.321
     - 71.81
   * - sf_hot
     - 9.352
     - 70.35
   * - fs_cold
     - 6.444
     - 71.59
   * - fs_hot
     - 9.524
     - 70.27

ota_start: buffer start-up
--------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us
     - overshoot_pct
   * - typical
     - 13.36
     - 6.311
   * - slow_cold
     - 16.72
     - 4.739
   * - fast_hot
     - 10.54
     - 7.757
   * - ss_hot_3v0
     - 12.5
     - 5.681
   * - ff_cold_3v6
     - 13.97
     - 6.623
   * - ff_hot_3v0
     - 10.6
     - 7.693
   * - ss_cold_3v6
     - 16.6
     - 4.771
   * - ss_bcs_cold
     - 14.64
     - 6.213
   * - ss_bcs_hot
     - 11
     - 7.457
   * - ff_wcs_cold
     - 15.96
     - 5.083
   * - ff_wcs_hot
     - 11.98
     - 6.041
   * - sf_cold
     - 15.53
     - 5.609
   * - sf_hot
     - 11.63
     - 6.435
   * - fs_cold
     - 15.26
     - 5.529
   * - fs_hot
     - 11.46
     - 6.724

ls_switch: level shifter switching
----------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - ls_rise_ns
     - ls_fall_ns
     - ls_rise_80_ns
   * - typical
     - 5.701
     - 0.7053
     - 6.99
   * - slow_cold
     - 6.215
     - 1.118
     - 13.98
   * - fast_hot
     - 5.975
     - 0.5337
     - 6.583
   * - ss_hot_3v0
     - 9.469
     - 1.396
     - 14.27
   * - ff_cold_3v6
     - 3.815
     - 0.4061
     - 4.236
   * - ff_hot_3v0
     - 7.075
     - 0.4775
     - 7.579
   * - ss_cold_3v6
     - 5.527
     - 1.257
     - 16.7
   * - ss_bcs_cold
     - 6.215
     - 1.118
     - 13.98
   * - ss_bcs_hot
     - 9.469
     - 1.396
     - 14.27
   * - ff_wcs_cold
     - 3.815
     - 0.4061
     - 4.236
   * - ff_wcs_hot
     - 5.975
     - 0.5337
     - 6.583
   * - sf_cold
     - 5.388
     - 0.8951
     - 9.672
   * - sf_hot
     - 8.305
     - 1.143
     - 11.72
   * - fs_cold
     - 5.457
     - 0.7771
     - 6.997
   * - fs_hot
     - 8.477
     - 0.9728
     - 10.18

vddd_detect: VDDD detector
--------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - release_v
     - hysteresis_mv
   * - typical
     - 0.7603
     - 65.65
   * - slow_cold
     - 0.8385
     - 57.96
   * - fast_hot
     - 0.642
     - 76.96
   * - ss_hot_3v0
     - 0.6772
     - 69.26
   * - ff_cold_3v6
     - 0.7923
     - 66.43
   * - ff_hot_3v0
     - 0.5984
     - 69.77
   * - ss_cold_3v6
     - 0.8786
     - 66.66
   * - ss_bcs_cold
     - 0.8385
     - 57.96
   * - ss_bcs_hot
     - 0.6772
     - 69.26
   * - ff_wcs_cold
     - 0.7923
     - 66.43
   * - ff_wcs_hot
     - 0.642
     - 76.96
   * - sf_cold
     - 0.8253
     - 59.66
   * - sf_hot
     - 0.6661
     - 70.24
   * - fs_cold
     - 0.7687
     - 56.67
   * - fs_hot
     - 0.6106
     - 67.89

ctrl_latch: trim latches at transistor level
--------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - code_reset
     - rng_reset
     - code_load1
   * - typical
     - 64
     - 1
     - 1
   * - slow_cold
     - 64
     - 1
     - 1
   * - fast_hot
     - 64
     - 1
     - 1
   * - ss_hot_3v0
     - 64
     - 1
     - 1
   * - ff_cold_3v6
     - 64
     - 1
     - 1
   * - ff_hot_3v0
     - 64
     - 1
     - 1
   * - ss_cold_3v6
     - 64
     - 1
     - 1
   * - ss_bcs_cold
     - 64
     - 1
     - 1
   * - ss_bcs_hot
     - 64
     - 1
     - 1
   * - ff_wcs_cold
     - 64
     - 1
     - 1
   * - ff_wcs_hot
     - 64
     - 1
     - 1
   * - sf_cold
     - 64
     - 1
     - 1
   * - sf_hot
     - 64
     - 1
     - 1
   * - fs_cold
     - 64
     - 1
     - 1
   * - fs_hot
     - 64
     - 1
     - 1

top_noise: whole circuit output noise, 1.2 V range (specification limit 60 uV)
------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - vn_uv
   * - typical
     - 45.48
   * - slow_cold
     - 41.24
   * - fast_hot
     - 50.89
   * - ss_hot_3v0
     - 56.06
   * - ff_cold_3v6
     - 37.48
   * - ff_hot_3v0
     - 50.98
   * - ss_cold_3v6
     - 41.2
   * - ss_bcs_cold
     - 37.52
   * - ss_bcs_hot
     - 51.04
   * - ff_wcs_cold
     - 41.24
   * - ff_wcs_hot
     - 55.98
   * - sf_cold
     - 39.48
   * - sf_hot
     - 53.63
   * - fs_cold
     - 39.45
   * - fs_hot
     - 53.59
