Trim over mismatch samples
==========================

Written by ``tools/trim_spread.py`` from 30 mismatch samples of ``signoff sim signoff/baitrim.toml trim --samples 30 --corner typical``;
do not edit it by hand. Netlist: bgr_core extracted (capacitance), every other cell from its schematic; trim deck at reltol 1e-5. Each sample is trimmed at the code that its own 27 C readings
pick, then swept from -40 to 125 C on both ranges.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Mean
     - Sigma
     - Least
     - Greatest
   * - untrimmed error at code 64, 27 C, 1.2 V range
     - mV
     - 2.308
     - 21.4
     - -28.55
     - 48.21
   * - chosen code
     - 
     - 62.27
     - 26.2
     - 9
     - 103
   * - part that the trim removes
     - mV
     - 2.285
     - 21.4
     - -28.77
     - 47.99
   * - quantisation at 27 C
     - mV
     - 0.02249
     - 0.262
     - -0.4197
     - 0.5687
   * - trimmed error, worst over -40 to 125 C, 1.2 V range
     - %
     - -0.1498
     - 0.0396
     - -0.2395
     - -0.0706
   * - trimmed error, worst over -40 to 125 C, 0.6 V range
     - %
     - -0.1116
     - 0.11
     - -0.2581
     - 0.1235
   * - drift after trim, 1.2 V range
     - ppm/C
     - 9.383
     - 2.16
     - 6.336
     - 15.45
   * - drift after trim, 0.6 V range
     - ppm/C
     - 9.351
     - 2.16
     - 6.287
     - 15.48
   * - largest trim step
     - mV
     - 1.102
     - 0.0542
     - 1.028
     - 1.212
   * - reach of the ladder beyond the untrimmed error
     - mV
     - 33.43
     - 11.9
     - 7.698
     - 50.31
