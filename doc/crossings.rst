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
     - 1.2
     - 0.7655
     - 0.8314
     - 47.66
     - 6.269
   * - slow_cold
     - 1.204
     - 0.8696
     - 0.9224
     - 38.63
     - 23.21
   * - fast_hot
     - 1.193
     - 0.6038
     - 0.6906
     - 60.95
     - 13.47
   * - ss_hot_3v0
     - 1.208
     - 0.6083
     - 0.6998
     - 50.05
     - 23.21
   * - ff_cold_3v6
     - 1.196
     - 0.8749
     - 0.9235
     - 47.38
     - 13.47
   * - ff_hot_3v0
     - 1.194
     - 0.5953
     - 0.6855
     - 60.48
     - 11.54
   * - ss_cold_3v6
     - 1.204
     - 0.8821
     - 0.9317
     - 39.29
     - 20.85
   * - ss_bcs_cold
     - 1.196
     - 0.8601
     - 0.9131
     - 46.44
     - 9.351
   * - ss_bcs_hot
     - 1.195
     - 0.5927
     - 0.6845
     - 60.36
     - 9.351
   * - ff_wcs_cold
     - 1.204
     - 0.8853
     - 0.9339
     - 39.56
     - 18.69
   * - ff_wcs_hot
     - 1.207
     - 0.6199
     - 0.7066
     - 50.65
     - 18.69
   * - sf_cold
     - 1.199
     - 0.8656
     - 0.9178
     - 42.3
     - 7.031
   * - sf_hot
     - 1.2
     - 0.6003
     - 0.691
     - 54.78
     - 7.031
   * - fs_cold
     - 1.199
     - 0.8654
     - 0.9177
     - 42.19
     - 6.482
   * - fs_hot
     - 1.199
     - 0.6
     - 0.6908
     - 54.7
     - 6.482

core_loop: Brokaw loop gain
---------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - core_pm_deg
     - core_ugf_hz
     - core_dc_gain_db
   * - typical
     - 95.47
     - 4.84e+05
     - 78.54
   * - slow_cold
     - 95.07
     - 4.06e+05
     - 81.11
   * - fast_hot
     - 95.93
     - 5.773e+05
     - 75.68
   * - ss_hot_3v0
     - 94.87
     - 3.807e+05
     - 75.66
   * - ff_cold_3v6
     - 96.18
     - 6.153e+05
     - 81.12
   * - ff_hot_3v0
     - 95.93
     - 5.755e+05
     - 75.38
   * - ss_cold_3v6
     - 95.08
     - 4.07e+05
     - 81.53
   * - ss_bcs_cold
     - 96.02
     - 6.041e+05
     - 80.6
   * - ss_bcs_hot
     - 95.77
     - 5.648e+05
     - 75.17
   * - ff_wcs_cold
     - 95.22
     - 4.134e+05
     - 81.58
   * - ff_wcs_hot
     - 95
     - 3.878e+05
     - 75.97
   * - sf_cold
     - 95.57
     - 4.921e+05
     - 80.97
   * - sf_hot
     - 95.34
     - 4.614e+05
     - 75.53
   * - fs_cold
     - 95.57
     - 4.956e+05
     - 80.94
   * - fs_hot
     - 95.34
     - 4.652e+05
     - 75.54

core_start, start 0: core start from a 1 us VDDA ramp
-----------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - tsettle_us
     - vbg_end
   * - typical
     - 2.129
     - 1.2
   * - slow_cold
     - 2.418
     - 1.204
   * - fast_hot
     - 2.301
     - 1.193
   * - ss_hot_3v0
     - 2.459
     - 1.208
   * - ff_cold_3v6
     - 1.353
     - 1.196
   * - ff_hot_3v0
     - 2.45
     - 1.194
   * - ss_cold_3v6
     - 2.316
     - 1.204
   * - ss_bcs_cold
     - 1.972
     - 1.196
   * - ss_bcs_hot
     - 2.521
     - 1.195
   * - ff_wcs_cold
     - 2.263
     - 1.204
   * - ff_wcs_hot
     - 2.301
     - 1.207
   * - sf_cold
     - 2.231
     - 1.199
   * - sf_hot
     - 2.471
     - 1.2
   * - fs_cold
     - 2.198
     - 1.199
   * - fs_hot
     - 2.929
     - 1.199

core_start, start 2: core start with VBG high and the cascodes off
------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - tsettle_us
     - vbg_end
   * - typical
     - 1.395
     - 1.2
   * - slow_cold
     - 0.6424
     - 1.204
   * - fast_hot
     - 1.491
     - 1.193
   * - ss_hot_3v0
     - 0.862
     - 1.208
   * - ff_cold_3v6
     - 1.203
     - 1.196
   * - ff_hot_3v0
     - 1.12
     - 1.194
   * - ss_cold_3v6
     - 1.737
     - 1.204
   * - ss_bcs_cold
     - 1.229
     - 1.196
   * - ss_bcs_hot
     - 1.562
     - 1.195
   * - ff_wcs_cold
     - 1.778
     - 1.204
   * - ff_wcs_hot
     - 2.123
     - 1.207
   * - sf_cold
     - 0.5535
     - 1.199
   * - sf_hot
     - 0.7451
     - 1.2
   * - fs_cold
     - 0.5927
     - 1.199
   * - fs_hot
     - 0.7907
     - 1.199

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
     - 2.427
     - 4.073
     - 4.893
     - 8.212
   * - slow_cold
     - 2.442
     - 4.213
     - 4.922
     - 8.492
   * - fast_hot
     - 2.434
     - 3.989
     - 4.907
     - 8.04
   * - ss_hot_3v0
     - 2.442
     - 4.213
     - 4.922
     - 8.492
   * - ff_cold_3v6
     - 2.434
     - 3.989
     - 4.907
     - 8.04
   * - ff_hot_3v0
     - 2.621
     - 4.46
     - 5.283
     - 8.991
   * - ss_cold_3v6
     - 2.287
     - 3.767
     - 4.61
     - 7.594
   * - ss_bcs_cold
     - 2.961
     - 5.115
     - 5.969
     - 10.31
   * - ss_bcs_hot
     - 2.961
     - 5.115
     - 5.969
     - 10.31
   * - ff_wcs_cold
     - 2.007
     - 3.285
     - 4.046
     - 6.622
   * - ff_wcs_hot
     - 2.007
     - 3.285
     - 4.046
     - 6.622
   * - sf_cold
     - 2.601
     - 4.474
     - 5.242
     - 9.018
   * - sf_hot
     - 2.601
     - 4.474
     - 5.242
     - 9.018
   * - fs_cold
     - 2.446
     - 4.177
     - 4.931
     - 8.421
   * - fs_hot
     - 2.446
     - 4.177
     - 4.931
     - 8.421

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
     - 43.99
   * - slow_cold
     - 39.87
   * - fast_hot
     - 49.25
   * - ss_hot_3v0
     - 54.26
   * - ff_cold_3v6
     - 36.23
   * - ff_hot_3v0
     - 49.35
   * - ss_cold_3v6
     - 39.83
   * - ss_bcs_cold
     - 36.28
   * - ss_bcs_hot
     - 49.42
   * - ff_wcs_cold
     - 39.86
   * - ff_wcs_hot
     - 54.16
   * - sf_cold
     - 38.16
   * - sf_hot
     - 51.92
   * - fs_cold
     - 38.13
   * - fs_hot
     - 51.87

top_noise, code 0: whole circuit output noise at code 0, 1.2 V range
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - vn_uv
   * - typical
     - 38.07
   * - slow_cold
     - 34.46
   * - fast_hot
     - 42.72
   * - ss_hot_3v0
     - 47.17
   * - ff_cold_3v6
     - 31.27
   * - ff_hot_3v0
     - 42.86
   * - ss_cold_3v6
     - 34.41
   * - ss_bcs_cold
     - 261.7
   * - ss_bcs_hot
     - 43.02
   * - ff_wcs_cold
     - 34.39
   * - ff_wcs_hot
     - 46.94
   * - sf_cold
     - 32.98
   * - sf_hot
     - 45.12
   * - fs_cold
     - 32.94
   * - fs_hot
     - 45.05

top_noise, code 127: whole circuit output noise at code 127, 1.2 V range
------------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - vn_uv
   * - typical
     - 49.83
   * - slow_cold
     - 45.18
   * - fast_hot
     - 55.7
   * - ss_hot_3v0
     - 61.23
   * - ff_cold_3v6
     - 41.12
   * - ff_hot_3v0
     - 55.75
   * - ss_cold_3v6
     - 45.16
   * - ss_bcs_cold
     - 41.12
   * - ss_bcs_hot
     - 55.71
   * - ff_wcs_cold
     - 45.23
   * - ff_wcs_hot
     - 61.26
   * - sf_cold
     - 43.27
   * - sf_hot
     - 58.61
   * - fs_cold
     - 43.25
   * - fs_hot
     - 58.59
