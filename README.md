# Baitrim

Baitrim is a buffered Brokaw bandgap reference in IHP SG13G2 for the analog rails of a
processor die. It runs from VDDA of 3.0 to 3.6 V on sg13_hv devices, from -40 to 125 C,
and gives 1.200 V or 0.600 V at VREF into 100 pF and 1 MOhm, chosen by the RANGE pin. A
7-bit trim of R_PTAT, set once at 27 C, takes out the error of each part. The trim
latches, their decoder and the level shifters run from a 1.2 V logic supply, VDDD.

```
 VDDD  RST_N LOAD TRIM[6:0] RANGE
   |     |    |      |        |
 +-v-----v----v------v--------v-+ TH[6:0] BN[3:0] RNG +--------+ FRC +-----------------+
 | bgr_ctrl (reset latches,     |-------------------->| bgr_ls |<----| bgr_vddd_detect |<- VDDD
 | decoder; sg13g2 std cells)   |<--------------------+  x12   |     | forces the reset|
 +------------------------------+        POR_N        +---+----+     | pattern, POR_N  |
                                             G0..G10 (VDDA)| SEL     +-----------------+
 +----------------+   +------------------+   VBG    +------v----------+   VIN   +-------------+
 | bgr_startup    |-->| bgr_core         |--------->| bgr_range       |-------->| bgr_ota     |--> VREF
 | sinks the gate |   | Q1:Q2:Q3 32:4:2, |          | rppd 2:1, break-|         | folded      |   100 pF
 | line at start  |   | NMOS cascodes,   |          | before-make tap |         | cascode,    |   1 MOhm
 +----------------+   | mirror, R, R_PTAT|          +-----------------+         | NMOS output |
                      | + ladder         |<-- bgr_trim_sw (NMOS shorts, G0..G10) +------^------+
                      +--------+---------+                                              |
                               +---------------- IPTAT (Q3) ------------------->+-------+-----+
                                                                                | bgr_bias    |
                                                                                +-------------+
```

## Results

bgr_core is drawn (layout/bgr_core.py, [doc/bgr_core.png](doc/bgr_core.png)) and every bench
of the whole circuit simulates its extraction (capacitance only, with dummies dropped and
parallel fingers merged by tools/merge_extracted.py); every other cell is simulated from its
schematic with estimated wire loads. The figures below come from the
`signoff run signoff/baitrim.toml` of `.ci/run` on a clean clone of revision 038218e (the
whole of `.ci/run` took 19 min on 8 cores; earlier clean-clone runs of the same circuit took 21.6
to 40.3 min as the host's load varied), which judges every row at typical,
slow_cold and fast_hot; the trim rows use 10 mismatch samples at each corner, and ls_stress
sets its own corner (sf devices, VDDA 3.6 V, VDDD 1.08 V, -40 C). Rows marked (own) are the
project's, on top of the specification's.

| Row | Limit | Typical | Worst of the three corners |
|---|---|---|---|
| function_typical | at most 1 % | 0.110 % | - |
| function | at most 2 % | 0.110 % | 0.482 % (fast_hot) |
| vce_max | at most 1.4 V | 0.898 V | 0.982 V (slow_cold) |
| trim_step | at most 1.5 mV | 1.212 mV | 1.217 mV (slow_cold sample 2) |
| trim_cover | at least 0 mV | 7.70 mV | 0.97 mV (slow_cold sample 2) |
| accuracy_1v2 | within 0.5 % | -0.196 % | -0.196 % (typical sample 10) |
| accuracy_0v6 | within 0.5 % | -0.218 % | -0.259 % (fast_hot sample 1) |
| drift_1v2 (stretch 25, met) | at most 50 ppm/C | 11.1 ppm/C | 11.4 ppm/C (slow_cold sample 2) |
| drift_0v6 (stretch 25, met) | at most 50 ppm/C | 10.9 ppm/C | 11.2 ppm/C (slow_cold sample 2) |
| noise (stretch 40 uV, missed) | at most 60 uV | 45.4 uV | 50.8 uV (fast_hot) |
| psrr | at least 40 dB | 59.8 dB | 58.8 dB (slow_cold) |
| buffer_pm | at least 55 deg | 63.4 deg | 60.7 deg (fast_hot) |
| core_pm | at least 45 deg | 87.7 deg | 86.5 deg (fast_hot) |
| startup | at most 50 us | 10.4 us | 15.8 us (slow_cold, 1 us ramp) |
| supply_current | at most 120 uA | 90.1 uA | - |
| startup_error (own) | at most 2 % | 0.110 % | 0.482 % (fast_hot) |
| range_excursion (own) | at most 2 % | 0.150 % | 0.348 % (fast_hot, 0.6 V to 1.2 V) |
| range_settle (own) | at most 20 us | 5.56 us | 6.46 us (slow_cold, 1.2 V to 0.6 V) |
| sequence_settle (own) | at most 50 us | 7.47 us | 12.0 us (slow_cold, VDDD first) |
| sequence_error (own) | at most 2 % | 0.111 % | 0.481 % (fast_hot) |
| sequence_lines (own) | 0 lines | 0 | 0 |
| sequence_peak (own) | at most 10 % | 3.78 % | 5.32 % (fast_hot, VDDD first) |
| trim_monotonic (own) | 0 steps | 0 | 0 in every sample |
| noise_rppd_silent (own) | 0 parts | 0 | 0 |
| ls_stress (own) | 0 lines | 0 stuck, 24 ns worst delay | - |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | - |

signoff/bgr_core.toml judges the drawn core alone: `signoff run signoff/bgr_core.toml`
ends in SIGNOFF PASS with zero DRC errors, an LVS match (145 devices, 20 ports), its planted
layout fault caught, and core_pm of 87.7, 88.3 and 86.5 deg at typical, slow_cold and
fast_hot on the extracted cell, which measures 235 um by 108 um and adds 1152 fF of wiring. Our own measure of the
kit's LU.b and wide-line spacing rules (`python3 layout/rules.py build/gds/bgr_core.gds
bgr_core`, run by `make test`) finds no violation. Against the schematic, the extracted
core moves little. At typical the function row reads 0.1102 % on both, since the extraction
adds only capacitance and the row is a settled level; the noise reads 45.43 uV extracted
against 45.48 uV on the schematic, and core_pm on bgr_core alone 87.73 deg against
87.74 deg (extracted figures from the `.ci/run` above; schematic figures from `signoff sim
signoff/baitrim.toml function --corner typical --schematic`, the same with `noise`, and
`signoff sim signoff/bgr_core.toml core_loop --corner typical --schematic`, on revision 038218e).

Block benches at twelve crossings of process, supply, temperature and passives that the
three corners miss are in [doc/crossings.rst](doc/crossings.rst) (`make crossings`, outside
CI, on the schematic netlists of every cell). The tightest is the output noise at ss, 125 C and 3.0 V with passives at wcs, 56.1 uV
against 60 uV. The spread of 30 mismatch samples at typical is in
[doc/trim_spread.rst](doc/trim_spread.rst): the untrimmed error has a sigma of 21.4 mV,
wider than the plan's 13.8 mV, and every sample meets the accuracy, drift, step and
monotonicity rows. The trim deck reads its codes at reltol 1e-5, because at 1e-4 one
sample read a step that does not rise, a reading error of the solver (doc/failures.rst).

Rows not met yet, and every part of the specification not built yet, stand in
[signoff/pending](signoff/pending), which `make test` prints.

## Commands

    make sim        # the function bench at typical: VREF after reset and on both ranges
    make layout     # build/gds/bgr_core.gds from layout/bgr_core.py
    make layout-png # doc/bgr_core.png
    make test       # pytest, our own rule check, then `signoff run` on every configuration
    make crossings  # block benches at the crossings, writes doc/crossings.rst (about 12 min on 3 cores)

`make` builds every netlist from source into build/: the xschem schematics (typed from the
sources in xschem/src by tools/spice2sch.py, bgr_core and bgr_follow from
tools/gen_bgr_core.py) and bgr_ctrl mapped by Yosys onto the kit's standard cells.
`make test` also draws the core and extracts it (`signoff extract`, then
tools/merge_extracted.py into build/pex/), and compares that merged netlist with the
schematic by netgen (tools/compare_merged.py; signoff's own LVS compares Magic's unmerged
extraction, see `pex_merged_check` in signoff/pending). `tools/blocksim benches/blocks/X.sp CORNER`
runs a block bench.

The project needs `signoff`, the sign-off command installed on this machine, beside
ngspice, xschem, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends in one
verdict line, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

## Where the circuit departs from the plan

- Q3 is half of Q2 (2 units) and its collector current feeds bgr_bias, which mirrors the
  core's PTAT current to the buffer.
- The core's output device is an NMOS follower (40 um / 1 um) driving VBG. It sits with the
  dominant-pole capacitor, the damping network, the cascode-gate resistor and the base
  divider in bgr_follow, which stays schematic; bgr_core holds the matched parts that are
  drawn.
- bgr_startup also holds the collector-cascode gate VCASN up with 0.6 uA, so the core
  cannot rest off with VBG high (R3-2 in doc/design_review.rst).
- The buffer's output stage has a sink boost that keeps the output follower conducting when
  VREF must fall (R3-1).
- Each Brokaw branch runs 9.5 uA, on an rppd unit of w = 2 um, l = 7.2 um, for noise
  (see doc/failures.rst).
- The sequence, trim-monotonicity, rppd-noise and level-shifter stress rows are the
  project's own, on top of the specification's.

## Documents

- [doc/design_review.rst](doc/design_review.rst): the review's findings and what covers each.
- [doc/failures.rst](doc/failures.rst): each design failure met, with its cause and fix.
- [doc/error_budget.rst](doc/error_budget.rst): the error left after trim, term by term.
- [doc/crossings.rst](doc/crossings.rst): block benches at the crossings (generated).
- [doc/trim_spread.rst](doc/trim_spread.rst): the trim over 30 mismatch samples (generated).

The trim and its error budget follow the first-order error analysis of the Brokaw cell in
Gupta and Rincón-Mora, "Predicting the effects of error sources in bandgap reference
circuits", Sections 3 and 4.
