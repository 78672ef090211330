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

Every figure comes from the schematic: no block is drawn yet. Each is from
`signoff sim signoff/baitrim.toml BENCH --corner typical` on the bench named beside it,
nominal devices unless the run says samples (`--samples 10`, the trim rows' own seeds).
`signoff run signoff/baitrim.toml`, which CI runs, judges every row at typical, slow_cold
and fast_hot as well; ls_stress sets its own corner (sf devices, VDDA 3.6 V, VDDD 1.08 V,
-40 C). Rows marked (own) are the project's, on top of the specification's.

| Row | Limit | Typical | Run |
|---|---|---|---|
| function_typical | at most 1 % | 0.110 % | function, typical |
| function | at most 2 % | 0.110 % | function, typical |
| vce_max | at most 1.4 V | 0.877 V | function, typical |
| trim_step | at most 1.5 mV | 1.166 mV, worst of 10 samples | trim, typical, 10 samples |
| trim_cover | at least 0 mV | 17.9 mV, least of 10 | trim, typical, 10 samples |
| accuracy_1v2 | within 0.5 % | -0.218 %, worst of 10 | trim, typical, 10 samples |
| accuracy_0v6 | within 0.5 % | -0.237 %, worst of 10 | trim, typical, 10 samples |
| drift_1v2 (stretch 25) | at most 50 ppm/C | 13.5 ppm/C, worst of 10 | trim, typical, 10 samples |
| drift_0v6 (stretch 25) | at most 50 ppm/C | 13.3 ppm/C, worst of 10 | trim, typical, 10 samples |
| noise (stretch 40 uV, missed) | at most 60 uV | 45.5 uV | noise, typical |
| psrr | at least 40 dB | 60.8 dB | psrr, typical |
| buffer_pm | at least 55 deg | 63.4 deg, DC loop gain 97.3 dB | buffer, typical |
| core_pm | at least 45 deg | 88.0 deg | core_loop, typical |
| startup | at most 50 us | 10.3 us, worst of 8 ramps and ranges | startup, typical |
| supply_current | at most 120 uA | 89.6 uA | supply, typical |
| model_agreement | at most 1.5 mV | not built | - |
| logic_bench, logic_reset | 0 | not built | - |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 | not built | - |
| sequence_settle (own) | at most 50 us | 7.4 us, worst of 4 cases | sequence, typical |
| sequence_error (own) | at most 2 % | 0.111 %, worst of 4 | sequence, typical |
| sequence_peak (own) | at most 10 % | 3.76 %, worst of 4 | sequence, typical |
| trim_monotonic (own) | 0 steps | 0 in every sample | trim, typical, 10 samples |
| noise_rppd_silent (own) | 0 parts | 0 | noise, typical |
| ls_stress (own) | 0 lines | 0 stuck, 24 ns worst delay | ls_stress, its own corner |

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
