Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan; they worked concrete cases by reading and hand
calculation, with no simulation. A second reading of the plan and the
specification added R2-1 to R2-4, each then checked by the shortest simulation
named in its row. The table keeps each finding as it stands in the built
circuit. The figures in the failing-case column are the review's hand
calculations on the plan; the figures in the fix column come from the
schematic, in the run they name. R3-1 to R3-7 come from a review of the built
circuit, which read its netlists, benches and logs and ran short decks on the
schematic at typical, slow_cold and fast_hot; their failing cases are that
review's simulations. R4-1 to R4-9 come from a review of the drawn core and
the model, which extracted the core with its wire resistance and drew 100
fresh mismatch samples; P-1 to P-5 from a review of the plan's next steps;
R5-1 to R5-4 from a review of the ladder and array change by a reviewer who
had only the specification and the plan, and who worked by hand and with
decks of an idealized core. R6-1 to R6-8 come from a review of the sign-off
itself (its convergence, its cost and the trimmed figure over many parts),
which read the logs of the ``.ci/run`` of revision 9e0f9aa and ran the
benches' decks by hand. Rows marked open are covered by parts that are
not built yet, named in the last column. "Covered by" names the row of ``signoff/baitrim.toml`` (or its
locked limits) or the bench that shows it; rows whose parts are not built yet
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Key
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - DR-1
     - Q3's collector on the diode side of the mirror sits at VDDA minus one VSG:
       VCE up to 2.4 V, above the 1.4 V limit and the model's rating; avalanche
       reverses the base current at 3.6 V and 125 C.
     - serious
     - An sg13_hv NMOS cascode in every npn13G2 collector (bgr_core), gates at
       VBG plus one VGS. VCE reads 0.79 to 0.89 V (schematic, ``signoff sim
       signoff/baitrim.toml function --corner typical --schematic`` on
       revision 038218e).
     - Row ``vce_max`` at every corner; the function bench prints each VCE and
       each branch's base current through power-up, reset, loads on both
       ranges and VDDA steps to 3.6 and 3.0 V; row ``psrr``.
   * - DR-2
     - VDDA up with VDDD at 0 V, or a VDDD dropout: each shifter's state is
       decided by mismatch, so any code and both range taps are possible.
     - serious
     - bgr_vddd_detect forces every shifter to the reset pattern (code 64,
       0.600 V range) while VDDD is low; RST_N also selects 0.600 V; the range
       switch is break-before-make (bgr_range).
     - Rows ``sequence_settle``, ``sequence_error``, ``sequence_peak`` with
       ``seq_case`` 0 (VDDD 100 us late), 1 (VDDD first), 2 (20 us dropout).
   * - DR-3
     - rppd end resistance gives a short ladder segment a TC near -170 ppm/K
       against R_PTAT's +170 ppm/K: several mV left at 125 C after trim.
     - serious
     - R, R_PTAT, the ladder and the base divider are one rppd unit
       (w 2 um, l 7.2 um) in series and parallel.
     - The trim bench prints the drift at codes 0 and 127 at typical
       (``drift_code0_ppm``, ``drift_code127_ppm``); rows ``accuracy_*`` and
       ``drift_*``. The model's end-TC test is not built (pending).
   * - DR-4
     - A one-stage follower into 1 MOhm has 42 dB of loop gain: VREF 9.5 mV low.
     - serious
     - bgr_ota is a folded cascode with an output stage inside the loop.
     - Row ``buffer_pm``; the buffer bench prints ``dc_gain_db`` on both ranges.
   * - DR-5
     - A start-up device that injects into the mirror gate line holds the
       zero-current state.
     - moderate
     - bgr_startup sinks from the gate line while VBG is low and lets go once
       VBG runs.
     - Row ``startup`` (1 us to 1 ms ramps, both ranges); ``sequence_*`` with
       ``seq_case`` 3 (gate line at VDDA, VBG at 0 V by ``.ic``).
   * - DR-6
     - At slow_cold VDDA reaches 3.0 V only at the ramp's end, so a measured
       crossing fails or goes stale.
     - moderate
     - Start-up time counts from the moment the stimulus reaches 3.0 V,
       computed from the ramp (``measure.ramp_reaches``).
     - ``tests/test_measure.py``: a ramp ending exactly at 3.0 V and one ending
       1 mV short; row ``startup``.
   * - DR-7
     - The 0.6 V accuracy budget was summed at one sigma, although all 10
       samples must pass at three corners.
     - moderate
     - Budget at 3 sigma; OTA offset sigma 0.26 mV at 1.2 V in (schematic,
       ``tools/blocksim benches/blocks/ota_offset.sp typical --seed N`` for N
       of 1 to 20, bias fed 6 uA); range divider of rppd units.
     - Row ``accuracy_0v6``, 10 seeds at three corners. The model's residual
       terms are not built (pending).
   * - DR-8
     - A 1/f corner below 100 Hz for the mirror needs 60 pF gates: slow start-up
       and a pole inside the Brokaw loop.
     - moderate
     - Rule dropped; mirror devices 90 um x 6 um; branch current raised to
       9.5 uA for noise.
     - Rows ``noise``, ``core_pm``, ``startup``.
   * - DR-9
     - The step at the MSB boundary adds three switch resistances: 1.48 mV
       against the 1.5 mV limit.
     - moderate
     - The LSB is 32 units in parallel and each segment a whole number of
       LSBs. A thermometer switch is 0.77 LSB and a binary switch 0.185 LSB
       at 27 C (``tools/blocksim benches/blocks/trim_switch.sp typical``), so
       the largest step is from code 7 to 8 (and each x7 to x8), not at the
       MSB boundary; it read 1.095 mV (schematic, ``signoff sim
       signoff/baitrim.toml trim --corner typical --samples 0 --schematic``
       on revision 038218e).
     - Row ``trim_step``, 10 seeds at three corners; row ``trim_monotonic``.
   * - R2-1
     - After a VDDD dropout with LOAD low, or with VDDD after VDDA, the latches
       wake in a random state and can select 1.2 V on a 0.6 V rail.
     - serious
     - bgr_vddd_detect also drives POR_N, which holds the latches in reset
       until both supplies are up; bgr_ctrl resets on POR_N.
     - ``sequence_*`` rows with LOAD low and RST_N high in ``seq_case`` 0 and
       2; ``seq_case`` 2 loads code 100 first, so latches that kept or
       invented a code read as an error.
   * - R2-2
     - TH and BN passed straight to switches that short their segments: a
       higher code lowers VREF, and every row still passes.
     - serious
     - TH and BN are 1 = segment in circuit; each switch gate takes the
       shifter's inverted output, reset pattern included.
     - Row ``trim_monotonic``: every step from code n to n+1 must raise VREF.
   * - R2-3
     - The level shifters are never switched at VDDA 3.6 V with VDDD 1.08 V,
       their hardest case.
     - moderate
     - Shifters sized at that case; the ls_stress bench switches all twelve
       both ways inside the whole circuit, sf devices, -40 C.
     - Row ``ls_stress`` (stuck outputs, at most 0).
   * - R2-4
     - No configuration covers the drawn core, so DRC, LVS and the extracted
       figures gate nothing.
     - serious
     - bgr_core is drawn by ``layout/bgr_core.py``. signoff/bgr_core.toml, of
       kind analog, judges its DRC, LVS, extraction and ``core_pm`` on the
       extracted cell, and signoff/baitrim.toml simulates the extraction in
       every bench of the whole circuit.
     - ``signoff run signoff/bgr_core.toml`` (DRC, LVS, pex, ``core_pm``, the
       fault ``npn_q2_as_q1``); every acceptance row of
       ``signoff run signoff/baitrim.toml``.
   * - R3-1
     - A range change from 1.2 V to 0.6 V at code 64 (and RST_N asserted or a
       VDDD dropout on the 1.2 V range) undershot to 0.499 V at typical,
       0.492 V at fast_hot and 0.526 V at slow_cold: MN6's 15 uA was the only
       pull-down, so X ran ahead and cut MN5 off.
     - serious
     - bgr_ota has a sink boost: MN7, one finger of MN5, senses its current,
       and below about 60 % of its working value a 200:1 mirror (MN10, MN11)
       sinks the difference from VREF, so MN5 stays in its loop. The boost is
       off at the working point: buffer_pm, noise, psrr and function moved by
       at most 0.05 deg, 0.003 uV, 0.02 dB and nothing, and supply current
       rose by 0.5 uA at typical (schematic, before and after, ``signoff sim``
       at the three corners). In the ``.ci/run`` of a clean clone (bgr_core
       extracted, other cells schematic) the excursion reads 0 % at every
       corner for cases 0 and 2, and at most 0.35 % (fast_hot) for case 1.
     - Rows ``range_excursion`` (at most 2 %) and ``range_settle`` (at most
       20 us) on ``benches/range_step.sp``, ``step_case`` 0 (1.2 V to
       0.6 V), 1 (0.6 V to 1.2 V) and 2 (RST_N on the 1.2 V range), at every
       corner.
   * - R3-2
     - With PG and N2 at VDDA and VCASN at 0 V, MNO holds VBG near 2.1 V,
       the npns saturate, every collector cascode is off and the start-up
       device, which sensed only VBG, never fires: VREF read 0.729 V after
       250 us on the 1.2 V range (schematic, the sequence bench's
       ``seq_case`` 4 with the earlier start-up, typical).
     - serious
     - VCASN is a port of bgr_core now, and bgr_startup holds it up with
       0.6 uA (MSV, a fifth of MNB's current). In the off state this lifts
       VCASN, the collector cascodes conduct and pull N2 and PC down, and
       the mirror turns on. The same case starts in 5.46 us (extracted core,
       ``signoff sim signoff/baitrim.toml sequence --corner typical --at
       seq_case=4``). A second kicker that sensed the mirror current was
       tried first and dropped (doc/failures.rst).
     - Rows ``sequence_*`` with ``seq_case`` 4, set by ``.ic``, at every
       corner; ``benches/blocks/core_start.sp`` with ``start`` 2 at the
       crossings (doc/crossings.rst).
   * - R3-3
     - Codes 64 to 95 all read within about 2 % of code 64, so latches that
       wake at a wrong code pass ``sequence_error``.
     - moderate
     - The sequence bench reads G0 to G10 and SEL at the end of each case,
       and ``benches/sequence_post.py`` counts the lines off their level for
       code 64 and the case's range (tests in
       ``tests/test_sequence_post.py``).
     - Row ``sequence_lines`` (at most 0) for every ``seq_case``;
       ``sequence_error`` is kept.
   * - R3-4
     - The start-up row settled to the run's own last sample, so a steady
       wrong level passed, and at slow_cold the run began from ngspice's
       transient fallback after gmin and source stepping failed.
     - moderate
     - The start-up bench runs from every node at 0 V with ``uic`` and the
       ramp unchanged, and prints the settled error against the range's
       target. At slow_cold all eight ramps and ranges settle within
       15.9 us to 0.42 % (schematic, ``signoff sim signoff/baitrim.toml
       startup --corner slow_cold --schematic`` on revision 038218e).
     - Rows ``startup`` and ``startup_error`` (at most 2 %, the function
       row's limit).
   * - R3-5
     - ``trim_leaves_mv`` was the 27 C quantisation alone (0.19 mV in a
       sample whose trimmed error over temperature was 2.31 mV).
     - moderate
     - The trim bench prints ``quantisation_mv`` for the 27 C part and
       ``trim_leaves_1v2_mv`` and ``trim_leaves_0v6_mv`` for the trimmed
       error, worst over -40 to 125 C. The split per error source belongs to
       the model, which is not built yet.
     - The trim bench's log at every corner; the model's split (pending).
   * - R3-6
     - The closed ladder switches change from 2.45 to 4.13 LSB between -40
       and 125 C at code 64, an untrimmable ratio drift that the budget left
       out.
     - moderate
     - Measured (``tools/blocksim benches/blocks/trim_switch.sp``, schematic):
       2.44 to 4.09 LSB at code 64 and 4.90 to 8.22 LSB at code 0 at
       typical. The term is carried in doc/error_budget.rst. The switches and
       segment order stay, because the drift rows are met with a wide
       margin.
     - Rows ``drift_*`` and ``accuracy_*``; the trim bench's drift at codes 0
       and 127; the model's switch term (pending).
   * - R3-7
     - Comments disagreed with the circuit: R, the switch resistances in
       LSB, the place of the largest step and the direction of the
       temperature sweep.
     - minor
     - Each corrected from a run: R is 6 units of 965 Ohm (5.8 kOhm), a
       binary switch 0.185 LSB, a thermometer switch 0.77 LSB, the largest
       step from code 7 to 8 (see DR-9), and doc/failures.rst now says that
       the core deck sweeps down from 125 C while the trim bench sweeps up
       from -40 C.
     - ``benches/blocks/trim_switch.sp``; the trim bench's code readings.
   * - R4-1
     - With its wire resistance extracted, the drawn ladder stepped by up to
       2.40 mV and fell at 63 codes at 27 C (3.13 mV and 56 at 125 C), because
       the binary segments' units hung on 0.4 um lanes of tens of ohms
       against a 30 Ohm LSB.
     - serious
     - The switches moved into bgr_core, each segment's units in a compact
       tile directly above its switch on wide plates and via arrays, R and
       R_PTAT meeting at one X point. bgr_core is extracted with resistance
       in both configurations. The block sweep on the extracted core reads
       at most 1.077 mV and no falling step at 27 C and at most 1.433 mV at
       125 C at all three corners (doc/trim.rst).
     - Rows ``trim_step`` and ``trim_monotonic`` on the extraction with
       resistance at every corner; ``benches/blocks/ladder_sweep.sp``.
   * - R4-2
     - The ladder reached 2.5 to 3.4 sigma of the 18.2 mV untrimmed spread,
       so about 1 % of parts could not be trimmed.
     - serious
     - Q1:Q2:Q3 144:12:6 with R of 7 units narrows the spread, and a linear
       ladder of 40.2 Ohm LSB with switches sized per LSB widens the span to
       about 137 mV (doc/trim.rst).
     - Row ``trim_reach`` (at least 4.5 sigma, every corner); rows
       ``end_accuracy_*``, ``end_drift_*``, ``noise_code0`` and
       ``noise_code127``; doc/crossings.rst for the noise at both end codes.
   * - R4-3
     - The model read its block mismatch at the corner's temperature with
       VT at 27 C, so its spread was 12.7 and 21.9 mV at slow_cold and
       fast_hot against about 17.8 mV measured; its block seeds 1 to 20
       correlate.
     - serious
     - The block mismatch is read at 27 C on seeds far from 1, and the
       model is compared with a measured spread of 100 samples.
     - Row ``model_sigma`` (0.8 to 1.25, every corner).
   * - R4-4
     - VREF shorted to VSS draws about 120 mA from VDDA.
     - serious
     - Open: a current limit in the buffer's output stage.
     - Open: a short bench with rows on the current and the recovery.
   * - R4-5
     - Load steps of 30 uA into VREF and 100 uA out of it throw it 11 to 24 %
       off on the 0.6 V range.
     - serious
     - Open: the sink boost sized for slow_cold.
     - Open: a load-step bench with rows on both ranges.
   * - R4-6
     - 0.08 V of headroom over VDSsat in the core mirror at -40 C and
       0.068 V in the buffer's MP7 at ss, 3.0 V, 125 C.
     - moderate
     - Open: RB about 30 % larger.
     - Open: the operating points at the crossings in doc/crossings.rst.
   * - R4-7
     - The exception for the merged extraction blamed the sign-off tool,
       which already judges an ``extracted`` netlist against the schematic.
     - moderate
     - bgr_core.toml names the merged netlist through a ``[vars]`` entry that
       the Makefile empties for ``signoff extract``, so Magic's own netlist
       is written for tools/merge_extracted.py and every run judges and
       simulates the merged one. tools/compare_merged.py is gone.
     - ``signoff run signoff/bgr_core.toml`` (lvs, pex) and the bgr_core cell
       of ``signoff/baitrim.toml``.
   * - R4-8
     - The datasheet lacks what an integrator needs: currents at every
       corner, VDDD current, regulation, output impedance, load range, the
       tester's trim procedure, the missing ESD note, a macro and views.
     - moderate
     - Open.
     - Open: the datasheet and the macro.
   * - R4-9
     - The Brokaw loop in the bgr_core schematic is joined only by labels;
       plots lack axis labels and the layout picture a scale bar.
     - minor
     - Open.
     - Open: the drawn schematic and the datasheet's plots.
   * - P-1
     - With a power-down pin, the follower gate would stay charged and fight
       the output pull-down.
     - serious
     - Open: clamps on X, N2 and the start-up node before VREF is pulled
       down.
     - Open: the power-down rows.
   * - P-2
     - A power-down pin has no state without VDDD.
     - serious
     - Open: the detector and shifters stay outside the gating, and FRC
       forces the pin's shifter on.
     - Open: the sequence bench's power-down cases.
   * - P-3
     - Parts trimmed at the ends of a wider reach run at a higher PTAT gain
       and are noisier.
     - serious
     - The reach comes from the larger arrays and a linear ladder, and the
       12:1 ratio keeps R_PTAT / R 10 % under the earlier core's (R5-1).
     - Rows ``noise_code0`` and ``noise_code127`` at every corner; the
       top-noise block bench at codes 0 and 127 at the crossings.
   * - P-4
     - 100 spread samples on the trim bench would take hours.
     - serious
     - The spread is one operating point at code 64 and 27 C a sample, on
       100 seeds far from 1.
     - Row ``trim_reach`` and ``model_sigma`` (spread bench); the spread
       bench's timing in its log.
   * - P-5
     - The reach must be measured against the target, the boost sized with
       care, and parts at the end codes judged.
     - moderate
     - The reach is counted from 1.200 V and 0.600 V. The boost is open
       (R4-5).
     - Rows ``trim_reach``, ``end_accuracy_*`` and ``end_drift_*``.
   * - R5-1
     - Four times the units at the same current lower VBE2 by 36 mV, so
       R_PTAT must grow 10 % and the noise with it: 62.4 uV at code 127 at
       ss, 3.0 V, 125 C by the reviewer's hand calculation, and 55.7 uV at
       fast_hot on the schematic with 128:16:8.
     - moderate
     - Q1:Q2 ratio 12 (144:12:6) with R of 7 units.
     - Rows ``noise``, ``noise_code0``, ``noise_code127``; doc/crossings.rst.
   * - R5-2
     - The closed switches' TC tilts VREF by about 9 ppm/C at code 0 against
       code 64, and code 127 the other way.
     - minor
     - The drift rows hold with margin; the model carries the closed
       switches.
     - Rows ``end_drift_*`` at every corner.
   * - R5-3
     - The plan's budget row for the npn area ratio (13.8 mV) leaves out
       Q2's own VBE term and Q3's current; 18.3 mV matches the 18.2 mV
       measured.
     - minor
     - The reach is judged from the measured spread, not the budget.
     - Row ``trim_reach``.
   * - R5-4
     - Q1 runs at 66 nA a unit, with VBE below the range that the model
       card states as valid.
     - minor
     - Written as a caveat in the datasheet.
     - None: a limit of the kit's model.
   * - R6-1
     - Operating points that only ngspice's transient fallback found: the
       function bench and the three range_step cases at slow_cold, ls_stress,
       the spread's nominal at slow_cold and fast_hot, and the first try of 15
       of 30 trim samples; three of 100 far-seed samples found none.
     - serious
     - Extraction: wires under 0.1 Ohm joined, capacitor-only islands tied
       (tools/merge_extracted.py). Power-up benches start from every node at
       0 V with ``uic``; the sequence bench's resting states are stated with
       ``.ic`` and its node shunts are gone. Every state that the spread and
       trim benches solve with no point before it starts from the designer's
       analog nodeset (benches/start_point.py) with the logic's own levels.
       The trim walk runs with gmin stepping, source stepping and the
       transient fallback off; a step that Newton cannot take (nearly always
       a rising switch line) starts the walk again there from the step before
       with the logic's levels at that step, and a step that even so cannot
       be solved from a power-up transient (doc/failures.rst, "Steps of the
       trim walk that Newton cannot take").
     - Every bench fails a run whose log shows the fallback; trim prints
       ``walk_resumes``; the trim samples' time stays in ``signoff/pending``
       (``trim_sample_time``).
   * - R6-2
     - ``.ci/run`` took 65 minutes and about 22,100 core-seconds on 8 cores,
       three times a two-core machine's share of CI's 120 minutes.
     - serious
     - Cuts at the causes after a profile (doc/cost.rst): the step cap of the
       transient benches, the supply bench on KLU, the spread in a bench of its
       own, the ladder fault on a short bench; then the trim walk started again
       at the steps it cannot take, and operating points started from known
       levels in the spread, trim and AC benches.
     - The ``.ci/run`` of revision 7976424: 6,917 core-seconds and 17.1
       minutes on 8 cores (doc/cost.rst); its longest run, a typical trim
       sample at 383 s, stands in ``signoff/pending`` (``ci_longest_run``).
   * - R6-3
     - After its trim, typical sample 1 reads -1.10 mV at -40 C, +0.11 mV at
       35 C and -0.81 mV at 125 C: the trimmed box lies below 1.200 V.
     - moderate
     - The tester aims at 1.20055 V at 27 C, the reading that centres the
       nominal part's trimmed box (``AIM_1V2`` in model/baitrim_model.py,
       from tools/aim.py on the nominal trim runs).
     - Rows ``accuracy_*`` and ``drift_*``; doc/trim_spread.rst holds the parts
       with each aim.
   * - R6-4
     - The power-up benches ramp the supplies from 0 V but solve an operating
       point at 0 V supply first, where the G lines have no DC path.
     - serious
     - As R6-1: ``uic`` from every node at 0 V.
     - Rows of function, range_step, sequence, startup, supply and ls_stress at
       every corner, with no fallback in their logs.
   * - R6-5
     - The model bench is one serial process of 640 to 800 s and the ladder
       fault reruns it at three corners, so the wall time cannot reach 25
       minutes on any number of cores.
     - serious
     - The 100-sample spread and the block mismatch in the ``spread`` bench;
       the ladder fit in the short ``ladder`` bench that the fault reruns.
     - Rows ``trim_reach``, ``model_sigma`` (spread), ``model_trim_step``
       (ladder) and the ladder fault.
   * - R6-6
     - Levers that would weaken the sign-off: a shifter redesigned for the DC
       walk, sources on G0 to G10, a walk that checks only the TRIM pins, a
       trim deck at reltol 1e-4.
     - serious
     - The logic cells stay, no source drives an internal line, every walk
       step checks G0 to G10 and SEL at their rails, and the trim deck stays
       at reltol 1e-5.
     - ``benches/trim.py`` (``check_walk``) and its tests; tools/op_check.py
       holds the walk against separate operating points at reltol 1e-6.
   * - R6-7
     - One constant served as the tester's aim and as the reference of every
       error, so a centred aim would have moved the specification's target.
     - serious
     - ``AIM_1V2`` chooses the code in the trim bench, the trim_ends bench,
       the model and the model bench; ``TARGET`` (1.200 and 0.600 V) stays the
       reference of every row.
     - Tests of the model's choice (tests/test_model.py); the trim bench prints
       ``aim_v``.
   * - R6-8
     - The spread of each part's signed worst error turns bimodal once the box
       is centred, so its 3 sigma doubles.
     - serious
     - At each temperature the mean and 3 sigma of VREF minus its target over
       the parts, and the largest of \|mean\| + 3 sigma over temperature, with
       an interval from resampling the parts.
     - tools/trim_spread.py and its tests; doc/trim_spread.rst.
