Cost of the sign-off
====================

The sign-off must finish on a machine with two cores inside CI's 120 minutes, so
we count ``.ci/run`` in core-seconds (user plus system time of every process it
starts). The target is 7,200 core-seconds and 25 minutes on 8 cores, with no
single simulation run over 5 minutes, while every locked row keeps its corners
and sample counts and every project row and fault stays.

Where the time went
-------------------

The ``.ci/run`` of revision 9e0f9aa took 65 minutes and about 22,100
core-seconds on 8 cores. Its benches' runs, as wall seconds summed over each
bench's runs on a loaded machine (so a little above their core-seconds):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - trim
     - 30
     - 10,006
   * - sequence
     - 15
     - 2,610
   * - model
     - 3
     - 2,416
   * - startup
     - 24
     - 2,020
   * - trim_ends
     - 3
     - 755
   * - range_step
     - 9
     - 632
   * - supply
     - 1
     - 431
   * - function
     - 3
     - 425
   * - noise_ends
     - 3
     - 417
   * - buffer, psrr, noise, core_loop
     - 12
     - 1,048
   * - ls_stress, flow
     - 2
     - 174
   * - planted faults
     -
     - 1,106

An ngspice iteration of the whole circuit with the extracted core costs about
6 ms, and about three quarters of it is device evaluation, so a run's cost
follows its Newton iterations (``rusage totiter`` after each analysis). Every
``dc`` or ``op`` command solves its first point from nothing, about 2,000
iterations through gmin stepping. A temperature point costs about 0.3 s
whatever its iterations, because every device's temperature parameters are
computed again. The wire network of the extraction (3,009 resistors) makes
an operating point of the whole circuit about three times as slow as the same
circuit with its wires joined (9 s against 3 s a spread sample, the spread
bench's own note), but the trim bench must keep it, because the ladder's steps
depend on it. Of the 1,034 nodes that its wires reach, 180 touch no device and
no port, and only 3 of those join exactly two wires (the merged extraction of
revision cf0e4ca), so a series reduction would save little. The rppd model's warnings beyond its
voltage bound cost nothing measurable in the transient benches (none in their
logs before the cuts).

Cuts
----

Each cut was made at its cause, and the runs named below show what it moved.

.. list-table::
   :header-rows: 1
   :widths: 16 40 22 22

   * - Bench
     - Cause and cut
     - Before (typical)
     - After, typical / slow_cold / fast_hot
   * - function
     - ngspice limited every step to the 50 ns print step (9006 points);
       steps of up to 1 us, and a start from every node at 0 V with ``uic``
     - 118 s
     - 56 / 59 / 51 s
   * - range_step (3 cases)
     - as function
     - 193 s
     - 130 / 141 / 98 s
   * - supply
     - the only deck on SPARSE, at a 20 ns step; KLU and ``uic``
     - 179 s
     - 35 s (typical row only)
   * - ls_stress
     - as function
     - 117 s
     - 75 s (its own corner)
   * - sequence (5 cases)
     - 20 ns step cap and 1 TOhm node shunts; 1 us steps, ``uic`` for the
       power-up cases, the resting states stated with ``.ic``
     - 791 s
     - 178 / 213 / 117 s
   * - startup (8 cases)
     - steps of a 5000th of the run; 1 us or tramp/200
     - 606 s
     - 223 / 254 / 177 s
   * - model
     - one serial process: block decks with two copies of the ladder's wire
       network beside two followers solved from nothing, nine codes and a
       sweep, the spread, block mismatch and noise; the spread moved out, the
       block decks split and put on KLU
     - 997 s
     - 90 / 80 / 77 s
   * - ladder (new)
     - the block fit and the model's code steps alone, for the ladder fault
     -
     - 10 / 11 / 10 s
   * - spread (new)
     - 100 samples, two circuit loads each, and a nominal of eight
       operating points from nothing; one load a sample, nodeset starts,
       switch fingers merged in the samples' netlist
     - (in model)
     - 247 / 245 / 252 s
   * - trim_ends
     - four operating points from nothing a code; one start per code and
       sweeps from its nodeset
     - about 250 s
     - 122 s at fast_hot
   * - trim (a sample)
     - see below
     - 126 to 732 s
     - see below

Before-figures of the first six rows are user plus system seconds of
``signoff sim signoff/baitrim.toml BENCH --corner typical`` on revision 4736150
(the merged extraction); the model's is the same on revision 9e0f9aa's bench.
After-figures are the same command on the final benches, one corner at a time,
with the machine loaded at 3 to 14 on 8 cores, so they are upper bounds.

The whole run after the cuts
----------------------------

The ``.ci/run`` of a clean clone of revision cf0e4ca (``time`` around ``bash
.ci/run`` with an empty HOME) took 11,366 core-seconds (11,279 user and 87
system) and 26.9 minutes on 8 cores, and ended in SIGNOFF PASS on both
configurations. Its benches' runs, as wall seconds summed over each bench's
runs (``python3 tools/bench_times.py build/signoff/baitrim/spec``; at most one
run a core, so close to their core-seconds):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Longest run
   * - trim
     - 30
     - 7,416
     - 1,168
   * - spread
     - 3
     - 702
     - 243
   * - startup
     - 24
     - 683
     - 37
   * - sequence
     - 15
     - 517
     - 50
   * - trim_ends
     - 3
     - 360
     - 128
   * - range_step
     - 9
     - 355
     - 46
   * - model
     - 3
     - 257
     - 94
   * - function
     - 3
     - 162
     - 60
   * - noise_ends, psrr, buffer, noise, core_loop
     - 15
     - 523
     - 65
   * - ls_stress, flow, supply, ladder, logic
     - 7
     - 155
     - 61
   * - planted faults (signoff's own timing)
     - 3
     - 54
     -

Everything but the trim bench, the faults included, now takes about 3,800 seconds,
against about 12,000 before. The trim bench took 76 to 139 s a sample at slow_cold, 76 to
199 s at fast_hot and 103 to 1,168 s at typical, where eight of ten samples
resumed their walk (up to 19 resumes) and four started a step from a power-up
transient. The target of 7,200 core-seconds and 25 minutes is missed by the
typical trim samples alone, and the longest run (a typical trim sample, 19.5
minutes) is far over 5 minutes; both stand in signoff/pending.

The second round
----------------

The ``.ci/run`` of revision cc645f1 failed on the machine that runs CI (the
spread's one state solved from nothing, doc/failures.rst), and the trim walk
was still most of the cost. Three more cuts, each at its cause:

* The trim walk runs with gmin stepping off and starts again at a step that
  Newton cannot take, from the step before with the logic's own levels at the
  new step (doc/failures.rst, "Steps of the trim walk that Newton cannot
  take"): a typical sample took 80 to 383 s against 103 to 1,168 s, and the
  walks no longer resume in chunks or start from power-up transients.
* The spread's first state and the trim bench's codes without a walk start
  from the designer's analog levels with the logic's own (``spread.designer_start``);
  a code without a walk falls back to the analog levels alone and then to a
  power-up transient, since each start failed at one code in one run.
* The noise, psrr, buffer and core_loop decks start their operating points from
  every net's level at code 64 (``tools/start_nodeset.py``, about 40 s in the
  build) at typical and slow_cold: 11 to 19 s a run against 25 to 40 s. At
  fast_hot they solve from nothing as before.

The ``.ci/run`` of a clean clone of revision 7976424 (``/usr/bin/time`` around
``bash .ci/run``, an empty HOME, ``../shared`` beside the clone) took 6,917
core-seconds (6,837 user and 80 system) and 17.1 minutes on 8 cores, ended in
SIGNOFF PASS on both configurations, and no log holds a transient fallback.
Its benches' runs, as wall seconds summed over each bench's runs
(``python3 tools/bench_times.py build/signoff/baitrim/spec``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds (revision cf0e4ca)
     - Seconds (revision 7976424)
     - Longest run
   * - trim
     - 30
     - 7,416
     - 3,759
     - 383
   * - spread
     - 3
     - 702
     - 583
     - 200
   * - startup
     - 24
     - 683
     - 565
     - 30
   * - sequence
     - 15
     - 517
     - 424
     - 42
   * - range_step
     - 9
     - 355
     - 306
     - 42
   * - trim_ends
     - 3
     - 360
     - 286
     - 99
   * - model
     - 3
     - 257
     - 271
     - 143
   * - noise_ends
     - 3
     - 139
     - 116
     - 58
   * - function
     - 3
     - 162
     - 111
     - 42
   * - buffer, psrr, noise, core_loop
     - 12
     - 384
     - 162
     - 27
   * - ls_stress, flow, supply, ladder, logic
     - 7
     - 155
     - 133
     - 51
   * - all benches
     - 112
     - 11,130
     - 6,717
     -

The trim samples took 68 to 81 s at fast_hot (one walk start each, at the
range step, and two in one sample), 70 to 131 s at slow_cold (0 to 7 starts)
and 80 to 383 s at typical (1 to 45 starts), 3,759 s in all. Benches with no
change of their own moved by up to a third between the two runs (function
162 and 111 s, startup 683 and 565 s): both runs had up to eight simulations
at once on 8 cores, and an ngspice iteration then takes longer, by how much
depends on what else runs beside it. In that run the target of
7,200 core-seconds and 25 minutes was met; the longest run, a typical trim
sample at 383 s, is over 5 minutes and stands in signoff/pending with the
trim sample time.

The run of revision ca3cf73
---------------------------

Since revision 7976424 only the spread and trim benches and
``tools/start_nodeset.py`` have changed (one logic-alone deck, one check of a
state's switch lines and one power-up start shared by the two benches); no
circuit has. The ``.ci/run`` of a clean clone of revision ca3cf73
(``/usr/bin/time -v`` around ``.ci/run``, an empty HOME, nothing beside the
clone, nothing else running) took 7,892 core-seconds (7,788 user and 104
system) and 19.8 minutes on 8 cores, and ended in SIGNOFF PASS on both
configurations with every row's worst figure as in the run of revision
7976424 (two typical figures of the sequence bench moved in their fourth
digit: overshoot 3.849 % against 3.862 %, settling 9.369 us against 9.368 us);
no log holds a transient fallback. Its benches' runs
(``python3 tools/bench_times.py build/signoff/baitrim/spec``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds (revision 7976424)
     - Seconds (revision ca3cf73)
     - Longest run
   * - trim
     - 30
     - 3,759
     - 4,077
     - 349
   * - spread
     - 3
     - 583
     - 683
     - 234
   * - startup
     - 24
     - 565
     - 658
     - 35
   * - sequence
     - 15
     - 424
     - 519
     - 56
   * - range_step
     - 9
     - 306
     - 405
     - 57
   * - trim_ends
     - 3
     - 286
     - 366
     - 124
   * - model
     - 3
     - 271
     - 246
     - 91
   * - noise_ends
     - 3
     - 116
     - 168
     - 83
   * - function
     - 3
     - 111
     - 165
     - 62
   * - buffer, psrr, noise, core_loop
     - 12
     - 162
     - 194
     - 31
   * - ls_stress, flow, supply, ladder, logic
     - 7
     - 133
     - 159
     - 66
   * - all benches
     - 112
     - 6,717
     - 7,641
     -

The trim samples took 79 to 101 s at fast_hot, 74 to 131 s at slow_cold and
89 to 349 s at typical, where the walks started again 1 to 42 times (slow_cold
0 to 3, fast_hot 1 or 2). Benches that no commit has changed since revision
7976424 took 16 to 49 % longer (startup 658 against 565 s, function 165
against 111 s) and the trim bench 8 % longer, so most of
the rise is the machine's speed, which neither run measured. The target of
7,200 core-seconds is missed by 692 and stands in signoff/pending
(``ci_core_seconds``); the 25 minutes is met, and the longest run, 349 s, is
over 5 minutes (``ci_longest_run``).

The ``.ci/run`` of a clean clone of revision adcd43a, whose circuit and benches
are those of revision ca3cf73 (it changed documents and the datasheet's
writer), ran on the same machine about two hours later, again with nothing
else running: 9,613 core-seconds (9,492 user and 121 system) and 24.5
minutes, SIGNOFF PASS on both configurations. Its benches took 9,586
seconds against 7,641, 25 % longer than in the run of revision ca3cf73 and
each 2 % (noise) to 48 % (ls_stress) longer (trim 5,206 against 4,077 s,
startup 842 against 658 s, spread 792 against 683 s), and every trim walk
started again as often as before (typical 1 to 42 times), so the difference
lies in the machine, not in the benches. A trim sample took 98 to 154 s at slow_cold, 97 to
122 s at fast_hot and 135 to 456 s at typical. On this machine the cost of
the same sign-off thus moves by about a fifth from run to run. The
``.ci/run`` of a clean clone of revision 2417140, the same benches again,
took 9,867 core-seconds (9,743 user and 124 system) and 25.5 minutes, over
the 25 minutes as well, with a trim sample at 107 to 168 s at slow_cold, 104
to 124 s at fast_hot and 124 to 462 s at typical. None of the three runs of
the present benches has met 7,200 core-seconds.

The trim bench
--------------

A trim sample reads all 128 codes at 27 C in one DC walk, after a walk of
bgr_ctrl alone (7 to 9 s a sample), and sweeps the chosen code from -40 to
125 C on both ranges. The sweeps start from the walk's own operating point at
that code (``.nodeset`` of every net) and run outward from 25 C: 68
temperature points and two 27 C points at about 0.33 s each, because ngspice
sets up every PSP instance's model again at each temperature (about 28 % of
the time in ``setup_model`` and ``setup_instance`` of psp103.osdi, ``perf``
on one sweep), whatever the Newton iterations. A walk step that flips no line
takes 2 iterations, one that flips a line about 50; a step where a switch line
rises failed in a third to a half of the cases over the 100 typical parts of
``make trim-spread``, and each failure costs a start again:
about 200 iterations of the failed step, a circuit load (1.4 s) and about 40
iterations.

Faults
------

The ladder fault reran the whole model bench, its 100-sample spread included,
at three corners. It now reruns the ladder bench: about 10 s a corner, and the
figure still fails at 2.19 mV against the 1.5 mV limit (typical, a patched copy
of the tree).
