Trim ladder and its reach
=========================

R_PTAT is a fixed part in series with a ladder of 127 LSB at its ground end.
The tester reads VREF at every code at 27 C and keeps the code nearest its
aim of 1.20055 V (see "The tester's aim" below), so the ladder must reach every part that the process and mismatch
can make, in steps small enough to land within the accuracy rows. This note
explains how the ladder and the npn arrays were sized for that, and what the
drawn ladder reads once its wires are extracted.

Ladder
------

Every resistor of the core is the one rppd unit (w 2 um, l 7.2 um, about
965 Ohm), so R, R_PTAT and the ladder share the same end resistance and TC.
The LSB is a twenty-fourth of a unit (40.2 Ohm). The fixed part of R_PTAT is
13 units in series, then 4 in parallel, then 8 in parallel (13.375 units).

.. list-table::
   :header-rows: 1

   * - Segment
     - Weight
     - Units
     - Switch (sg13_hv NMOS, l 0.45 um)
     - Gate
   * - MSB0 to MSB6
     - 16 LSB
     - one unit beside two in series
     - 45 um, 5 fingers
     - G0 to G6 (TH0 to TH6)
   * - BIT3
     - 8 LSB
     - 3 in parallel
     - 90 um
     - G7 (BN3)
   * - BIT2
     - 4 LSB
     - 6 in parallel
     - 180 um
     - G8 (BN2)
   * - BIT1
     - 2 LSB
     - 12 in parallel
     - 360 um
     - G9 (BN1)
   * - BIT0
     - 1 LSB
     - 24 in parallel
     - 720 um
     - G10 (BN0)

A switch at VDDA shorts its segment. Each switch is sized to the same
on-resistance for every LSB that it shorts, about 1.9 Ohm at 27 C (0.048 LSB),
so the ladder reads ``127 r + code (LSB - r)`` and every code step is the same
0.95 LSB, about 1.08 mV at VREF on the 1.2 V range. The earlier ladder used
one switch size for all four binary segments, which made its steps range from
0.82 to 1.37 LSB. The largest step set the LSB, and the mean step, which sets
the reach, was 40 % lower.

The price of linear steps is that the closed switches carry (127 - code) r of
MOS on-resistance, whose TC is far above the rppd unit's. In LSB they go from
4.89 to 8.21 at code 0 and from 2.43 to 4.07 at code 64 between -40 and 125 C
(``tools/blocksim benches/blocks/trim_switch.sp typical``), the same as the
earlier ladder at those codes. At code 127 every switch is open.

Spread and the npn arrays
-------------------------

The kit draws one area factor with a sigma of 10 % for each npn13G2 instance,
whatever its Nx, and scales IS with it. The untrimmed spread is therefore set
almost entirely by the number of units in Q1 and Q2. Every error of delta-VBE
is PTAT, and it reaches VREF through the same gain as delta-VBE itself, so
the figure of merit is the relative error of delta-VBE:

.. list-table::
   :header-rows: 1

   * - Q1 : Q2 : Q3
     - R
     - sigma of the area ratio
     - relative error of delta-VBE
     - R_PTAT / R at code 64, against 32:4
   * - 32 : 4 : 2 (before)
     - 6 units
     - 5.30 %
     - 2.55 %
     - 1
   * - 128 : 16 : 8
     - 6 units
     - 2.65 %
     - 1.27 %
     - 1.10
   * - 144 : 12 : 6 (built)
     - 7 units
     - 3.00 %
     - 1.21 %
     - 0.90

Four times the units at the same branch current halve the spread, but the
units then run at a quarter of the density, VBE2 falls by VT ln 4 (36 mV), and
R_PTAT must grow by about 10 % to hold the zero-TC point. The output noise
grows with that gain, because the noise of delta-VBE at a given branch current
does not depend on the area ratio. With 128:16:8 the noise bench read 55.6 uV at code 127
at typical and 55.7 uV at fast_hot (schematic, ``signoff sim
signoff/baitrim.toml noise_ends --corner fast_hot --schematic``), and the
crossing at ss, 3.0 V and 125 C would exceed the 60 uV limit there. Raising
the ratio to 12 with 12 units in Q2 gives ln 12 instead of ln 8 for
delta-VBE, so R grows to 7 units for the same 9.5 uA per branch and R_PTAT / R
falls 10 % below that of the original core. Q2 runs at three quarters of the
original density, and the area ratio's error relative to ln 12 is slightly
smaller than that of 128:16. The built core reads 44.0 uV at code 64 at
typical (schematic, ``signoff sim signoff/baitrim.toml noise --corner typical
--schematic``).

Reach
-----

The reach of a corner is how far code 0 and code 127 move VREF below and
above its target at 27 C, counted in sigma of the untrimmed spread. The
schematic reads code 0 at 68.9 mV below and code 127 at 68.0 mV above
1.200 V at typical (``signoff sim signoff/baitrim.toml trim --corner typical
--schematic --samples 0``), with every step between 1.059 and 1.079 mV.

The spread bench draws 100 samples of the whole circuit at code 64 and 27 C on
seeds from 1,000,001, the same draws at every corner, and reads code 0 and
code 127 on the nominal circuit of its corner (until revision 9e0f9aa the model
bench did this). In the ``.ci/run`` of revision
546824d (bgr_core extracted with resistance) the untrimmed sigma is 10.63 mV on
the 1.2 V range (90 % interval 9.52 to 12.04 mV), against the model's 9.60 mV.
The smallest of the four sides on both ranges reaches 6.33 sigma at typical,
5.82 sigma at slow_cold and 5.95 sigma at fast_hot, where code 0 lies 62.1 mV
below 1.200 V and code 127 lies 63.4 mV above it, and the model puts fewer
than 1e-8 % of parts outside the reach.
The earlier core's 18.2 mV spread and 2.5 to 3.4 sigma reach are in R4-2 of
doc/design_review.rst. The spread bench now merges the switch fingers of the
samples' netlist into one device a switch, which draws their mismatch anew
with the same statistics: the same 100 seeds then read 11.06 mV at typical
(90 % interval 9.91 to 12.54 mV) and a reach of 6.10 sigma (``signoff sim
signoff/baitrim.toml spread --corner typical`` on the tree after revision
6ff4e02).

Parts trimmed at the ends of the code range carry the closed switches' TC at
code 0 and none at code 127, and the PTAT gain of the top code. Rows
``end_accuracy_*`` and ``end_drift_*`` hold such a part to the accuracy and
drift limits: the nominal part is swept over temperature at code 0 and code
127, and the PTAT error that brings a real part to that code is taken out in
proportion to absolute temperature, which is the first-order behaviour of an
npn area error (Gupta and Rincón-Mora, "Predicting the effects of error sources
in bandgap reference circuits", Section 3). Rows ``noise_code0`` and
``noise_code127`` run the noise bench at both codes.

Drawn ladder with its wires
---------------------------

The ladder is a strip of eleven tiles along the lower edge of bgr_core, each
segment's resistors directly above its own switch, on wide Metal2 plates and
buses with Metal3 straps and via arrays. Neighbouring tiles share their L node
in the gap between them. R's lower end and R_PTAT's upper end meet at one X
point under the X trunk. bgr_core is extracted with wire resistance, and every
bench of the whole circuit simulates that extraction.

The block bench ``benches/blocks/ladder_sweep.sp`` sweeps every code on the
extracted core in its own surroundings (follower, start-up, range divider,
bias and buffer from their schematics) and reads VREF on the 1.2 V range
(``tools/blocksim benches/blocks/ladder_sweep.sp CORNER``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step, 27 C
     - Falling steps, 27 C
     - Largest step, 125 C
     - Falling steps, 125 C
   * - typical
     - 1.077 mV
     - 0
     - 1.433 mV
     - 0
   * - slow_cold
     - 1.076 mV
     - 0
     - 1.431 mV
     - 0
   * - fast_hot
     - 1.077 mV
     - 0
     - 1.433 mV
     - 0

The earlier layout, with the binary segments' units spread over a 228 um
row on 0.4 um Metal3 lanes and the switches in a cell of their own, read a
largest step of 2.40 mV and 63 steps that did not rise at 27 C at typical
once extracted with resistance (``signoff sim signoff/baitrim.toml trim
--corner typical --samples 0`` on revision 7bb2106 with ``parasitics = "rc"``
on bgr_core). At 125 C the design review read 3.13 mV and 56 such steps on
the same extraction.

The tester's aim
----------------

The trimmed curve of a part peaks near 27 C and falls towards both ends of
the temperature range, because the curvature of VBE is left after the trim.
An aim of 1.200 V at 27 C therefore puts the whole box below the target: the
nominal part at typical, trimmed to 1.200 V, spans -1.11 to 0 mV. The tester
instead aims at the 27 C reading that centres the nominal part's box,

    aim = 1.200 V - (max + min) / 2 of VREF(T) - VREF(27 C),

taken from the transistors' nominal trimmed curve at typical (tools/aim.py on
``signoff sim signoff/baitrim.toml trim --corner typical --samples 0`` at
revision 301f395, bgr_core extracted with resistance): the box centre lies
0.553 mV below the 27 C reading, so the aim is 1.20055 V (``AIM_1V2`` in
model/baitrim_model.py). The model, fitted from the model bench's block runs
at typical, puts the centre of its own trimmed curve 0.633 mV below the 27 C
reading, 0.08 mV from the transistors (``model.trimmed`` on the blocks of
``signoff sim signoff/baitrim.toml model --corner typical`` at revision
9e0f9aa). The trim moves VREF in proportion to absolute temperature, not by a
constant, and with that move the same curve gives an aim of 1.20062 V
(``aim_ptat_v`` of tools/aim.py), 0.06 mV higher, a twentieth of a code step;
the constant was set before this was computed and stays until the next nominal
runs. The aim is used wherever a code is chosen: the trim and
trim_ends benches, the model and the model bench. Every row and figure is
still the error against 1.200 V or 0.600 V.

One aim serves both ranges. The 0.6 V range follows the 1.2 V range at half
the voltage, so it moves by half the aim's offset, 0.28 mV, and its own box
is centred as well. With the same aim and a continuous trim, the nominal
part's box is:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.2 V range
     - 0.6 V range
   * - typical
     - -0.56 to +0.56 mV
     - -0.27 to +0.29 mV
   * - slow_cold
     - -0.73 to +0.59 mV
     - -0.36 to +0.30 mV
   * - fast_hot
     - -0.75 to +0.55 mV
     - -0.36 to +0.29 mV

At slow_cold and fast_hot the curve is wider by about 0.2 mV and not quite
centred, so the aim of typical leaves up to 0.1 mV of offset there. The
tester trims to the nearest code, which adds up to half a step (0.6 mV) of
quantisation at 27 C to each part. doc/trim_spread.rst gives the trimmed
error of the 100 parts of ``make trim-spread`` (typical, trim bench of
revision 4bc5ad0, and again of revision ca3cf73 with every figure the same, extracted core with wire resistance, other cells
schematic) with this aim and with an aim at 1.200 V: \|mean\| + 3 sigma reads 0.167 % on the 1.2 V range (90 %
interval 0.154 to 0.181 %) and 0.192 % on the 0.6 V range with this aim,
against 0.210 % and 0.245 % with the aim at 1.200 V. The goal of 0.15 % on
both is missed. The worst temperature is 125 C, where the parts' 3 sigma is
1.70 mV against 0.89 mV at 10 C: the spread of what the trim leaves over
temperature, not the aim, sets the figure.
