# Baitrim

Baitrim is a buffered Brokaw bandgap reference in IHP SG13G2 for the analog rails of a
processor die. It runs from VDDA of 3.0 to 3.6 V on sg13_hv devices, from -40 to 125 C,
and gives 1.200 V or 0.600 V at VREF into 100 pF and 1 MOhm, chosen by the RANGE pin. A
7-bit trim of R_PTAT, set once at 27 C, takes out the error of each PTAT source. The trim
latches, their decoder and the level shifters run from a 1.2 V logic supply, VDDD.

```
 VDDD  RST_N LOAD TRIM[6:0] RANGE
   |     |    |      |        |
 +-v-----v----v------v--------v-+ TH[6:0] BN[3:0] RNG +--------+ FRC +-----------------+
 | bgr_ctrl (reset latches,     |-------------------->| bgr_ls |<----| bgr_vddd_detect |<- VDDD
 | decoder; sg13g2 std cells)   |<--------------------+  x12   |     | forces the reset|
 +------------------------------+        POR_N        +---+----+     | pattern, POR_N  |
                                             G0..G10 (VDDA)| SEL     +-----------------+
 +----------------+   +------------------+   VBG    +-----------------+   VIN   +-------------+
 | bgr_startup    |-->| bgr_core         |--------->| bgr_range       |-------->| bgr_ota     |--> VREF
 | sinks the gate |   | Q1:Q2:Q3 144:12:6|          | rppd 2:1, break-|         | folded      |   100 pF
 | line at start  |   | NMOS cascodes,   |          | before-make tap |         | cascode,    |   1 MOhm
 +----------------+   | mirror, R, R_PTAT|          +-----------------+         | NMOS output |
                      | ladder, switches |<-- G0..G10                           +------^------+
                      +--------+---------+                                              |
                               +---------------- IPTAT (Q3) ------------------->+-------+-----+
                                                                                | bgr_bias    |
                                                                                +-------------+
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of bgr_ctrl and the level-shifter inputs |
| VSS | ground | 0 V | common ground |
| TRIM[6:0] | input | VDDD | trim code, 0 to 127; a higher code gives a higher VREF |
| RANGE | input | VDDD | 0 selects 1.200 V, 1 selects 0.600 V |
| LOAD | input | VDDD | the latches follow TRIM and RANGE while high and hold while low |
| RST_N | input | VDDD | low forces code 64 on the 0.600 V range, so a reset never overdrives a 0.6 V rail |
| VREF | output | 1.200 or 0.600 V | buffered reference, 100 pF and 1 MOhm |

## Quick start

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), the
OpenROAD flow scripts under `$FLOW_HOME`, ngspice, xschem, Yosys, Icarus Verilog, KLayout,
Magic and netgen, and `signoff`, the sign-off command installed on this machine. Python needs
numpy, scipy, matplotlib and pytest (requirements.txt).

    make sim

builds every netlist, draws and extracts bgr_core, runs the function bench at typical and
ends with one line of VREF on both ranges (extracted core with its wire resistance, other
cells schematic). `make test` runs everything that CI runs.

## Results

`signoff run signoff/baitrim.toml` judges every row at typical, slow_cold and fast_hot, with
10 mismatch samples at each corner for the trim rows. Every bench of the whole circuit
simulates bgr_core from its extracted layout with its wire resistance (layout/bgr_core.py,
[doc/bgr_core.png](doc/bgr_core.png)) and every other cell from its schematic with estimated
wire loads. [doc/datasheet.md](doc/datasheet.md) gives every row with its limit, typical and
worst figure and its source (model, schematic or extracted). The main figures below come from
the `signoff run signoff/baitrim.toml` inside `.ci/run` on a clean clone of revision 7976424,
which ended in SIGNOFF PASS. The whole of `.ci/run` took 6,917 core-seconds and 17.1 minutes
on 8 cores (doc/cost.rst), against 22,100 and 65 minutes at revision 9e0f9aa; its longest
single run, a typical trim sample, took 383 s (signoff/pending). The `.ci/run` of a clean
clone of revision ca3cf73, with no circuit changed, took 7,892 core-seconds and 19.8 minutes,
above the target of 7,200 (signoff/pending, `ci_core_seconds`), and its longest run 349 s;
that of revision adcd43a, with the same circuit and benches, took 9,613 core-seconds and
24.5 minutes on the same machine two hours later (doc/cost.rst).
The tester aims
at 1.20055 V, so the trimmed errors now lie on both sides of the target:

| Figure | Typical | Worst of the three corners | Limit |
|---|---|---|---|
| untrimmed error at code 64 | 0.012 % | 0.583 % (fast_hot) | 2 % |
| trimmed error, 1.2 V range | -0.127 to +0.097 % | +0.146 % (slow_cold sample) | ±0.5 % |
| trimmed error, 0.6 V range | -0.144 to +0.132 % | -0.151 % (fast_hot sample) | ±0.5 % |
| drift after trim (stretch 25 ppm/C met) | 6.0 to 10.9 ppm/C | 14.6 ppm/C (slow_cold sample) | 50 ppm/C |
| largest trim step, steps that do not rise | 1.18 mV, 0 | 1.19 mV (fast_hot sample), 0 | 1.5 mV, 0 |
| reach of the trim, smaller side of both ranges | 6.10 sigma | 5.61 sigma (slow_cold) | at least 4.5 sigma |
| untrimmed sigma, 100 samples at code 64, 1.2 V range | 11.06 mV (90 % interval 9.91 to 12.54) | - | - |
| model's sigma over the measured one | 0.867 | 0.867 (slow_cold) | 0.8 to 1.25 |
| part trimmed to code 0 or 127: error, drift | -0.066 %, 7.0 ppm/C | -0.075 %, 7.7 ppm/C (slow_cold) | ±0.5 %, 50 ppm/C |
| noise, 10 Hz to 100 kHz, code 64 (stretch 40 uV missed) | 44.3 uV | 49.6 uV (fast_hot) | 60 uV |
| noise at code 0 and code 127 | 38.4 and 50.1 uV | 43.1 and 56.1 uV (fast_hot) | 60 uV |
| PSRR at 10 kHz | 59.4 dB | 58.6 dB (slow_cold) | 40 dB |
| buffer phase margin, 100 pF | 63.4 deg | 60.7 deg (fast_hot) | 55 deg |
| start-up to 1 % | 10.4 us | 15.7 us (slow_cold, 1 us ramp) | 50 us |
| supply current | 90.7 uA | judged at typical alone; the VDDA current at fast_hot is above 120 uA | 120 uA |
| model against transistors, trimmed VREF(T) | 0.54 mV | 0.54 mV (typical) | 1.5 mV |
| logic bench failures, unknown outputs after reset | 0, 0 | - | 0 |
| bgr_ctrl setup and hold slack, route violations | 4.64 ns, 0.18 ns, 0 | - | 0 ns, 0 ns, 0 |

The trim reaches at least 5.6 sigma of the untrimmed spread on either side at every
corner, because the 162 npn units halve the spread and the linear ladder widens the span to about
137 mV (doc/trim.rst). The error model (model/baitrim_model.py) is fitted at each corner from
block runs, agrees with the transistors' trimmed VREF(T) within 0.54 mV, and predicts
the untrimmed spread within 14 % of the 100 measured samples. It splits the spread
source by source: the three npn arrays give nearly all of it, and the trim removes them to a few
microvolts. What the trim leaves is set by the closed ladder switches' TC, the rppd TC through
VBE2 and the curvature of VBE, which the datasheet lists.

signoff/bgr_core.toml judges the drawn core alone (306 x 192 um): DRC, LVS (66 devices after
netgen's parallel merging, 20 ports), its extraction with resistance, core_pm on the extracted
cell (84.6 deg at fast_hot, the worst) and the planted layout fault, and ended in SIGNOFF PASS in
`signoff run signoff/bgr_core.toml` on revision 7976424. Our own measure of the
kit's LU.b and wide-line spacing rules (`python3 layout/rules.py build/gds/bgr_core.gds
bgr_core`, run by `make test`) finds no violation. Four planted faults are caught: the base
divider ten units short (function_typical), the 2-LSB ladder segment typed and drawn with eight
units in place of twelve (model_trim_step, now from the short ladder bench), an npn unit of Q2 wired as Q1 in the layout (LVS),
and the thermometer decoder one segment high (logic_bench).

Block benches at twelve crossings of process, supply, temperature and passives that the
three corners miss are in [doc/crossings.rst](doc/crossings.rst) (`make crossings`, outside
CI). The untrimmed spread over 100 samples and the reach of the trim come from the spread
bench, the model's ladder from the ladder bench, and the model against the transistors from
the model bench. `make trim-spread` trims 100 parts at typical as the trim bench does, with
the tester's aim and with an aim at 1.200 V, and writes
[doc/trim_spread.rst](doc/trim_spread.rst): its 100 parts (trim bench of revision 4bc5ad0, and again of revision ca3cf73 with every figure the same,
extracted core, other cells schematic) read \|mean\| + 3 sigma of
0.167 % on the 1.2 V range and 0.192 % on the 0.6 V range with the centred aim, against 0.210 %
and 0.245 % with the aim at 1.200 V, so the goal of 0.15 % is missed (signoff/pending). What the sign-off costs, bench by bench, is in
[doc/cost.rst](doc/cost.rst). What is not met stands in [signoff/pending](signoff/pending),
which `make test` prints.

## Commands

    make sim        # the function bench at typical, then VREF on both ranges
    make test       # pytest, our own rule check, then `signoff run` on every configuration
    make datasheet  # doc/datasheet.md and its plots from the last signoff run and the model
    make flow       # bgr_ctrl through the stock OpenROAD flow into build/flow (about a minute)
    make layout     # build/gds/bgr_core.gds from layout/bgr_core.py
    make layout-png # doc/bgr_core.png
    make crossings  # block benches at the crossings, writes doc/crossings.rst (about 12 min on 3 cores)
    make trim-spread  # 100 parts trimmed at typical, writes doc/trim_spread.rst (hours, outside CI)

`make` builds every netlist from source into build/: the leaf cells from their xschem
schematics (xschem/, drawn in xschem's file format and kept as the source) and bgr_ctrl
mapped by Yosys onto the kit's standard cells. `make test` also draws the core and extracts
it with its wire resistance (`signoff extract`, then tools/merge_extracted.py into
build/pex/). Both configurations name that merged netlist as bgr_core's extraction, so
signoff compares it with the schematic and simulates it.
`tools/blocksim benches/blocks/X.sp CORNER` runs a block bench.

`signoff run` ends in one verdict line, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed stands in signoff/pending.

## Where the circuit departs from the plan

- Q1:Q2:Q3 is 144:12:6 units with R of 7 units. The kit draws one area factor for each
  npn13G2 instance, so the 162 units narrow the untrimmed spread, and the 12:1 ratio keeps
  R_PTAT / R, and with it the noise, below the plan's (doc/trim.rst). Q3's collector current
  feeds bgr_bias, which mirrors the core's PTAT current to the buffer.
- The ladder switches are in bgr_core, each beside its own segment, and are sized to the same
  on-resistance for every LSB that they short, so every code step is the same 0.95 LSB. The LSB
  is a twenty-fourth of the rppd unit (40.2 Ohm).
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
- bgr_core is extracted with its wire resistance, and tools/merge_extracted.py keeps every wire
  resistor and capacitor while it merges fingers, drops dummies and lists the devices in the
  order that KLU needs.
- The tester aims at 1.20055 V at 27 C, the reading that centres the nominal part's trimmed
  box, because the trimmed curve peaks near 27 C (doc/trim.rst). Every row is still judged
  against 1.200 V and 0.600 V.
- The sequence, trim-monotonicity, trim-reach, model-spread, end-code and rppd-noise rows and
  the level-shifter stress row are the project's own, on top of the specification's.

## Documents

- [doc/datasheet.md](doc/datasheet.md): every row with its typical and worst figure and its
  source, the error split and the plots (generated by `make datasheet`).
- [doc/schematics.rst](doc/schematics.rst): how the leaf schematics are drawn, and the netgen
  comparison with the typed netlists they replaced.
- [doc/logic.rst](doc/logic.rst): the trim logic, its testbench, reset test and flow.
- [doc/design_review.rst](doc/design_review.rst): the review's findings and what covers each.
- [doc/failures.rst](doc/failures.rst): each design failure met, with its cause and fix.
- [doc/trim.rst](doc/trim.rst): the ladder, the npn arrays, the reach and the drawn ladder's sweep.
- [doc/error_budget.rst](doc/error_budget.rst): the error left after trim, term by term.
- [doc/crossings.rst](doc/crossings.rst): block benches at the crossings (generated).
- [doc/trim_spread.rst](doc/trim_spread.rst): the trimmed accuracy over many parts (generated).
- [doc/cost.rst](doc/cost.rst): what the sign-off costs, bench by bench, and the cuts made.

The trim and its error budget follow the first-order error analysis of the Brokaw cell in
Gupta and Rincón-Mora, "Predicting the effects of error sources in bandgap reference
circuits", Sections 3 and 4.
