Trimmed accuracy over 36 parts
==============================

Written by ``tools/trim_spread.py`` from 36 mismatch samples of ``make trim-spread (signoff sim signoff/baitrim.toml trim --corner typical --samples 100 --seed 300) at revision f4bb7fa, stopped after 60 minutes on eight cores with 36 of the 44 started samples finished``; do not edit it by hand.
Each part is trimmed as the trim bench trims it: all 128 codes are read at 27 C on the 1.2 V
range, the tester takes the code nearest its aim (1200.55 mV with the centred aim, and
1200.00 mV for comparison), and the part is swept from -40 to 125 C on both ranges at that code.
bgr_core is simulated from its extraction with wire resistance, every other cell from its
schematic. The parts differ only by mismatch at the typical corner: process, supply and
temperature corners are not in this figure.

8 of the run's 44 samples gave no result and are left out (stopped or failed) (seeds 3000036, 3000037, 3000038, 3000039, 3000041, 3000042, 3000043, 3000044); their logs are in the run folder.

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
     - ±0.146 %
     - 0.136 to 0.164 %
     - -0.111 % (seed 3000017, code 44)
     - 6.9 / 9.4
   * - centred aim
     - 0.600 V
     - ±0.193 %
     - 0.167 to 0.221 %
     - -0.152 % (seed 3000017, code 44)
     - 6.9 / 9.4
   * - aim at 1.200 V
     - 1.200 V
     - ±0.210 %
     - 0.179 to 0.239 %
     - -0.183 % (seed 3000019, code 56)
     - 6.8 / 9.8
   * - aim at 1.200 V
     - 0.600 V
     - ±0.269 %
     - 0.212 to 0.316 %
     - -0.244 % (seed 3000018, code 77)
     - 6.8 / 9.7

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
     - -0.763
     - 0.953
     - -0.362
     - 0.745
   * - -35
     - -0.599
     - 0.931
     - -0.280
     - 0.740
   * - -30
     - -0.448
     - 0.910
     - -0.204
     - 0.735
   * - -25
     - -0.308
     - 0.890
     - -0.134
     - 0.731
   * - -20
     - -0.180
     - 0.872
     - -0.070
     - 0.728
   * - -15
     - -0.064
     - 0.855
     - -0.011
     - 0.725
   * - -10
     - +0.041
     - 0.840
     - +0.041
     - 0.723
   * - -5
     - +0.135
     - 0.826
     - +0.088
     - 0.722
   * - 0
     - +0.218
     - 0.815
     - +0.130
     - 0.722
   * - 5
     - +0.290
     - 0.807
     - +0.166
     - 0.722
   * - 10
     - +0.351
     - 0.801
     - +0.197
     - 0.723
   * - 15
     - +0.402
     - 0.798
     - +0.222
     - 0.726
   * - 20
     - +0.443
     - 0.797
     - +0.243
     - 0.729
   * - 25
     - +0.471
     - 0.800
     - +0.257
     - 0.733
   * - 30
     - +0.493
     - 0.806
     - +0.268
     - 0.738
   * - 35
     - +0.503
     - 0.815
     - +0.274
     - 0.744
   * - 40
     - +0.504
     - 0.827
     - +0.274
     - 0.751
   * - 45
     - +0.494
     - 0.842
     - +0.270
     - 0.760
   * - 50
     - +0.476
     - 0.861
     - +0.260
     - 0.769
   * - 55
     - +0.447
     - 0.882
     - +0.246
     - 0.779
   * - 60
     - +0.410
     - 0.906
     - +0.228
     - 0.790
   * - 65
     - +0.363
     - 0.934
     - +0.205
     - 0.802
   * - 70
     - +0.308
     - 0.963
     - +0.177
     - 0.815
   * - 75
     - +0.245
     - 0.996
     - +0.146
     - 0.830
   * - 80
     - +0.173
     - 1.030
     - +0.110
     - 0.845
   * - 85
     - +0.095
     - 1.067
     - +0.071
     - 0.861
   * - 90
     - +0.011
     - 1.106
     - +0.030
     - 0.878
   * - 95
     - -0.077
     - 1.147
     - -0.014
     - 0.896
   * - 100
     - -0.164
     - 1.190
     - -0.057
     - 0.914
   * - 105
     - -0.247
     - 1.234
     - -0.099
     - 0.934
   * - 110
     - -0.318
     - 1.280
     - -0.134
     - 0.954
   * - 115
     - -0.365
     - 1.327
     - -0.157
     - 0.975
   * - 120
     - -0.372
     - 1.375
     - -0.160
     - 0.996
   * - 125
     - -0.312
     - 1.423
     - -0.130
     - 1.017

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
     - -1.042
     - 0.969
     - -0.501
     - 0.844
   * - -35
     - -0.884
     - 0.954
     - -0.422
     - 0.844
   * - -30
     - -0.739
     - 0.942
     - -0.349
     - 0.844
   * - -25
     - -0.605
     - 0.931
     - -0.282
     - 0.845
   * - -20
     - -0.483
     - 0.922
     - -0.221
     - 0.847
   * - -15
     - -0.373
     - 0.915
     - -0.166
     - 0.849
   * - -10
     - -0.274
     - 0.910
     - -0.116
     - 0.852
   * - -5
     - -0.186
     - 0.909
     - -0.072
     - 0.856
   * - 0
     - -0.109
     - 0.909
     - -0.034
     - 0.861
   * - 5
     - -0.043
     - 0.913
     - -0.001
     - 0.866
   * - 10
     - +0.012
     - 0.919
     - +0.027
     - 0.872
   * - 15
     - +0.057
     - 0.928
     - +0.050
     - 0.879
   * - 20
     - +0.091
     - 0.940
     - +0.067
     - 0.887
   * - 25
     - +0.114
     - 0.955
     - +0.079
     - 0.896
   * - 30
     - +0.130
     - 0.973
     - +0.087
     - 0.905
   * - 35
     - +0.134
     - 0.993
     - +0.089
     - 0.916
   * - 40
     - +0.128
     - 1.016
     - +0.086
     - 0.927
   * - 45
     - +0.113
     - 1.042
     - +0.079
     - 0.939
   * - 50
     - +0.088
     - 1.071
     - +0.067
     - 0.952
   * - 55
     - +0.054
     - 1.101
     - +0.050
     - 0.966
   * - 60
     - +0.011
     - 1.134
     - +0.028
     - 0.980
   * - 65
     - -0.042
     - 1.170
     - +0.002
     - 0.996
   * - 70
     - -0.103
     - 1.207
     - -0.028
     - 1.012
   * - 75
     - -0.173
     - 1.247
     - -0.063
     - 1.029
   * - 80
     - -0.250
     - 1.288
     - -0.101
     - 1.047
   * - 85
     - -0.335
     - 1.331
     - -0.143
     - 1.066
   * - 90
     - -0.425
     - 1.376
     - -0.188
     - 1.085
   * - 95
     - -0.518
     - 1.423
     - -0.235
     - 1.105
   * - 100
     - -0.612
     - 1.471
     - -0.281
     - 1.126
   * - 105
     - -0.701
     - 1.520
     - -0.325
     - 1.148
   * - 110
     - -0.778
     - 1.571
     - -0.363
     - 1.170
   * - 115
     - -0.831
     - 1.623
     - -0.390
     - 1.193
   * - 120
     - -0.843
     - 1.676
     - -0.396
     - 1.217
   * - 125
     - -0.790
     - 1.730
     - -0.368
     - 1.240

Chosen codes, centred aim
-------------------------

.. list-table::
   :header-rows: 1

   * - Codes
     - Parts
   * - 40 to 47
     - 2
   * - 48 to 55
     - 5
   * - 56 to 63
     - 13
   * - 64 to 71
     - 11
   * - 72 to 79
     - 5

