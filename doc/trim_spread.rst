Trimmed accuracy over 100 parts
===============================

Written by ``tools/trim_spread.py`` from 100 mismatch samples of ``make trim-spread (signoff sim signoff/baitrim.toml trim --corner typical --samples 100 --seed 300) with the trim bench of revision 4bc5ad0, six samples at a time on eight cores, about 98 minutes, and again with the trim bench of revision ca3cf73, about 97 minutes, every figure the same``; do not edit it by hand.
Each part is trimmed as the trim bench trims it: all 128 codes are read at 27 C on the 1.2 V
range, the tester takes the code nearest its aim (1200.55 mV with the centred aim, and
1200.00 mV for comparison), and the part is swept from -40 to 125 C on both ranges at that code.
bgr_core is simulated from its extraction with wire resistance, every other cell from its
schematic. The parts differ only by mismatch at the typical corner: process, supply and
temperature corners are not in this figure.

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
     - ±0.167 %
     - 0.154 to 0.181 %
     - -0.150 % (seed 3000047, code 48)
     - 7.1 / 11.1
   * - centred aim
     - 0.600 V
     - ±0.192 %
     - 0.180 to 0.214 %
     - +0.200 % (seed 3000056, code 72)
     - 7.1 / 11.2
   * - aim at 1.200 V
     - 1.200 V
     - ±0.210 %
     - 0.192 to 0.228 %
     - -0.183 % (seed 3000054, code 61)
     - 6.9 / 11.1
   * - aim at 1.200 V
     - 0.600 V
     - ±0.245 %
     - 0.222 to 0.268 %
     - -0.244 % (seed 3000018, code 77)
     - 6.9 / 11.2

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
     - -0.748
     - 1.031
     - -0.347
     - 0.808
   * - -35
     - -0.584
     - 1.006
     - -0.264
     - 0.799
   * - -30
     - -0.431
     - 0.983
     - -0.188
     - 0.791
   * - -25
     - -0.291
     - 0.961
     - -0.118
     - 0.783
   * - -20
     - -0.163
     - 0.942
     - -0.054
     - 0.775
   * - -15
     - -0.046
     - 0.924
     - +0.004
     - 0.769
   * - -10
     - +0.059
     - 0.910
     - +0.057
     - 0.763
   * - -5
     - +0.153
     - 0.898
     - +0.104
     - 0.758
   * - 0
     - +0.236
     - 0.889
     - +0.146
     - 0.753
   * - 5
     - +0.308
     - 0.883
     - +0.182
     - 0.750
   * - 10
     - +0.370
     - 0.881
     - +0.213
     - 0.748
   * - 15
     - +0.421
     - 0.882
     - +0.239
     - 0.746
   * - 20
     - +0.461
     - 0.888
     - +0.259
     - 0.746
   * - 25
     - +0.490
     - 0.897
     - +0.273
     - 0.747
   * - 30
     - +0.512
     - 0.909
     - +0.284
     - 0.749
   * - 35
     - +0.522
     - 0.926
     - +0.290
     - 0.752
   * - 40
     - +0.522
     - 0.946
     - +0.290
     - 0.757
   * - 45
     - +0.513
     - 0.970
     - +0.285
     - 0.763
   * - 50
     - +0.494
     - 0.997
     - +0.276
     - 0.770
   * - 55
     - +0.465
     - 1.027
     - +0.262
     - 0.778
   * - 60
     - +0.427
     - 1.061
     - +0.243
     - 0.788
   * - 65
     - +0.381
     - 1.097
     - +0.220
     - 0.799
   * - 70
     - +0.325
     - 1.136
     - +0.192
     - 0.811
   * - 75
     - +0.261
     - 1.178
     - +0.160
     - 0.824
   * - 80
     - +0.189
     - 1.222
     - +0.124
     - 0.839
   * - 85
     - +0.110
     - 1.268
     - +0.085
     - 0.854
   * - 90
     - +0.025
     - 1.316
     - +0.043
     - 0.871
   * - 95
     - -0.063
     - 1.367
     - -0.001
     - 0.890
   * - 100
     - -0.151
     - 1.419
     - -0.045
     - 0.909
   * - 105
     - -0.235
     - 1.472
     - -0.086
     - 0.929
   * - 110
     - -0.306
     - 1.527
     - -0.122
     - 0.950
   * - 115
     - -0.354
     - 1.583
     - -0.145
     - 0.972
   * - 120
     - -0.361
     - 1.640
     - -0.148
     - 0.995
   * - 125
     - -0.302
     - 1.698
     - -0.118
     - 1.018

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
     - -1.074
     - 1.024
     - -0.510
     - 0.850
   * - -35
     - -0.917
     - 1.001
     - -0.431
     - 0.843
   * - -30
     - -0.772
     - 0.979
     - -0.359
     - 0.837
   * - -25
     - -0.639
     - 0.959
     - -0.292
     - 0.831
   * - -20
     - -0.518
     - 0.941
     - -0.231
     - 0.826
   * - -15
     - -0.408
     - 0.925
     - -0.176
     - 0.821
   * - -10
     - -0.310
     - 0.911
     - -0.127
     - 0.817
   * - -5
     - -0.223
     - 0.901
     - -0.084
     - 0.813
   * - 0
     - -0.147
     - 0.893
     - -0.046
     - 0.811
   * - 5
     - -0.082
     - 0.888
     - -0.013
     - 0.809
   * - 10
     - -0.027
     - 0.886
     - +0.014
     - 0.808
   * - 15
     - +0.017
     - 0.888
     - +0.037
     - 0.808
   * - 20
     - +0.050
     - 0.893
     - +0.053
     - 0.809
   * - 25
     - +0.072
     - 0.902
     - +0.064
     - 0.811
   * - 30
     - +0.086
     - 0.914
     - +0.072
     - 0.814
   * - 35
     - +0.090
     - 0.930
     - +0.073
     - 0.818
   * - 40
     - +0.083
     - 0.949
     - +0.070
     - 0.823
   * - 45
     - +0.066
     - 0.972
     - +0.062
     - 0.829
   * - 50
     - +0.040
     - 0.997
     - +0.049
     - 0.836
   * - 55
     - +0.005
     - 1.026
     - +0.032
     - 0.844
   * - 60
     - -0.040
     - 1.057
     - +0.009
     - 0.853
   * - 65
     - -0.094
     - 1.092
     - -0.017
     - 0.863
   * - 70
     - -0.156
     - 1.128
     - -0.049
     - 0.875
   * - 75
     - -0.228
     - 1.168
     - -0.084
     - 0.887
   * - 80
     - -0.307
     - 1.209
     - -0.123
     - 0.901
   * - 85
     - -0.392
     - 1.253
     - -0.166
     - 0.915
   * - 90
     - -0.484
     - 1.298
     - -0.212
     - 0.931
   * - 95
     - -0.579
     - 1.346
     - -0.259
     - 0.947
   * - 100
     - -0.674
     - 1.395
     - -0.306
     - 0.965
   * - 105
     - -0.765
     - 1.446
     - -0.351
     - 0.983
   * - 110
     - -0.844
     - 1.499
     - -0.390
     - 1.003
   * - 115
     - -0.898
     - 1.552
     - -0.418
     - 1.023
   * - 120
     - -0.912
     - 1.607
     - -0.424
     - 1.044
   * - 125
     - -0.860
     - 1.662
     - -0.398
     - 1.066

Chosen codes, centred aim
-------------------------

.. list-table::
   :header-rows: 1

   * - Codes
     - Parts
   * - 40 to 47
     - 3
   * - 48 to 55
     - 14
   * - 56 to 63
     - 27
   * - 64 to 71
     - 42
   * - 72 to 79
     - 12
   * - 80 to 87
     - 1
   * - 88 to 95
     - 1

