Design failures
===============

Each entry gives what failed, the run that showed it, the cause and the fix.
Every figure here comes from the schematic: no block is drawn and there is no
model yet. A figure worked out by hand says so.

Temperature sweep of the core stalls at -40 C
---------------------------------------------

``dc temp`` on the first core deck stopped at its first point with "Timestep too
small" in the npn13G2 instances, at typical (``tools/blocksim
benches/blocks/core_dc.sp typical``, before ``selft=0``). The npn13G2 model
carries a self-heating node, and at a few microamps and -40 C its operating point
did not converge. Self-heating at 6 uA and 1 V is below 0.1 K (worked out by hand), so every npn in
bgr_core has ``selft=0``. The sweep then runs from 125 C down to -40 C in 5 C
steps at all three corners.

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
fault check of the CI run catches it in 46 s.

Start-up operating point at slow_cold (open)
--------------------------------------------

In the start-up bench VDDA is 0 V at t = 0 while VDDD is up. At slow_cold the
operating point of that state fails gmin and source stepping and converges
only by ngspice's transient fallback, in all eight runs (the whole CI run;
sign-off prints a note for the bench). The state that the fallback finds was
not read node by node; every run starts and settles within 15.8 us. Adding 1 TOhm from
every node to ground, as in the sequence bench, made the operating point fail
outright on the 1.2 V range (``signoff sim signoff/baitrim.toml startup
--corner slow_cold``) and was taken out. Still to do: start the bench from a
state that needs no fallback, with the ramp unchanged.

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
an LSB, inside the step limit (largest step 1.17 mV against 1.5 mV in the CI run) and far
inside the accuracy rows, but not better. Still to do: find the cause (the
tolerance of 1e-4 on the core's and buffer's high-gain nodes is the first
suspect) and bring a sample under 100 s.
