Trimmed accuracy over 3 parts
=============================

Written by ``tools/trim_spread.py`` from 3 mismatch samples of ``make trim-spread (signoff sim signoff/baitrim.toml trim --corner typical --samples 100 --seed 300) at revision ffbc1fb, stopped after about 25 minutes on five cores to free the machine, with 3 of the 11 started samples finished``; do not edit it by hand.
Each part is trimmed as the trim bench trims it: all 128 codes are read at 27 C on the 1.2 V
range, the tester takes the code nearest its aim (1200.55 mV with the centred aim, and
1200.00 mV for comparison), and the part is swept from -40 to 125 C on both ranges at that code.
bgr_core is simulated from its extraction with wire resistance, every other cell from its
schematic. The parts differ only by mismatch at the typical corner: process, supply and
temperature corners are not in this figure.

8 of the run's 11 samples gave no result and are left out (stopped or failed) (seeds 3000001, 3000002, 3000003, 3000004, 3000007, 3000008, 3000010, 3000011); their logs are in the run folder.

The figure is the one published single-trim references give: at each temperature the mean and
three standard deviations of VREF minus its target over the parts, and the largest of
\|mean\| + 3 sigma over temperature. Its 90 % interval comes from resampling the parts
(2000 resamples, fixed seed).

Summary
-------

.. list-table::
   :header-rows: 1

   * - Aim
     - Range
     - \|mean\| + 3 sigma
     - 90 % interval
     - Worst part
     - Drift mean / max (ppm/C)
   * - centred aim
     - 1.200 V
     - ±0.176 %
     - 0.077 to 0.203 %
     - -0.109 % (seed 3000009, code 46)
     - 7.1 / 7.9
   * - centred aim
     - 0.600 V
     - ±0.167 %
     - 0.079 to 0.192 %
     - -0.080 % (seed 3000009, code 46)
     - 7.1 / 7.9
   * - aim at 1.200 V
     - 1.200 V
     - ±0.176 %
     - 0.077 to 0.203 %
     - -0.109 % (seed 3000009, code 46)
     - 7.1 / 7.9
   * - aim at 1.200 V
     - 0.600 V
     - ±0.167 %
     - 0.079 to 0.192 %
     - -0.080 % (seed 3000009, code 46)
     - 7.1 / 7.9

Error over temperature, centred aim
-----------------------------------

.. list-table::
   :header-rows: 1

   * - T (C)
     - mean 1.2 V (mV)
     - 3 sigma 1.2 V (mV)
     - mean 0.6 V (mV)
     - 3 sigma 0.6 V (mV)
   * - -40
     - -0.907
     - 1.211
     - -0.393
     - 0.442
   * - -35
     - -0.744
     - 1.162
     - -0.311
     - 0.418
   * - -30
     - -0.593
     - 1.112
     - -0.236
     - 0.393
   * - -25
     - -0.454
     - 1.060
     - -0.167
     - 0.368
   * - -20
     - -0.327
     - 1.007
     - -0.103
     - 0.342
   * - -15
     - -0.211
     - 0.953
     - -0.045
     - 0.316
   * - -10
     - -0.107
     - 0.898
     - +0.007
     - 0.289
   * - -5
     - -0.014
     - 0.841
     - +0.053
     - 0.263
   * - 0
     - +0.069
     - 0.783
     - +0.094
     - 0.237
   * - 5
     - +0.140
     - 0.723
     - +0.130
     - 0.212
   * - 10
     - +0.201
     - 0.663
     - +0.160
     - 0.188
   * - 15
     - +0.251
     - 0.601
     - +0.185
     - 0.168
   * - 20
     - +0.291
     - 0.538
     - +0.205
     - 0.151
   * - 25
     - +0.319
     - 0.474
     - +0.219
     - 0.141
   * - 30
     - +0.341
     - 0.410
     - +0.229
     - 0.139
   * - 35
     - +0.351
     - 0.345
     - +0.234
     - 0.147
   * - 40
     - +0.351
     - 0.281
     - +0.234
     - 0.163
   * - 45
     - +0.341
     - 0.220
     - +0.229
     - 0.185
   * - 50
     - +0.322
     - 0.168
     - +0.219
     - 0.213
   * - 55
     - +0.293
     - 0.135
     - +0.205
     - 0.245
   * - 60
     - +0.256
     - 0.141
     - +0.186
     - 0.279
   * - 65
     - +0.209
     - 0.183
     - +0.163
     - 0.315
   * - 70
     - +0.153
     - 0.245
     - +0.135
     - 0.353
   * - 75
     - +0.089
     - 0.316
     - +0.103
     - 0.392
   * - 80
     - +0.017
     - 0.392
     - +0.067
     - 0.433
   * - 85
     - -0.061
     - 0.472
     - +0.027
     - 0.475
   * - 90
     - -0.146
     - 0.554
     - -0.015
     - 0.517
   * - 95
     - -0.233
     - 0.639
     - -0.059
     - 0.561
   * - 100
     - -0.321
     - 0.724
     - -0.103
     - 0.605
   * - 105
     - -0.404
     - 0.812
     - -0.144
     - 0.650
   * - 110
     - -0.475
     - 0.899
     - -0.180
     - 0.695
   * - 115
     - -0.522
     - 0.987
     - -0.203
     - 0.740
   * - 120
     - -0.527
     - 1.073
     - -0.206
     - 0.784
   * - 125
     - -0.466
     - 1.157
     - -0.175
     - 0.827

Error over temperature, aim at 1.200 V
--------------------------------------

.. list-table::
   :header-rows: 1

   * - T (C)
     - mean 1.2 V (mV)
     - 3 sigma 1.2 V (mV)
     - mean 0.6 V (mV)
     - 3 sigma 0.6 V (mV)
   * - -40
     - -0.907
     - 1.211
     - -0.393
     - 0.442
   * - -35
     - -0.744
     - 1.162
     - -0.311
     - 0.418
   * - -30
     - -0.593
     - 1.112
     - -0.236
     - 0.393
   * - -25
     - -0.454
     - 1.060
     - -0.167
     - 0.368
   * - -20
     - -0.327
     - 1.007
     - -0.103
     - 0.342
   * - -15
     - -0.211
     - 0.953
     - -0.045
     - 0.316
   * - -10
     - -0.107
     - 0.898
     - +0.007
     - 0.289
   * - -5
     - -0.014
     - 0.841
     - +0.053
     - 0.263
   * - 0
     - +0.069
     - 0.783
     - +0.094
     - 0.237
   * - 5
     - +0.140
     - 0.723
     - +0.130
     - 0.212
   * - 10
     - +0.201
     - 0.663
     - +0.160
     - 0.188
   * - 15
     - +0.251
     - 0.601
     - +0.185
     - 0.168
   * - 20
     - +0.291
     - 0.538
     - +0.205
     - 0.151
   * - 25
     - +0.319
     - 0.474
     - +0.219
     - 0.141
   * - 30
     - +0.341
     - 0.410
     - +0.229
     - 0.139
   * - 35
     - +0.351
     - 0.345
     - +0.234
     - 0.147
   * - 40
     - +0.351
     - 0.281
     - +0.234
     - 0.163
   * - 45
     - +0.341
     - 0.220
     - +0.229
     - 0.185
   * - 50
     - +0.322
     - 0.168
     - +0.219
     - 0.213
   * - 55
     - +0.293
     - 0.135
     - +0.205
     - 0.245
   * - 60
     - +0.256
     - 0.141
     - +0.186
     - 0.279
   * - 65
     - +0.209
     - 0.183
     - +0.163
     - 0.315
   * - 70
     - +0.153
     - 0.245
     - +0.135
     - 0.353
   * - 75
     - +0.089
     - 0.316
     - +0.103
     - 0.392
   * - 80
     - +0.017
     - 0.392
     - +0.067
     - 0.433
   * - 85
     - -0.061
     - 0.472
     - +0.027
     - 0.475
   * - 90
     - -0.146
     - 0.554
     - -0.015
     - 0.517
   * - 95
     - -0.233
     - 0.639
     - -0.059
     - 0.561
   * - 100
     - -0.321
     - 0.724
     - -0.103
     - 0.605
   * - 105
     - -0.404
     - 0.812
     - -0.144
     - 0.650
   * - 110
     - -0.475
     - 0.899
     - -0.180
     - 0.695
   * - 115
     - -0.522
     - 0.987
     - -0.203
     - 0.740
   * - 120
     - -0.527
     - 1.073
     - -0.206
     - 0.784
   * - 125
     - -0.466
     - 1.157
     - -0.175
     - 0.827

Chosen codes, centred aim
-------------------------

.. list-table::
   :header-rows: 1

   * - Codes
     - Parts
   * - 40 to 47
     - 1
   * - 64 to 71
     - 1
   * - 72 to 79
     - 1

