Design failures
===============

Each entry gives what failed, the run that showed it, the cause and the fix.
Every figure here comes from the schematic unless it names the extracted core
or the model. A figure worked out by hand says so.

Temperature sweep of the core stalls at -40 C
---------------------------------------------

``dc temp`` on the first core deck stopped at its first point with "Timestep too
small" in the npn13G2 instances, at typical (``tools/blocksim
benches/blocks/core_dc.sp typical``, before ``selft=0``). The npn13G2 model
carries a self-heating node, and at a few microamps and -40 C its operating point
did not converge. Self-heating at 6 uA and 1 V is below 0.1 K (worked out by hand), so every npn in
bgr_core has ``selft=0``. The core deck's sweep then runs from 125 C down to
-40 C in 5 C steps at all three corners, and the trim bench's sweeps run up
from -40 C to 125 C (read from both decks).

Output noise above the limit at 6 uA a branch
---------------------------------------------

The noise bench read 59.2 uV at typical and 66.4 uV at fast_hot (10 Hz to
100 kHz, 1.2 V range, against the specification's 60 uV) with 6 uA in each
Brokaw branch and unit resistors of l = 11 um. The resistors' thermal noise and
the mirror's noise both fall as the branch current rises. Each branch now runs
9.5 uA on a unit of l = 7.2 um, and Q3, which only feeds the bias, is halved to
2 units. The same bench then read 45.1 uV at typical and 50.5 uV at fast_hot
(``signoff sim signoff/baitrim.toml noise --corner typical``, and
``--corner fast_hot``), and 45.5 uV at typical once the top level carried its
wire loads. The stretch goal of 40 uV is still missed.

Trim latches lost to a race in the reset path
---------------------------------------------

bgr_ctrl read through ``read_slang`` gave a netlist whose reset latches raced
their own reset in the transistor-level latch bench (``benches/blocks/ctrl_latch.sp``).
Yosys's plain ``read_verilog -sv`` maps the same source without the race, and
``rtl/bgr_ctrl.ys`` uses it.

Latches in an unknown state with VDDD before VDDA
-------------------------------------------------

With VDDD up and VDDA still missing, POR_N rose and the latches took whatever
the unpowered shifters and pins gave. The detector now holds POR_N low while
VDDA is below about 0.7 V too (a VDDA sense on VDDD), shown in
``benches/blocks/vddd_detect.sp`` at typical, slow_cold and fast_hot and in the
sequence bench's ``seq_case`` 1.

Trim bench over its time budget
-------------------------------

The first trim bench loaded each of the 128 codes through the latches in a
transient run and took about 10 minutes for one sample. The code is now a DC
source swept from 0.5 to 127.5, decoded by B-sources into the TRIM pins with
LOAD high, so one DC sweep reads all codes in about 40 s; the ends of the code
range run in one deck. One nominal sample took 80 s at typical
(``signoff sim signoff/baitrim.toml trim --corner typical --samples 0``).

Function bench did not parse
----------------------------

The function bench named its LOAD pin resistor ``Rload``, which clashed with
the 1 MOhm VREF load of the same name in ``benches/pins_code64.inc``. The pin
resistor is now ``Rload_pin``.

Sequence bench stalled at the detector's release
------------------------------------------------

``signoff sim signoff/baitrim.toml sequence --corner typical`` stopped with
"Timestep too small" at VDDD's rise through the detector threshold in
``seq_case`` 0 and 2, and the operating point of ``seq_case`` 3 (gate line at
VDDA, VBG at 0 V by ``.ic``) did not converge. Nodes inside the unpowered gates
had no DC path, and 50 ns steps ran into the detector's 3 ns regenerative
edge (read from the waveform of a hand run of the ``seq_case`` 0 deck). The top level now carries wire loads on its long nets (FRC 40 fF among
them); the sequence deck adds 1 TOhm from every node to ground and steps of at
most 20 ns, and all four cases run.

Start-up bench read its ramp before any analysis
------------------------------------------------

The start-up deck computed its run length from a source that no analysis had
yet produced, and ngspice stopped with "TSTEP is invalid". The deck now runs an
operating point first and reads the ramp from it.

DC runs of the trim bench lost or left their solution
-----------------------------------------------------

The first whole run (``signoff run signoff/baitrim.toml``) lost 12 of 30 trim
samples: at typical with mismatch, the operating point of the code sweep failed
(gmin and source stepping both failed), and one slow_cold sample read 0.531 V
at -30 C in its temperature sweep, between 1.199 V at -35 C and 1.200 V at
-25 C. At that point the core ran (VBG 1.1993 V) while the buffer sat in a
false solution with its input pair cut off; a transient started from that
state returned to 1.199 V within 5 us, so the state does not hold in the
circuit (a hand run of that sample's deck with ``.ic`` on the buffer's nodes).
Both came from the solver: an operating point whose Newton iteration
stopped at ngspice's limit of 100, or a sweep point stopped at 50, fell back to
stepping from scratch. The limits are now 500 for the operating point and 200
for each sweep point (``[spice]`` in ``signoff/baitrim.toml``). With them, two of ten typical
samples still failed in the code sweep, where several shifters flip between
two codes. The trim bench now runs such a deck once more with 1 TOhm from every
node to ground, and says so in its log; the shunts are not used first because
they make the rppd model warn on every iteration and the run two to three
times slower. The trim bench uses KLU. Reading the codes in Gray order passed
the failing typical sample 6 without shunts but took 337 s (a hand run of its
code deck on one thread), and was dropped.

A fault that took 11 minutes to simulate
----------------------------------------

The first planted fault swapped the emitter counts of Q1 and Q2. The function
bench caught it, but the core then has no PTAT operating point and the run took
693 s at typical in the first whole run, a third of the CI budget. The planted fault is now Q1 with 16
units in place of 32, a slip of the same kind: VREF reads 1.053 V on the 1.2 V
range and the row function_typical misses by 12.2% in 52 s (``signoff sim
signoff/baitrim.toml function --corner typical`` on a patched clone), and the
fault check of the ``.ci/run`` of a clean clone caught it in 46 s then (79 s on revision 038218e).

Start-up operating point at slow_cold
-------------------------------------

In the start-up bench VDDA was 0 V at t = 0 while VDDD was up. At slow_cold
the operating point of that state failed gmin and source stepping and
converged only by ngspice's transient fallback, in all eight runs. Adding 1 TOhm
from every node to ground, as in the sequence bench, made the operating point
fail outright on the 1.2 V range. The bench now starts from every node at 0 V
with ``uic`` and needs no operating point; all eight runs at slow_cold settle
within 15.9 us to within 0.43 % of their target (``signoff sim
signoff/baitrim.toml startup --corner slow_cold --schematic`` on revision
038218e).

Trim bench over 100 s for some samples, and readings that depend on the path (open)
-----------------------------------------------------------------------------------

On one thread (``signoff sim signoff/baitrim.toml trim --corner typical
--samples 2 -j 1``) mismatch sample 1 took 106 s and sample 2 took 240 s,
against a budget of 100 s; the nominal run at typical took 80 s. Sample 2's code
sweep fell back to gmin stepping at 32 of its 128 points and took 173 s of the
240. The same sweep with a limit of 1000 iterations a point needed no fallback
but took 505 s (a hand run of that sample's code deck on one thread), and its readings differed from the first by up to 0.35 mV at
codes 4 to 7 and by less than 0.05 mV elsewhere, while every switch gate and
the range select sat at its expected rail in both (read for all 128 codes).
The DC solution of this many-loop circuit is thus certain to about a third of
an LSB, inside the step limit (largest step 1.22 mV against 1.5 mV in the ``.ci/run`` of a clean clone of revision 038218e, bgr_core extracted) and far
inside the accuracy rows, but not better. The tolerance was the cause of the
largest such reading error found (see "Trim readings off by up to 0.86 mV"
below: the trim deck now reads at ``reltol=1e-5``); a sample under 100 s is
still to do.

Three more attempts were made on the extracted core, each a hand run of the
code deck of typical mismatch sample 2 of a whole run (``signoff run
signoff/baitrim.toml``), whose sweep fell back to gmin stepping at 32 of its
128 points and took 154 s:

1. ``gmin=1e-10`` beside KLU: still 32 fallbacks, 175 s.
2. SPARSE in place of KLU: a fallback at 6 of the first points, each taking
   longer; stopped after 200 s without a result.
3. The codes read in Gray order in one DC sweep (the B-sources decode the swept
   index to its Gray code, so one shifter flips per point): 5 fallbacks in the
   first 38 points, then gmin stepping, source stepping and the transient
   operating point all failed at the 39th, with "Timestep too small" in a Q1
   unit.

The logs show why. Before each fallback ngspice reports a singular matrix at a
node of a resistor string or inside an rppd or PSP instance, after the rppd
model warns that its terminal voltage exceeds its bound: the Newton step that
follows a shifter's flip throws nodes far out of range, and the compiled
models limit no step. The DC solution therefore stays path dependent, and the
bench keeps its one retry with 1 TOhm node shunts, which it logs.

To bring a sample under the budget, the two temperature sweeps now run in one
ngspice run, and the sweep of codes 0 and 127 runs only on the nominal run and
on mismatch sample 1 at typical.
In the whole run after the change (``signoff run signoff/baitrim.toml -j 6``,
extracted core, with ten ngspice runs sharing eight cores) the ten typical
samples took 109 to 521 s each; the two fastest had 3 and 9 fallbacks in their
code sweep, the slowest 64, and four needed the retry. A sample on an idle
thread was not timed after the change, so ``trim_sample_time`` stays in
signoff/pending. With the trim deck at ``reltol=1e-5`` (below), the ``.ci/run``
of a clean clone (extracted bgr_core) took 66 to 464 s a sample over the 30 samples of the three
corners, with up to eight runs sharing eight cores: 15 of the 20 slow_cold and fast_hot
samples finished within 100 s, the ten typical ones took 122 to 464 s,
and 7 of the 30 needed the retry with node shunts. A second such run, with the
same figures, took 80 to 502 s a sample, 11 of 20 slow_cold and fast_hot
samples within 100 s, and the same 7 retries. A third took 77 to 532 s a sample,
13 of 20 slow_cold and fast_hot samples within 100 s, and the same 7 retries.

Range change undershoot
-----------------------

A range change from 1.2 V to 0.6 V undershot to 0.50 V (0.49 V at fast_hot).
The follower's only pull-down was MN6's fixed 15 uA, so X slewed ahead of VREF,
cut off the output follower MN5 and overshot while recovering. A replica finger
of MN5 now senses its current, and once that falls below about 60 % of its
working value a 200:1 mirror sinks the difference from VREF. That keeps MN5 in
its loop: the change from 1.2 V to 0.6 V and RST_N on the 1.2 V range now go
no further than their new value (range_excursion 0 % at every corner), and the
change from 0.6 V to 1.2 V overshoots by at most 0.35 % at fast_hot (the
``.ci/run`` of a clean clone, bgr_core extracted, other cells schematic). A first version sensed MN5's
own drain through a PMOS diode and cost 0.7 deg of buffer phase margin at every
corner, because MN5's drain then swung with the signal; the replica finger
gave it back.

Core off with VBG high
----------------------

With the mirror gate line PG and the follower gate N2 at VDDA and the cascode
gate VCASN at 0 V, the follower holds VBG near 2.1 V, the npns saturate and
every collector cascode is off. The start-up device senses only VBG, so it
never fired, and VREF read 0.729 V after 250 us on the 1.2 V range
(``signoff sim signoff/baitrim.toml sequence --corner typical --at
seq_case=4`` on the schematic, before the fix). Nothing drove N2 and VCASN back
in that state. VCASN is now held up by 0.6 uA from bgr_startup, so the
cascodes conduct, pull N2 and PC down and turn the mirror on; the same case
starts in 5.46 us on the extracted core.

Start-up that sensed the mirror current
---------------------------------------

The first repair of that state added a kicker that fired while a copy of the
mirror current (a third of MP1, against a 0.8 uA sink) was low. Alone, in
place of the VBG sense, it oscillated during a 1 ms ramp at slow_cold from
VDDA 0.8 V upwards: each kick made mirror current, the sense released, and the
core, still short of supply, fell back (``tools/blocksim`` on
``benches/blocks/core_start.sp`` with a 1 ms ramp). In the whole circuit the same
ramp stopped with "Timestep too small" at VDDA 1.37 V. Gated by VBG above one
threshold voltage it still took turns with the VBG kicker for about 15 us near
VDDA 1.7 V, and a threshold of two stacked NMOS ranged from 1.36 V (fast_hot)
to 1.83 V (slow_cold), too close to the off state's VBG at slow_cold. The pull-up
on VCASN has no threshold and no hand-over, and replaced it.

Start-up from every node at 0 V stopped at its first step
---------------------------------------------------------

With ``uic`` and VDDD already at 1.2 V at t = 0, four of the eight start-up runs
on the extracted core stopped at the initial timepoint with "Timestep too
small" in an npn13G2 of Q1 (typical, 10 us and 1 ms ramps). The state of every
node at 0 V is not consistent with a logic supply that is already up. VDDD
now rises from 0 V in 100 ns at t = 0, still ahead of VDDA, and all eight runs
settle (``signoff sim signoff/baitrim.toml startup --corner typical``, 10.3 us
at most).

Extracted core slows the transient benches
------------------------------------------

The function bench took 106 s at typical on the extracted core against 39 s on
the schematic (``signoff sim signoff/baitrim.toml function --corner typical``).
Dropping the 38 dummies and merging parallel fingers (``tools/merge_extracted.py``)
left it at 94 to 96 s; without the extracted capacitors it took 68 s (hand runs
of that deck). The extracted netlist that the whole circuit simulates is the
merged one, with ``selft=0`` on every npn as in the schematic: with
self-heating on, VREF read 0.24 mV lower at typical and the temperature sweeps
risk the stall at -40 C met before.

Supply ramps stalled in a Q1 unit
---------------------------------

On the extracted core, three runs stopped with "Timestep too small" in the
same Q1 unit while VDDA ramped through 1.6 to 1.8 V, after the start-up device
had let go: the sequence bench's ``seq_case`` 2 at typical (at 5.41 us) and at
slow_cold on the schematic (7.29 us, with the start-up of the previous revision
as well), and the function bench of the planted divider fault (5.39 us). The
node voltages run smoothly up to that point in a hand run of the failing deck,
and a change as small as 1 fF or a different output step lets the same deck
pass, so the stall is numerical. ``trtol=1`` in ``[spice]`` (timestep control
seven times stricter than ngspice's default) lets the failing function deck run
through, and so do ``reltol=5e-5`` and ``gmin=1e-11``; ``maxord=2`` did not. It
costs about a quarter more time in the transient benches (120 s against 96 s
for the function deck in those hand runs).

Buffer loop gain at the hot crossings
-------------------------------------

The crossings (doc/crossings.rst) show the buffer's DC loop gain at 65.3 dB at
ss, 125 C, 3.0 V, with the passives at either end, against the 66 dB that the
plan asks of the output stage; every other corner reads 70 dB or more. The
gain error is then 0.65 mV on the 1.2 V range, which the trim removes at 27 C
and which moves the trimmed VREF by a small part of that over temperature. No
row of the specification reads the loop gain, and buffer_pm and noise hold at
that crossing (66.3 deg, 56.1 uV against 60 uV), so the output stage is left
as it is and the figure is recorded here.

Core loop bench stalled at fast_hot
-----------------------------------

In a clean-clone run of CI, the operating point of ``benches/core_alone.sp``
(bgr_core alone, loaded by bgr_follow, the switches, the start-up, the range
divider and the buffer with its bias) failed gmin and source stepping at
fast_hot once the buffer carried its sink boost, and ngspice's transient
fallback ran for over ten minutes. The same deck with 1 TOhm from every node
to ground, or with ``.nodeset`` on VREF, VBG, VIN, PG and N2, converged at
once and read 86.51 deg; without either, a longer iteration limit (1000) did
not converge in 150 s. The deck now sets ``rshunt=1e12``, as the sequence bench
does.

Trim readings off by up to 0.86 mV (fixed)
------------------------------------------

In the 30-sample run at typical (``signoff sim signoff/baitrim.toml trim
--samples 30 --corner typical`` with the trim deck at 1e-4, bgr_core extracted,
before the fix below), sample 29 read a step of
1.39 mV from code 79 to 80 and -0.02 mV from code 81 to 82, so
``trim_monotonic`` read 1 for that sample. Separate operating points of the same
sample at codes 79 to 83 (hand runs of its code deck) read the same 1.39 mV with
ngspice's ``reltol`` of 1e-4 and put code 81 0.86 mV below the sweep's reading.
With ``reltol=1e-6`` the same operating points read 0.84, 0.71, 0.83 and
0.71 mV for the four steps, as the ladder should. The readings of this
many-loop circuit are thus certain only to a few tenths of a millivolt at the
tolerance the benches use, which is also the path dependence noted above.
Sample 29 lies outside the ten samples that CI runs, and every one of those
met the step and monotonicity rows.

Two tolerances were tried in the trim deck alone, each first on mismatch
samples 1 and 2 at typical (``signoff sim signoff/baitrim.toml trim --samples 2
--corner typical``, both samples at once on two threads; bgr_core extracted,
every other cell from its schematic, as in every run of this section):

- ``reltol=1e-6``: 236 s against 223 s at 1e-4, but the code sweep of sample 1
  failed from scratch and converged only on the retry with node shunts, whose
  log grew to 45 MB of model warnings. Not taken: the sweep must converge from
  scratch.
- ``reltol=1e-5``: 219 s, both code sweeps converged from scratch, and every
  figure read as at 1e-4 to the printed digits. In the 30-sample run at typical
  (the same command with ``--samples 30``, 1512 s on eight threads) sample 29
  read 0.84, 0.70, 0.84 and 0.71 mV for the steps from code 79 to 83, within
  0.01 mV of the separate operating points at 1e-6, ``trim_monotonic`` read 0
  in all 30 samples and the largest step 1.21 mV. Ten of the 30 code sweeps
  still needed the retry with node shunts (``trim_sample_time``).

Fix: the trim deck sets ``reltol=1e-5``; every other bench keeps 1e-4.
doc/trim_spread.rst is written from that 30-sample run.

Core start time printed in seconds under a microsecond label (fixed)
--------------------------------------------------------------------

``benches/blocks/core_start.sp`` echoed ngspice's ``tsettle``, a time in
seconds, as ``tsettle_us``, so the two core_start tables of doc/crossings.rst
read values such as 2.226e-06 where 2.226 us was meant (seen by reading the
table against the bench). The bench now scales the figure by 1e6 before it
prints it (``tools/blocksim benches/blocks/core_start.sp typical`` reads
``tsettle_us = 2.22602``), and doc/crossings.rst was written again by
``make crossings``. No row of sign-off reads this figure.

The first rerun of ``make crossings`` in a fresh checkout failed all 30 runs of
ctrl_latch and top_noise: both benches include ``build/bgr_ctrl.spice``, which
the target did not make (``Could not find include file``). The target now
depends on it, and ``tools/crossings.py`` now exits 1 when any run failed, and
still writes the document with the failed runs marked (tested in
``tests/test_crossings.py``).

Noise stretch goal of 40 uV missed (open)
-----------------------------------------

The noise row reads 50.8 uV at fast_hot against the stretch goal of 40 uV
(``.ci/run`` of a clean clone, bgr_core extracted; 50.89 uV with every cell on
its schematic, ``signoff sim signoff/baitrim.toml noise --corner
typical,fast_hot,slow_cold --schematic``, which reads 45.48 uV at typical and
41.24 uV at slow_cold). The device shares that the same run lists at fast_hot
put 95.5 % of the noise power in bgr_core: 29 % from the body thermal noise of
its rppd units (nearly all from the six units of R), 26 % from the collector shot noise of the
npns, 24 % from the channel noise of the mirror MP1 and MP2, 10 % from their
flicker noise and 6 % from their gate-induced noise. The buffer gives 3.4 %
(9.3 uV) and the follower's divider 0.8 %. Every core term falls roughly as
one over the square root of the branch current, so the goal asks for about
1.7 times the current.

Three attempts were made, each in a scratch copy of the sources and on the
schematic of every cell, with the noise bench at typical, fast_hot and
slow_cold and the supply bench at typical as above:

1. The rppd unit shortened from l = 7.2 um to 4.4 um, so every ratio stays
   and each branch runs 1.65 times its current: 40.47 uV at fast_hot,
   36.03 uV at typical, 32.67 uV at slow_cold. The bias of the buffer, fed
   from Q3, rose with it, and the supply current read 140.4 uA against the
   limit of 120 uA. VREF at code 64 read 1.45 % high at typical (function
   bench), because VBE rises with the current, so R_PTAT would have to be
   set again.
2. The same, with bgr_bias's input device widened from 2.5 to 4.1 units so
   the buffer keeps its current: 40.76 uV at fast_hot, 36.25 uV at typical,
   and 114.4 uA of supply current (the supply deck started from 0 V with
   ``uic`` in the scratch copy, because its operating point failed).
3. The same, with the mirror MP1, MP2 and MP4 at half their width, for less
   channel noise: 40.83 uV at fast_hot and 35.95 uV at typical, no better,
   while the mirror's matching area halves.

From attempts 1 and 2, the core's noise falls as the current ratio to the
power of about -0.46, and the supply current grows by about 37 uA for each
unit of the ratio. Meeting 40 uV at fast_hot thus needs a ratio near 1.8 and
about 120 uA at typical, the specification's limit. The shorter unit also
makes each closed ladder switch larger against the LSB: a thermometer switch
reads 1.23 LSB against 0.77 LSB, and the switch drift at code 64 grows from
2.44 to 4.09 LSB into 3.89 to 6.56 LSB over -40 to 125 C
(``tools/blocksim benches/blocks/trim_switch.sp typical`` with the shorter unit
and 39.6 uA), so the switches would have to grow too. An RC filter at the
buffer's input would cut the white noise instead, but with a corner near
20 kHz its time constant of 8 us would cost about 37 us to settle within 1 %,
against the start-up row's 50 us and the range-change row's 20 us (worked
out by hand). The circuit stays as it is and ``noise_stretch`` stays in
signoff/pending with its best figure.

VBE fit off by 2.7 mV
---------------------

The first fit of VG0 and eta to one npn unit's VBE from -40 to 125 C (the
model's block deck at typical, run by hand on the netlists of revision ce8a400)
left a residual of 2.7 mV, with VG0 at 0.873 V and eta at 8.3, far from the kit's
figures. The fit held the curve through its 27 C point, but the sweep's grid in
5 C steps has no 27 C point, so it was anchored at the 25 C reading. The fit is
now anchored at the grid point nearest 27 C, and VBE at 27 C comes from the
fitted curve. It gives VG0 0.983 V and eta 4.01 with a residual of 0.079 mV at
typical (model bench, ``signoff sim signoff/baitrim.toml model --corner
typical``).

Model noise twice the transistors' shot noise
---------------------------------------------

The first noise model put 56.2 uV at typical (model bench run by hand on the
netlists of revision ce8a400, bgr_core extracted) against 45.4 uV from the noise
bench (``signoff sim signoff/baitrim.toml noise --corner typical``, extracted
core, other cells schematic), half of it npn shot noise. It referred each collector's shot noise to
the pair as a mirror error, which also sends the extra current through Q2's
and Q3's emitters into R_PTAT. A collector's shot noise flows out of its own
emitter instead, so it acts on the pair as an area error. With that change the
model reads 43.3 uV at typical, 4.6 % under the bench (both again in the
``.ci/run`` of revision 635d2fc).

Follower lost its operating point in the mismatch runs
------------------------------------------------------

The model bench's mismatch runs took the follower's offset from an operating
point of the follower alone. At reltol 1e-7 and again at 1e-6 some samples
settled with VREF at 0.85 V or 1.07 V for a 1.2 V input (sample 2 at
slow_cold, sample 4 at typical, in ``signoff sim signoff/baitrim.toml model
--corner typical,slow_cold,fast_hot`` on the extracted core), which the bench
refused. The follower's runs
now ramp VDDA from 0 V to the corner's supply in a DC sweep and read the last
point. In the ``.ci/run`` of revision 635d2fc every sample at the three
corners passed the bench's own check, a reading within 20 mV of the input.

Untrimmed spread of the model under the samples'
------------------------------------------------

With the pair's draws split into an area ratio and a saturation current, each
from 8 samples, the model gave an untrimmed sigma of 8.2 mV at typical (model
bench, ``signoff sim`` at typical on the extracted core), against 21.4 mV from
30 trim samples (doc/trim_spread.rst, extracted core). Q2's draw acts on the area
ratio, on VBE2 and on Q3's share of R_PTAT together, so the two terms were not
independent, and Q3's own draw was missing. Each npn array's saturation current
is now a source of its own, Q3's included, from 20 samples, and the model gives
16.4 mV at typical (model bench in the ``.ci/run`` of revision 635d2fc). Eight
seeds of the core alone on its schematic read 16.9 mV
(``tools/blocksim benches/blocks/core_dc.sp typical --seed 1`` to 8), and eight
seeds of the extracted core in the same deck read 8.1 mV, so eight samples fix
a sigma only to within a factor of two. The ten trim samples of that CI run
read 24.0 mV at each corner against the model's 16.4, 12.7 and 21.9 mV. The
rest of the gap is not explained, and the datasheet gives the model's spread as
a lower estimate (open).

A layout fault that the model could not see
-------------------------------------------

The first choice for the fault that moves a model figure was a ladder segment
drawn with two of its four units, a patch to ``layout/bgr_core.py``. Applied to
a copy, ``make build/pex/bgr_core.spice`` stopped, because ``signoff extract``
refuses a layout that fails LVS, so no bench could simulate it. The fault is a
slip in the schematic of the ladder switches instead (thermometer switches
6 um wide in place of 60 um), which the model's ladder fit sees; under it the
model's largest step read 3.09 to 3.19 mV at the three corners against the
1.5 mV of row model_trim_step (fault run of the ``signoff run`` of revision
e68c9fb).


Drawn ladder that did not trim with its wires extracted
-------------------------------------------------------

Extracted with resistance, the earlier bgr_core read a largest step of 2.40 mV
and 63 steps that did not rise at 27 C at typical (``signoff sim
signoff/baitrim.toml trim --corner typical --samples 0`` on revision 7bb2106
with ``parasitics = "rc"`` on bgr_core), where the capacitance-only
extraction read 1.095 mV and none. The binary segments' parallel units were
spread over the whole resistor row on 0.4 um Metal3 lanes of 22 to 49 Ohm,
against an LSB of 30 Ohm, and the switches sat in a cell of their own. The
switches are now in bgr_core, each segment in a tile directly above its own
switch on wide plates with via arrays, and both configurations simulate the
extraction with resistance (doc/trim.rst).

Four times the npn units raised the noise
-----------------------------------------

With Q1:Q2:Q3 128:16:8 at the same 9.5 uA a branch, VBE2 fell by 36 mV and the
fixed part of R_PTAT had to grow from 13.25 to 14.125 units to centre code 64
(``signoff sim signoff/baitrim.toml trim --corner typical --schematic
--samples 0``). The noise grows with R_PTAT / R, and the noise bench read
55.6 uV at code 127 at typical and 55.7 uV at fast_hot (``noise_ends``,
schematic), so the crossing at ss, 3.0 V and 125 C would pass 60 uV. The ratio
went to 12 (144:12:6) with R of 7 units, which keeps the branch current and
lowers R_PTAT / R by 10 % against the earlier core. The noise bench then read
44.0 uV at code 64 at typical (``signoff sim signoff/baitrim.toml noise
--corner typical --schematic``).

KLU lost the operating point on the extraction with resistance
--------------------------------------------------------------

The trim bench's code sweep with KLU needed gmin stepping at most codes and
stopped with "Timestep too small" at code 6 of typical mismatch sample 2, and
the core's own code sweep (``benches/blocks/ladder_sweep.sp`` with KLU, seed 2)
stopped at code 1, where SPARSE ran all codes in 65 s. The buffer and supply
decks also lost their operating point with KLU at typical. DC decks and the
AC decks keep SPARSE, and KLU stays only in the transient decks of the whole
circuit (function, start-up, sequence, range step, shifter stress), where it
cut a 60 us transient from 100 s to 33 s on the extracted core (same deck,
``rusage``: the factor time fell from 58 s to 6 s).

Node shunts that moved VREF
---------------------------

The trim bench reran a DC run that failed from scratch with 1 TOhm from every
node to ground. On the extraction with resistance the base net alone has
hundreds of pieces, and those shunts moved VREF by about 40 uV, so the bench's
own check that a code reads the same in the sweep run as in the code run
failed on typical mismatch samples 1 and 2. The shunts are now 1 POhm, and the
same sample then read the same within 0.04 uV.

Code sweep aborted at carries
-----------------------------

In code order a carry changes up to eleven switch lines in one DC step, and
with the larger npn arrays the latches and shifters often needed gmin stepping
there; typical mismatch sample 2 stopped at code 28 on the schematic core.
The trim bench now reads the codes along a walk that changes one switch line a
step (``benches/pins_walk.inc``): the three MSBs count up and the four LSBs run
a reflected Gray code. The same sample then read all 128 codes
(``ngspice`` on that sample's deck, schematic core).

A floating dummy in the extraction
----------------------------------

The end dummies of the matched resistor row have both ends joined and float.
With their devices dropped, their nets kept only wire resistors and
capacitors, and every whole-circuit run warned of a singular matrix there.
tools/merge_extracted.py now gives such a net 1 TOhm to VSS, as Magic does for
a floating node.

An operating point from the transient fallback
----------------------------------------------

In the ``.ci/run`` of revision 6c68b04, slow_cold mismatch sample 1 read
0.348 V at -30 C on the 0.6 V range and 0.600 V at every other temperature, so
rows accuracy_0v6 and drift_0v6 read -41.9 % and 2552 ppm/C. ngspice had lost
that point to gmin and source stepping and took the state that its transient
fallback settled in. In the same run the model bench's spread lost the nominal
operating point at slow_cold on KLU. The trim bench now treats a run that
needed the transient fallback as failed and reruns it with 1 POhm node shunts,
and the spread reruns such a run on SPARSE with the same shunts.

Operating points of the power-up benches at zero supply
-------------------------------------------------------

function, range_step and ls_stress ramp both supplies from 0 V but ran ``tran``
without ``uic``, so ngspice first solved a point with both supplies at 0 V,
where the switch gate lines G0 to G10 have no DC path (a singular matrix at a
G1 piece). At slow_cold that point came only from the transient fallback.
They now start from every node at 0 V with ``uic``, as the start-up bench
does; the supply bench also gets VDDD from 0 V in 100 ns and KLU. None falls
back at typical, slow_cold or fast_hot (``signoff sim signoff/baitrim.toml
BENCH --corner CORNER`` on the tree after revision 4736150).

The sequence bench's cases 3 and 4 start with the supplies up and the core
held off. In that state every analog branch is off: the mirror's cascode
nodes, the bias lines and the buffer's inner nodes sit between devices that
are off and are held only by the PSP model's 1 fS, and the operating point
failed every method without the 1 TOhm node shunts, on the extracted and on
the schematic core. The shunts had set those nodes arbitrarily (the buffer's
tail read 2.64 V with 1 TOhm and 0.91 V with 10 TOhm) and moved VREF by about
18 uV. The deck now states the whole resting state with ``.ic``, each node at
the rail that its off branch leaves it at, and has no shunts; the operating
point converges by gmin stepping at all three corners. core_alone.sp (the
bgr_core configuration's loop bench) replaces its shunts with a ``.nodeset``
on VBG, VIN, VREF, PG and N2; core_pm moves by at most 0.002 deg.

Transient benches at one print step
-----------------------------------

With no largest step given, ngspice limits every step to the print step
(50 ns, or 20 ns in the sequence bench), and 77 % of the run time is device
evaluation, so the cost follows the number of points: the function bench
took 9006 points and 118 s at typical. A limit of 1 us (tramp/200 on the long
start-up ramps) cut it to 56 s, the start-up bench to 223 s and the sequence
bench to 178 s at typical. Against a run at 10 ns steps the overshoot rows
now read about 0.04 % of the target high (range_excursion of step case 1
0.1847 % against 0.1454 %), far inside their limits. ``trtol=1`` stays in
``[spice]``: 7 costs a third less but moved a base-current peak by 7 % and a
settling time by 20 ns.

Noise of the whole circuit at a crossing from a false state
------------------------------------------------------------

``benches/blocks/top_noise.sp`` ran at ngspice's default tolerance (reltol
1e-3). At code 0, ss, passives bcs, 3.0 V and -40 C its operating point came
from the transient fallback and read 261.7 uV. With the sign-off's
``reltol=1e-4 itl1=500 itl2=200`` it converges and reads 31.38 uV
(``tools/blocksim build/crossings/top_noise_code0.sp ss_bcs_cold``).
tools/crossings.py now fails a run whose log shows the fallback.

Wires of a few milliohms and floating rppd bodies in the extraction
--------------------------------------------------------------------

The extraction with resistance held 106 wire resistors under 0.1 Ohm (down to
2 mOhm, mostly between via pieces of the G lines) and 101 rppd body nodes and
two dummy nets that only capacitors and Magic's 1 POhm ties reached.
tools/merge_extracted.py now joins the wires under 0.1 Ohm (the largest
carries the ladder's 24 uA and drops 2.4 nV) and ties each such island into
the node of its largest capacitance. The drawn core still passes LVS and its
loop bench (``signoff run signoff/bgr_core.toml``, 84.57 deg at fast_hot as
before). Separate operating points at reltol 1e-6 at codes 79 to 83 and on both
sides of every thermometer boundary (``tools/op_check.py`` on typical mismatch
sample 1, with the extraction merged before and after) read VREF 15 to 18 uV
lower after; every step between those codes moves by at most 1.3 uV, except
the step from code 15 to 16, which grows from 1.1117 to 1.1247 mV. On the
merged extraction the trim bench's walk (reltol 1e-5) reads the same 17 codes
within 0.002 uV of those operating points.

Steps of the trim walk that Newton cannot take
----------------------------------------------

Each step of the trim bench's walk flips one latch and one level shifter, and
ngspice often cannot take that step from the previous point: in ten typical
mismatch samples (``signoff sim signoff/baitrim.toml trim --corner typical
--samples 10`` on revision 301f395) the walk fell back to gmin stepping at 1 to
11 of its 129 steps, and in one sample gmin and source stepping both failed at
the first point. Each fallback costs about 2,000 Newton iterations, about as
much as the whole first operating point, so a sample takes 90 to 250 s.

We found the cause to lie in the coupling and in the solver, not in the
circuit's states. With the switch gates driven by ideal sources and the
shifters left to flip on their own, the same walk takes a few iterations a
step, and the ideal gate lines can even step to 1 kV and back without a
fallback; the logic and shifters alone walk all 129 steps at about 29
iterations a step with none. Together, a step that fails from the previous
point in one netlist order passes when the analog instances come first in
``baitrim_open``, while other steps then fail. ngspice factors the matrix
with fresh pivots only at the first iteration of an analysis or after a zero
pivot, and refactors every later iteration with those pivots (KLU's
``klu_refactor``), so the numerical quality of each solve depends on the
state in which the pivots were picked. Before each fallback the logs show the
rppd model warning that its terminal voltage is far out of range and a
singular matrix inside an rppd or PSP instance.

Attempts, each on the failing step 5 to 6 of typical sample 4 or on whole
walks of the failing samples (hand runs of the bench's own decks):

1. A limit of 1000 iterations a step: the failing steps still failed, and a
   whole walk took 29,045 iterations against 12,996.
2. SPARSE with ``pivrel=0.1``: 3 to 5 fallbacks a walk, as with KLU.
3. The pins moved in four sub-steps a code: more fallbacks, and the
   transient fallback twice in ten codes.
4. Each code solved as a separate operating point with ngspice's node
   damping: every point needed gmin stepping, because an operating point
   refactors with new pivots at its first iteration, where the matrix of the
   buffer's mirror (MP5's internal source node) is singular.
5. ``gmin=1e-10``, a copy of the kit with the MOS gate current or the impact
   ionization turned off (diagnosis only): the step still failed.

Revision cf0e4ca kept ngspice's gmin stepping at such steps with the
transient fallback and source stepping off (``optran 1 1 0 0 0 0``), resumed a
walk that gmin stepping could not take from the last step it solved, every net
held there by a ``.nodeset``, in chunks of eight steps, and started a step that
even such a chunk could not reach from a power-up transient at that step. In
its ``.ci/run`` eight of ten typical samples resumed, up to 19 times, four
started a step from a power-up, and a sample took up to 1,168 s.

The steps that fail are nearly all the steps where a switch line rises. Over
the 100 parts of ``make trim-spread`` (typical, the trim bench of revision
4bc5ad0), 2,416 of the 2,517 steps that Newton could not take from the step
before raised a switch line to VDDA (a code bit cleared, so the walk's code
went down), 42 lowered one and 59 were the range step; in typical sample 7 of
``signoff sim signoff/baitrim.toml trim --corner typical -j 8`` all 34 did.
In this walk only the four binary lines rise (the thermometer lines only
fall), and a rising step failed in 37 % (G9, G10) to 61 % (G7) of the cases:
more often the larger the segment that the switch shorts. A rising line is
pulled up only by its shifter's cross-coupled 0.5/2 um PMOS once the 4/0.45 um
pull-down has let go, so on its way the line passes through a state where
neither conducts and only gmin holds it, and nothing bounds a Newton step
there; a falling line is pulled down by the strong NMOS directly. That is our
reading of the shifter's netlist and of the logs, which show the rppd bound
warnings and singular matrices before each failure; the Newton iterates
themselves were not printed. The shifters stay as they are, so the bench works
with this:

* Gmin stepping is off in the walk too (``optran 1 0 0 0 0 0``): a step that
  Newton cannot take from the step before ends the sweep after about 200
  iterations instead of 2,000.
* The walk then starts again at that step, held by a ``.nodeset`` of every
  net: the analog nets at the step before, and bgr_ctrl, the nets that it
  drives and each shifter at their levels at the new step, from a walk of
  bgr_ctrl alone over all 129 steps (``walk_logic.sp``, a few seconds). So held,
  the step converges in about 40 iterations, and the walk goes on from it.
  Its first reading must sit within 5 mV plus 2 mV a code of the step before,
  which keeps out the other operating point near 1.67 V.
* The first point is the designer's analog nodeset (``benches/start_point.py``)
  with the logic at step 0, 39 to 53 iterations.

With these (extracted core with wire resistance, other cells schematic), no
walk of the whole circuit used gmin stepping, a power-up
start or the transient fallback (the walk of bgr_ctrl alone still solves its
first point by gmin stepping, 810 iterations of a small circuit) (``signoff sim signoff/baitrim.toml trim --corner CORNER -j 8`` on
revision 4bc5ad0, eight samples in parallel): typical samples started again
1 to 43 times and took 75 to 365 s (2,264 user seconds for ten), slow_cold 0 to
6 times (883 s for ten) and fast_hot once or twice, at the range step (790 s
for ten), against 103 to 1,168 s a typical sample before. In the ``.ci/run``
of revision 7976424 a typical sample took 80 to 383 s with 1 to 45 starts, a
slow_cold one 70 to 131 s and a fast_hot one 68 to 81 s; the 100 parts of
``make trim-spread`` started again 2 to 53 times each. The time per sample
stays in signoff/pending (``trim_sample_time``). A walk's step that
flips no line takes 2 iterations; a step that flips one takes about 50, the
logic's own flip about 29 of them, at about 5 ms an iteration. A start costs a
circuit load (1.4 s) and about 40 iterations, and a failed step about 200
iterations (ngspice runs at least 100 iterations before it gives a DC step up,
and as many again from the nodeset). The readings are the same operating
points as before: the walk's Newton tolerance and its solver are unchanged.

A second operating point with VBG near 1.67 V
---------------------------------------------

A DC solution taken from the end of a 300 ns transient at walk step 6 of
typical mismatch sample 4 converged with VBG at 1.668 V, N2 at 2.85 V, PG at
2.13 V and VREF at 1.649 V, against 1.152 V for VBG in the walk. The circuit
does not rest there: a transient started from that solution (``.ic`` on every
net, no ``uic``) left it within 10 ns and settled at the normal point, VBG
1.1499 V, within 5 us. It is an unstable equilibrium of the DC equations that
a Newton iteration can still converge to, which is one more reason the trim
bench checks each reading against its neighbours and the pins. The start-up
and sequence benches, which start from 0 V and from VBG at 2.1 V, reach the
normal point at every corner.

Spread and model benches solved from nothing
--------------------------------------------

Each of the spread's eight nominal operating points took about 2,800
iterations of gmin stepping from nothing, and at slow_cold and fast_hot it fell
back to a transient and was rerun on SPARSE with node shunts. The trim logic,
the twelve shifters and the follower's folding nodes have no defined start; a
DC walk through the states still needed gmin stepping at half its steps. The
spread bench now solves one state from nothing and starts every other from a
nodeset whose logic comes from a run of bgr_ctrl alone, at 17 to 42
iterations. Its samples are read on the 0.6 V range first and pulled to the
1.2 V levels and let go (33 to 40 iterations; the other direction needed gmin
stepping at slow_cold). In the block decks the two followers took 2,200
iterations of gmin stepping beside the ladder's wire network; they now run in
a deck of their own, and the 40 mirror copies of the block mismatch start from
a nodeset 0.9 V under VDDA (43 iterations against 548 at slow_cold). Runs:
``signoff sim signoff/baitrim.toml spread --corner CORNER`` and ``ladder``
on the tree after revision 6ff4e02.

The one state still solved from nothing failed on another machine
-----------------------------------------------------------------

The ``.ci/run`` of revision cc645f1, on the machine that runs CI, ended in
SIGNOFF FAIL after 1,395 s: at slow_cold the spread bench's nominal state at
code 64 on the 1.2 V range (``spread_64_1v2.sp``), the one state it still
solved from nothing, found its operating point only by the transient fallback,
and the bench stopped, as it must. On this machine the same deck converged by
gmin stepping in 2,204 iterations, and from the designer's analog nodeset
alone (the trim bench's start) still needed gmin stepping, in 1,740; a point
that needs gmin stepping here can fall through to the fallback where the
arithmetic differs slightly. The cause is the same as for the other states: the
latches, the decoder and the shifters have no start. That state now starts from
the designer's analog nodeset (``benches/start_point.py``, shared with the trim
bench) and the logic's own levels from the run of bgr_ctrl alone, and converges
in 53 iterations with no gmin stepping at slow_cold and 41 at typical (hand
runs of the bench's deck, then ``signoff sim signoff/baitrim.toml spread
--corner slow_cold`` on revision df71d56, extracted core with wire resistance
and other cells schematic, which reads the same spread, 11.07 mV, and reach,
5.61 sigma). The trim bench's code sweeps (``trim.sweep``, used by trim_ends and
the model bench) were started the same way, and codes 0 and 127 of trim_ends
took 49 iterations; but in the ``.ci/run`` of revision 6945bac code 65 of the
model bench at typical then failed every way ngspice has (a singular matrix
in the follower's divider at the first iteration, then gmin stepping, true
gmin stepping and source stepping, 10,296 iterations), where the designer's
analog nodeset alone converges by gmin stepping. Started from the analog
nodeset alone again, the ``.ci/run`` of revision 4d96252 failed at code 127 of
trim_ends at fast_hot (gmin and source stepping both failed), and at typical
the same code read 40 uV apart between its start and its own sweep, over the
bench's 20 uV check. A code without a walk now tries three starts in turn:
the analog nodeset with the logic's levels, the analog nodeset alone, and the
end of a 20 us power-up transient at the code (``trim.start_choices``). In
the ``.ci/run`` of revision 7976424 code 65 of the model bench at typical took
the second and every other code the first. Why holding the logic's levels
breaks code 65, and why the analog start alone breaks code 127 at fast_hot,
was not found.

The deck benches' operating points by gmin stepping
---------------------------------------------------

The noise, psrr, buffer and core_loop decks each solved their operating point
at code 64 from nothing, by gmin stepping: the noise deck at typical took 2,440
iterations, 26 of its 29 s (a hand run of the deck of the ``.ci/run`` of
revision cc645f1), and psrr and buffer solve a second one on the 0.6
V range. Held by the designer's analog nodeset alone it still needed gmin
stepping (2,776 iterations), as the spread's first state did; held by every
net's level it took 59. ``tools/start_nodeset.py`` (run by ``make``) now solves
the whole circuit at code 64 on both ranges at slow_cold and typical, from the
designer's start with the logic's own levels at 27 C and then by a DC sweep
to the corner's temperature (solved at -40 C directly, slow_cold needed gmin
stepping), and writes every net's level against the rails into
``build/start_code64.inc`` and, with baitrim_open's names, ``_open.inc``. With
them, none of the four decks used gmin stepping at typical or slow_cold, and
each run took 11 to 19 s (``signoff sim signoff/baitrim.toml BENCH --corner
CORNER`` on revision 3f65b29, extracted core with wire resistance and other
cells schematic), with the same figures (noise 44.296 uV at typical, psrr
58.56 dB at slow_cold). At fast_hot (3.6 V, 125 C) the noise
deck still needed gmin stepping from its own corner's levels, with KLU as with
SPARSE, from the analog levels alone and from the logic's alone, while the
generator's run reached the same point from 27 C by the temperature sweep;
and with the levels held, gmin stepping itself slowed down: the operating point
alone, run by hand from the fast_hot noise deck, took 293 s for 1,977
iterations on SPARSE (136 s on KLU) against 20 s for 1,952 with no
``.nodeset``. The decks therefore include the file below
3.45 V only, and at fast_hot solve as before. Why the direct operating point at
125 C fails from its own solution was not found.

Trimmed accuracy over 100 parts above its goal (open)
-----------------------------------------------------

``make trim-spread`` (100 parts at typical, mismatch only, trim bench of
revision 4bc5ad0, and again of revision ca3cf73 with every figure the same, extracted core with wire resistance and other cells
schematic) reads \|mean\| + 3 sigma of 0.167 % on the 1.2 V range and 0.192 %
on the 0.6 V range with the centred aim, against the goal of 0.15 %. The
worst point is 125 C: the mean there is only -0.30 mV, but the parts' 3 sigma
grows from 0.89 mV at 10 C to 1.70 mV, so what sets the figure is the spread
of the trimmed curve's slope between parts, which one trim at 27 C cannot
remove. Attempts, each on the same 100 parts:

1. The aim at 1.200 V: 0.210 % and 0.245 % (the box sits below the target).
2. The centred aim of 1.20055 V (doc/trim.rst): 0.167 % and 0.192 %.
3. The aim of 1.20062 V that the trim's proportional move gives (tools/aim.py,
   worked out, not run over the parts): 0.06 mV, a twentieth of a step, cannot
   move a 3 sigma of 1.70 mV at 125 C.

The remaining lever is in the design, a smaller spread of the untrimmable
slope (the rppd TC through VBE2 and the closed switches' TC, doc/trim.rst), and
none has been tried. The goal stands in signoff/pending (``trim_spread_goal``).

Model and transistors on different aims
---------------------------------------

Once the model chose its code by the tester's aim, the model bench still chose
the transistors' code by 1.200 V: at fast_hot the model took code 69 and the
transistors code 68, and agree_mv read 1.148 mV. Both now use the aim and read
0.506 mV at fast_hot (``signoff sim signoff/baitrim.toml model --corner
fast_hot``); 0.54 mV is the worst in the ``.ci/run`` of revision cf0e4ca.

The sign-off's cost above 7,200 core-seconds (open)
---------------------------------------------------

The ``.ci/run`` of a clean clone of revision ca3cf73 took 7,892 core-seconds
and 19.8 minutes on 8 cores (doc/cost.rst, "The run of revision ca3cf73"),
against the target of 7,200; that of revision 7976424 had taken 6,917. No
circuit changed between the two, and the benches that rose most (function,
startup, sequence, range_step and noise_ends, 16 to 49 %) did not change
either; the trim bench, which did, rose 8 %. So most of the difference is the
speed of the machine, which neither run measured, and the earlier run's
margin of 283 core-seconds was too small to hold on another machine. The
``.ci/run`` of revision adcd43a, with the same circuit and benches as
ca3cf73, took 9,613 core-seconds on the same machine two hours later, every
bench slower (25 % in all) with the same walk starts. What costs most is
still the trim bench (4,077 of the 7,641 bench-seconds), and in it the typical
samples (89 to 349 s each), whose walks start again at the steps that Newton
cannot take ("Steps of the trim walk that Newton cannot take"). Attempts, each
with the run that showed it (doc/cost.rst):

1. The first round of cuts (step limits of the transient benches, KLU, the
   model bench split, the spread moved out): 22,100 core-seconds at revision
   9e0f9aa to 11,366 at revision cf0e4ca.
2. The second round (the trim walk without gmin stepping that starts again at
   a failed step, the designer's start for the spread and the codes without a
   walk, the nodesets of the deck benches): 6,917 at revision 7976424.

None has been made since. The row stands in signoff/pending
(``ci_core_seconds``), beside the longest run (``ci_longest_run``).
