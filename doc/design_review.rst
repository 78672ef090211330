Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan; they worked concrete cases by reading and hand
calculation, with no simulation. A second reading of the plan and the
specification added R2-1 to R2-4, each then checked by the shortest simulation
named in its row. The table keeps each finding as it stands in the built
circuit. The figures in the failing-case column are the review's hand
calculations on the plan; the figures in the fix column come from the
schematic, in the run they name. "Covered by" names the row of ``signoff/baitrim.toml`` (or its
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
       VBG plus one VGS. VCE reads 0.78 to 0.88 V (schematic, ``signoff sim
       signoff/baitrim.toml function --corner typical``).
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
       LSBs; the largest step read 1.095 mV (schematic, ``signoff sim
       signoff/baitrim.toml trim --corner typical --samples 0``).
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
     - signoff/bgr_core.toml of kind analog with DRC, LVS and the acceptance
       rows on baitrim with the extracted core, when the layout exists.
     - Not built: ``bgr_core_drawn`` in ``signoff/pending``.
