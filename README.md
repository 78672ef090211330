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

Figures from the schematic (no block is drawn yet), each from the run named beside it.
`signoff sim signoff/baitrim.toml BENCH --corner typical` runs the nominal circuit;
`signoff run signoff/baitrim.toml` runs every row at all three corners, with 10 mismatch
samples for the trim rows.

| Row | Limit | Typical | Run |
|---|---|---|---|
RESULTS_TABLE

Rows not met yet, and every part of the specification not built yet, stand in
[signoff/pending](signoff/pending), which `make test` prints.

## Commands

    make sim     # the function bench at typical: VREF after reset and on both ranges
    make test    # pytest, then `signoff run` on every configuration in signoff/

`make` builds every netlist from source into build/: the xschem schematics (typed from the
sources in xschem/src by tools/spice2sch.py, core from tools/gen_bgr_core.py) and bgr_ctrl
mapped by Yosys onto the kit's standard cells. `tools/blocksim benches/blocks/X.sp CORNER`
runs a block bench.

The project needs `signoff`, the sign-off command installed on this machine, beside
ngspice, xschem, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends in one
verdict line, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

## Where the circuit departs from the plan

- Q3 is half of Q2 (2 units) and its collector current feeds bgr_bias, which mirrors the
  core's PTAT current to the buffer.
- The core's output device is an NMOS follower (40 um / 1 um) driving VBG.
- Each Brokaw branch runs 9.5 uA, on an rppd unit of w = 2 um, l = 7.2 um, for noise
  (see doc/failures.rst).
- The sequence, trim-monotonicity, rppd-noise and level-shifter stress rows are the
  project's own, on top of the specification's.

## Documents

- [doc/design_review.rst](doc/design_review.rst): the review's findings and what covers each.
- [doc/failures.rst](doc/failures.rst): each design failure met, with its cause and fix.

The trim and its error budget follow the first-order error analysis of the Brokaw cell in
Gupta and Rincón-Mora, "Predicting the effects of error sources in bandgap reference
circuits", Sections 3 and 4.
