Trim logic
==========

bgr_ctrl (``rtl/bgr_ctrl.sv``) turns the 7-bit trim code into the twelve lines that drive the
R_PTAT ladder switches through the level shifters. The three MSBs become seven thermometer
lines of 16 LSB each, the four LSBs pass through as binary lines, and a 1 keeps a segment in
circuit. All twelve lines and the range bit sit in reset latches. Yosys maps the module onto
the kit's standard cells for ngspice (``make build/bgr_ctrl.spice``), and the stock OpenROAD
flow places and routes it (``make flow``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - trim[6:0]
     - input
     - trim code, 0 to 127
   * - range_sel
     - input
     - 0 selects 1.2 V, 1 selects 0.6 V
   * - load
     - input
     - latches are transparent while high and hold while low
   * - rst_n, por_n
     - input
     - either one low forces the reset code
   * - th[6:0]
     - output
     - thermometer lines, th[k] is 1 when k < trim[6:4]
   * - bn[3:0]
     - output
     - binary lines, equal to trim[3:0]
   * - rng
     - output
     - range bit

While load is high the outputs follow the pins, so code 83 (trim[6:4] = 5, trim[3:0] = 3)
gives th = 0011111 and bn = 0011. When load falls the latches close and the outputs hold,
whatever the pins do next. Either reset input low forces code 64 on the 0.6 V range
(th = 0001111, bn = 0000, rng = 1), whatever load does, because the lower output can never
overdrive a 0.6 V rail.

Testbench
---------

``tb/bgr_ctrl_tb.sv`` drives the module one step at a time. Each step changes the pins,
advances a reference model of the decoder and latches, waits 10 ns and compares all twelve
outputs and rng with the model, which counts as one check. The model builds the thermometer
code arithmetically, as ``(1 << trim[6:4]) - 1``, so it shares no code with the RTL's loop.
load never falls in the same step in which the code or a reset pin changes, to avoid a race
with the closing latch in a zero-delay simulation.

The sequence contains:

* power-up with both resets asserted, a load pulse under reset, then release;
* rst_n and por_n asserted and released in every order, one first, the other first or both
  together (nine combinations), each with load low and with load high, with the code moved
  while the reset is held and a load after the release;
* each reset pin pulsed alone;
* every code from 0 to 127 with load high, the range bit following the code's parity;
* every code from 0 to 127 loaded, then held while the pins move to the inverted code;
* code 64 held while the pins walk through every code;
* the range bit loaded and held on its own.

The same file runs on the RTL and, with ``GATES`` defined, on the Yosys netlist
``build/bgr_ctrl_yosys.v`` with the kit's standard-cell Verilog (``sg13g2_stdcell.v`` and
``sg13g2_udp.v``). ``tb/bgr_ctrl_gates.sv`` puts vector ports back around the netlist,
whose ports Yosys splits into bits. Each run prints its number of checks and failed checks,
and every failure up to the 20th is listed with the pins, outputs and expected outputs.

Reset test
----------

``tb/bgr_ctrl_reset_tb.sv`` holds five copies of the netlist, so that every case starts from
latches that have never been written. Three cases start at power-up with every pin unknown
and assert rst_n, por_n or both. Two cases load code 91 first and then assert rst_n or
por_n. With the reset held, the other pins are set unknown, and the reset is then released
with load low. Every output is read after each step (18 steps in all) and each X or Z
counts as one unknown output. A power-up case whose outputs are all known before the reset
would test nothing, so it stops the run with ``$fatal``. An output that is a constant (a tie
cell) is known from the start and is allowed.

The logic bench
---------------

``benches/logic.py`` is the command bench ``logic`` of ``signoff/baitrim.toml``. It compiles
the three runs with ``iverilog -g2012``, runs them with vvp in its own folder and prints the
sum of the failed checks on the RTL and the netlist as ``failures`` and the reset test's
count as ``unknown_outputs``. A failed compile or run, a missing or garbled summary line, a
reset test with no check, or an RTL and a netlist run with different numbers of checks make
it exit with 1. It has no corners, because a zero-delay logic simulation does not depend on
process, supply or temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - checks, RTL and netlist each
     -
     - 856
   * - failures (logic_bench)
     - 0
     - 0
   * - reset checks
     -
     - 18
   * - unknown_outputs (logic_reset)
     - 0
     - 0

These figures come from ``signoff sim signoff/baitrim.toml logic --corner typical`` at
revision 59af62f, which took about 1 s. The same testbench also passed (856 checks, no
failure) on the flow's routed netlist ``6_final.v`` in one run by hand at revision d709f3e.
That run is not part of the bench.

Place and route
---------------

``flow/run.sh WORK_FOLDER`` runs the stock OpenROAD flow on platform ihp-sg13g2 with
``flow/config.mk``, writing everything under the work folder (``make flow`` uses
``build/flow``). It then reads ``6_final.odb``, the slow and fast Liberty and the SPEF in a
separate OpenROAD session (``flow/slack.tcl``) and prints the worst setup and hold slack at
each corner. The flow's own report merges its corners, and ``report_worst_slack -corner``
stops with STA-0562 in this OpenROAD, so the script calls ``sta::worst_slack -corner NAME``
with ``-max`` and ``-min``. The flow has one RC model, so both corners read the same SPEF.

The constraints (``flow/constraint.sdc``) time load as a 50 MHz clock. The trim pins, the
range pin and both resets are counted from load's falling edge, where the latches close,
with 4 ns at most and 0 ns at least. Counted from the rising edge, every latch would borrow
and the worst setup would read exactly 0. The outputs drive the level shifters, which have no
clock, so they get a 10 fF load and no output delay. Inputs are driven by sg13g2_buf_4, and
a 5 % derate applies early and late.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - CORNERS
     - slow fast
     - the flow repairs both corners, from the kit's sg13g2_stdcell_slow_1p08V_125C and
       sg13g2_stdcell_fast_1p32V_m40C Liberty
   * - DIE_AREA, CORE_AREA
     - 98.88 x 94.5 um, core from (19.2, 18.9) um, 15 rows
     - the core's lower edge on a row boundary (3.78 um), and wide enough for the
       platform's TopMetal1 straps at 75.6 um pitch
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 holds on the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - timing repair runs after the tree with the SDC read again and clocks propagated
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - margin for the hold repair
   * - MAKE_TRACKS, FASTROUTE_TCL
     - 0.48 um by 0.42 um on Metal1 to Metal5, layer adjustment 0.3
     - the platform's tracks miss the cells' grid
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells

The flow's ``make lvs`` fails as installed and is not run.

``benches/flow.py`` is the command bench ``flow``. It runs ``flow/run.sh`` into its own
folder, takes the worst of the slow and fast corners for each kind of slack, and counts the
violations that the detailed router lists in ``5_route_drc.rpt``. That count must agree with
the flow's metric ``detailedroute__route__drc_errors`` in ``5_2_route.json``. A failed flow,
a missing report, a missing or unconstrained slack, or a disagreement make it exit with 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow
     - Fast
     - Worst
   * - setup_slack_ns (flow_setup)
     - at least 0
     - 4.638
     - 5.426
     - 4.638
   * - hold_slack_ns (flow_hold)
     - at least 0
     - 0.429
     - 0.179
     - 0.179
   * - route_violations (flow_violations)
     - 0
     -
     -
     - 0

The worst setup path runs from trim[6] through the decoder to the th[0] latch, checked
against load's rising edge with no borrowing. The worst hold path runs from trim[3] to the
bn[3] latch at its closing edge. Recovery and removal checks of the resets are part of both
figures. The flow placed 65 cells with 824 um² in all (24 % of the core): 12 sg13g2_dlhrq_1
latches, 15 gates of the decoder and reset, 3 clock buffers, 22 port buffers, and one
sg13g2_buf_1 and 12 sg13g2_dlygate4sd3_1 from the timing repair. The detailed router reached zero
violations in its fourth iteration.

These figures come from ``signoff sim signoff/baitrim.toml flow --corner typical`` at
revision 59af62f, which ran in 42 s on 2 cores. The flow's own merged report gave the same
setup slack (4.638 ns) and a hold slack of 0.182 ns.

Planted fault
-------------

``tests/faults/thermometer_off_by_one.patch`` changes the decoder's ``k < trim[6:4]`` to
``k <= trim[6:4]``, so every code turns on one thermometer segment too many. Its
``[[fault]]`` entry rebuilds the Yosys netlist (``make -B build/bgr_ctrl.spice``) and must
fail the row logic_bench. In ``signoff run signoff/baitrim.toml --only faults -j 2`` at
revision 59af62f it was caught with 1376 failed checks (688 on the RTL and 688 on the
netlist), while the reset test still found no unknown output. The whole ``signoff run`` was
not run for these figures.
