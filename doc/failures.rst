Design failures
===============

Each entry gives what failed, the run that showed it, the cause and the fix.

Temperature sweep of the core stalls at -40 C
---------------------------------------------

``dc temp`` on the first core deck stopped at its first point with "Timestep too
small" in the npn13G2 instances, at typical (``tools/blocksim
benches/blocks/core_dc.sp typical``, before ``selft=0``). The npn13G2 model
carries a self-heating node, and at a few microamps and -40 C its operating point
did not converge. Self-heating at 6 uA and 1 V is below 0.1 K, so every npn in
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
edge. The top level now carries wire loads on its long nets (FRC 40 fF among
them); the sequence deck adds 1 TOhm from every node to ground and steps of at
most 20 ns, and all four cases run.

Start-up bench read its ramp before any analysis
------------------------------------------------

The start-up deck computed its run length from a source that no analysis had
yet produced, and ngspice stopped with "TSTEP is invalid". The deck now runs an
operating point first and reads the ramp from it.
