Error left after trim
=====================

The 27 C trim of R_PTAT takes out every error that is proportional to absolute
temperature: the npn area ratio, the mirror ratio, the resistor ratio, the
resistor tolerance and the spread of the npn saturation current (Gupta and
Rincón-Mora, "Predicting the effects of error sources in bandgap reference
circuits", Sections 3 and 4). What is left sets the trimmed accuracy and the
drift. The table gives each term that the trim leaves, at 3 sigma, worst over
-40 to 125 C. Every term but the last comes from the plan's hand calculation;
the last was measured on the schematic and worked out by hand below.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Term
     - 1.2 V range
     - 0.6 V range
   * - curvature of VBE
     - 1.8 mV
     - 0.9 mV
   * - rppd TC through the VBE term
     - 0.8 mV
     - 0.4 mV
   * - trim step, half an LSB
     - 0.5 mV
     - 0.2 mV
   * - buffer offset after a trim on the 1.2 V range
     - 0.4 mV
     - 0.8 mV
   * - mirror mismatch, the part of its threshold offset that is not PTAT
     - 1.0 mV
     - 0.5 mV
   * - range divider ratio
     - none
     - 0.7 mV
   * - base divider ratio and follower gain error
     - 0.3 mV
     - 0.1 mV
   * - closed ladder switches, TC against rppd, code 64
     - 1.9 mV peak to peak
     - 0.9 mV peak to peak
   * - limit (0.5 %)
     - 6.0 mV
     - 3.0 mV

The first seven terms add to 4.2 mV and 2.7 mV (systematic terms added,
random terms as a root sum of squares). The switch term is systematic and
adds to the drift rather than to the 27 C error, because the trim zeroes it at
27 C.

Closed ladder switches
----------------------

Each ladder segment is shorted by an sg13_hv NMOS whose on-resistance rises
faster with temperature than the rppd unit's. Every switch is sized to the same
resistance for each LSB that it shorts, so at code c the closed switches add
(127 - c) times that resistance. At 27 C it is 0.048 LSB, and between -40 and
125 C it goes from 0.0385 to 0.0647 LSB (schematic, ``tools/blocksim
benches/blocks/trim_switch.sp typical``, where the thermometer and the 1-LSB
switch read the same to four digits). At code 64 the closed switches sum to
2.43 to 4.07 LSB, and at code 0 to 4.89 to 8.21 LSB, as in the earlier ladder
at those codes. At code 127 every switch is open and the term vanishes.

One LSB moves VREF by about 1.13 mV at 27 C (the trim bench's code readings
step by 1.08 mV, which is 0.952 LSB, ``signoff sim signoff/baitrim.toml trim
--corner typical --schematic --samples 0``), and that step scales with
absolute temperature like the PTAT voltage across R_PTAT. Worked out by hand
from those figures, the switches leave about 1.9 mV peak to peak at code 64
and 3.7 mV at code 0 after a trim at 27 C, with opposite tilts at the two ends
of the code range. Rows ``end_accuracy_*`` and ``end_drift_*`` hold a part
trimmed to code 0 or 127 to the accuracy and drift limits at every corner.
