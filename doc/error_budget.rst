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
     - 1.5 mV peak to peak
     - 0.7 mV peak to peak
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
faster with temperature than the rppd unit's. At code 64 seven switches are
closed (three thermometer and four binary). In LSB, which tracks the rppd
unit, their sum goes from 2.44 LSB at -40 C to 4.09 LSB at 125 C, and is
3.05 LSB at 27 C from the single-switch figures below; at code 0 all eleven are closed and the sum goes from 4.90
to 8.22 LSB (schematic, ``tools/blocksim benches/blocks/trim_switch.sp
typical``, which also gives 0.77 LSB for one thermometer switch and 0.185 LSB
for one binary switch at 27 C). The same bench at slow_cold and fast_hot gives
2.45 to 4.23 and 2.44 to 4.00 LSB at code 64. Over the crossings of
doc/crossings.rst (``make crossings``, schematic) the widest swing is at ss
with passives at bcs, 2.98 to 5.13 LSB at code 64, which is 1.3 times the
swing at typical.

One LSB moves VREF by 0.79 mV on average at 27 C (the trim bench's 128
readings, ``signoff sim signoff/baitrim.toml trim --corner typical --samples
0``, bgr_core extracted, other cells schematic, trim deck at reltol 1e-4), and that step scales with absolute temperature like the PTAT voltage
across R_PTAT. Worked out by hand from those figures, the switches leave
-0.37 mV at -40 C and +1.09 mV at 125 C at code 64 after a trim at 27 C, about
1.5 mV peak to peak (7.4 ppm/C by the box method), and about 2.9 mV peak to
peak at code 0. The nominal trimmed drift of the whole circuit at code 62 was
9.1 ppm/C in the same run, so the switches are the largest part of it.

We keep the switch sizes and the segment order. Doubling every switch width
would halve the term, at twice the gate area and gate capacitance on the
switch lines, while the drift rows are met with a wide margin at every corner
(README.md gives the figures of the ``.ci/run`` of a clean clone, bgr_core extracted).
