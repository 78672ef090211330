*Written by `make datasheet` (model/datasheet.py) from the values of the last `signoff run signoff/baitrim.toml` (build/signoff/baitrim/spec/values.csv), its run folders and the error model; the run was made on revision 7976424. Edit the writer, not this file.*

# Baitrim

Baitrim is a buffered Brokaw bandgap reference in IHP SG13G2 for the analog rails of a processor die. It runs from 3.0 to 3.6 V on sg13_hv devices from -40 to 125 C and gives 1.200 V or 0.600 V at VREF, chosen by the RANGE pin. One 7-bit trim of the PTAT resistor at 27 C takes out the error of every PTAT source, and a first-order model of the cell says which sources it leaves.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the trim latches and the level-shifter inputs |
| VSS | ground | 0 V | common ground |
| TRIM[6:0] | input | VDDD | trim code, 0 to 127; a higher code gives a higher VREF |
| RANGE | input | VDDD | 0 selects 1.200 V, 1 selects 0.600 V |
| LOAD | input | VDDD | latches follow TRIM and RANGE while high and hold while low |
| RST_N | input | VDDD | low forces code 64 on the 0.600 V range |
| VREF | output | 1.200 or 0.600 V | buffered reference, 100 pF and 1 MOhm load |

## Specification

Every row of the sign-off configuration, with its typical and worst figure over the typical, slow_cold and fast_hot corners of the last `signoff run signoff/baitrim.toml`. Rows with mismatch samples give their worst sample. Transistor rows simulate bgr_core from its extracted layout and every other cell from its schematic.

| Row | What | Limit | Typical | Worst | Source |
|---|---|---|---|---|---|
| function_typical | Untrimmed VREF error at mid-scale code, worse range, typical | at most 1 % | 0.01217 % | 0.01217 % (typical) | transistors, bgr_core extracted, other cells schematic |
| function | Untrimmed VREF error at mid-scale code, worse range | at most 2 % | 0.01217 % | 0.5834 % (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| vce_max | Largest npn13G2 collector-emitter voltage in operation | at most 1.4 V | 0.8579 V | 0.9493 V (slow_cold) | transistors, bgr_core extracted, other cells schematic |
| trim_step | Largest trim step at 27 C, 1.2 V range, before trim | at most 1.5 mV | 1.185 mV | 1.186 mV (fast_hot sample 3) | transistors, bgr_core extracted, other cells schematic |
| trim_cover | Reach of the trim ladder beyond the untrimmed error | at least 0 mV | 53 mV | 47.93 mV (slow_cold sample 9) | transistors, bgr_core extracted, other cells schematic |
| accuracy_1v2 | Trimmed VREF error from -40 to 125 C, 1.2 V range | -0.5 to 0.5 % | -0.1266 % | 0.1463 % (slow_cold sample 3) | transistors, bgr_core extracted, other cells schematic |
| accuracy_0v6 | Trimmed VREF error from -40 to 125 C, 0.6 V range | -0.5 to 0.5 % | -0.1438 % | -0.1508 % (fast_hot sample 10) | transistors, bgr_core extracted, other cells schematic |
| drift_1v2 | Box-method drift after trim, 1.2 V range | at most 50 ppm/C | 10.9 ppm/C | 14.51 ppm/C (slow_cold sample 3) | transistors, bgr_core extracted, other cells schematic |
| drift_0v6 | Box-method drift after trim, 0.6 V range | at most 50 ppm/C | 11 ppm/C | 14.59 ppm/C (slow_cold sample 3) | transistors, bgr_core extracted, other cells schematic |
| drift_1v2_stretch (stretch) | Box-method drift after trim, 1.2 V range (stretch) | at most 25 ppm/C | 10.9 ppm/C | 14.51 ppm/C (slow_cold sample 3) | transistors, bgr_core extracted, other cells schematic |
| drift_0v6_stretch (stretch) | Box-method drift after trim, 0.6 V range (stretch) | at most 25 ppm/C | 11 ppm/C | 14.59 ppm/C (slow_cold sample 3) | transistors, bgr_core extracted, other cells schematic |
| noise | Output noise 10 Hz to 100 kHz, 1.2 V range | at most 60 uV | 44.3 uV | 49.63 uV (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| noise_stretch (stretch) | Output noise 10 Hz to 100 kHz, 1.2 V range (stretch) | at most 40 uV | 44.3 uV | 49.63 uV (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| psrr | Supply rejection at 10 kHz, worse range | at least 40 dB | 59.42 dB | 58.56 dB (slow_cold) | transistors, bgr_core extracted, other cells schematic |
| buffer_pm | Output buffer phase margin into 100 pF, worse range | at least 55 deg | 63.42 deg | 60.71 deg (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| core_pm | Brokaw loop phase margin | at least 45 deg | 86.19 deg | 84.57 deg (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| startup | VREF within 1% after VDDA crosses 3.0 V | at most 50 us | 10.37 us | 15.74 us (slow_cold range_sel=0 tramp=1e-06) | transistors, bgr_core extracted, other cells schematic |
| supply_current | VDDA current | at most 120 uA | 90.69 uA | judged at typical alone; the VDDA current at fast_hot is above 120 uA | transistors, bgr_core extracted, other cells schematic |
| model_agreement | Model against transistors, trimmed VREF from -40 to 125 C | at most 1.5 mV | 0.5411 mV | 0.5411 mV (typical) | model against the extracted core |
| logic_bench | Self-checking logic bench, failed checks | at most 0 count | 0 count | 0 count (typical) | RTL and gate netlist (Icarus) |
| logic_reset | Outputs unknown after reset in Icarus | at most 0 count | 0 count | 0 count (typical) | RTL and gate netlist (Icarus) |
| flow_setup | Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 4.638 ns | 4.638 ns (typical) | routed bgr_ctrl (OpenROAD) |
| flow_hold | Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1787 ns | 0.1787 ns (typical) | routed bgr_ctrl (OpenROAD) |
| flow_violations | Detailed-route violations | at most 0 count | 0 count | 0 count (typical) | routed bgr_ctrl (OpenROAD) |
| sequence_settle | VREF within 1% after a supply event: VDDD 100 us late, VDDD first, a 20 us VDDD dropout, the core started from zero current, the core started off with VBG high | at most 50 us | 9.368 us | 15.24 us (slow_cold seq_case=4) | transistors, bgr_core extracted, other cells schematic |
| sequence_error | VREF error after a supply event against the reset pattern (0.600 V) or the loaded range; a latch that wakes in another state reads as an error | at most 2 % | 0.0122 % | 0.5834 % (fast_hot seq_case=3) | transistors, bgr_core extracted, other cells schematic |
| sequence_lines | Switch gates G0 to G10 and the range select not at their expected level at the end of a supply event | at most 0 count | 0 count | 0 count (typical seq_case=0) | transistors, bgr_core extracted, other cells schematic |
| sequence_peak | VREF overshoot above its final value after a supply event; not in seq_case 4, which starts with VREF high | at most 10 % | 3.862 % | 5.443 % (fast_hot seq_case=1) | transistors, bgr_core extracted, other cells schematic |
| startup_error | Settled VREF against the range's target after a start from every node at 0 V, the function row's limit | at most 2 % | 0.0122 % | 0.5834 % (fast_hot range_sel=0 tramp=1e-06) | transistors, bgr_core extracted, other cells schematic |
| range_excursion | VREF beyond its new value after a range change at code 64: RANGE 1.2 V to 0.6 V, 0.6 V to 1.2 V, RST_N asserted on the 1.2 V range | at most 2 % | 0.1847 % | 0.3587 % (fast_hot step_case=1) | transistors, bgr_core extracted, other cells schematic |
| range_settle | Time from the pin edge until VREF stays within 1% of its new value after the same range changes | at most 20 us | 5.566 us | 6.453 us (slow_cold step_case=0) | transistors, bgr_core extracted, other cells schematic |
| model_trim_step | Largest step between neighbouring codes at 27 C, 1.2 V range, from the model's ladder fit | at most 1.5 mV | 1.234 mV | 1.251 mV (fast_hot) | model |
| trim_reach | How far code 0 and code 127 move VREF below and above its target at 27 C, the smaller of the four sides on both ranges, in sigma of the untrimmed spread over 100 samples at code 64 and 27 C | at least 4.5 sigma | 6.102 sigma | 5.612 sigma (slow_cold) | transistors, bgr_core extracted, other cells schematic |
| model_sigma | The model's untrimmed sigma over the measured 100-sample sigma, 1.2 V range | 0.8 to 1.25 ratio | 0.8674 ratio | 0.867 ratio (slow_cold) | model against 100 samples of the transistors |
| trim_monotonic | Steps from code n to n+1 at 27 C that do not raise VREF, 1.2 V range | at most 0 count | 0 count | 0 count (typical sample 1) | transistors, bgr_core extracted, other cells schematic |
| end_accuracy_1v2 | Error from -40 to 125 C of a part trimmed at 27 C to code 0 or 127, 1.2 V range: the nominal part at that code with the PTAT error that the code cancels taken out | -0.5 to 0.5 % | -0.0662 % | -0.0754 % (slow_cold) | transistors, bgr_core extracted, other cells schematic |
| end_accuracy_0v6 | The same on the 0.6 V range | -0.5 to 0.5 % | -0.0652 % | -0.0747 % (slow_cold) | transistors, bgr_core extracted, other cells schematic |
| end_drift_1v2 | Box-method drift of a part trimmed to code 0 or 127, 1.2 V range | at most 50 ppm/C | 6.966 ppm/C | 7.718 ppm/C (slow_cold) | transistors, bgr_core extracted, other cells schematic |
| end_drift_0v6 | Box-method drift of a part trimmed to code 0 or 127, 0.6 V range | at most 50 ppm/C | 6.971 ppm/C | 7.72 ppm/C (slow_cold) | transistors, bgr_core extracted, other cells schematic |
| noise_code0 | Output noise 10 Hz to 100 kHz at code 0, 1.2 V range, the specification's noise limit | at most 60 uV | 38.36 uV | 43.08 uV (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| noise_code127 | Output noise 10 Hz to 100 kHz at code 127, 1.2 V range, the specification's noise limit | at most 60 uV | 50.15 uV | 56.1 uV (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| noise_rppd_silent | rppd parts that the noise analysis finds silent | at most 0 count | 0 count | 0 count (typical) | transistors, bgr_core extracted, other cells schematic |
| ls_stress | Shifter outputs not at their rail after code 127 / code 0 / code 127 with both ranges, VDDA 3.6 V, VDDD 1.08 V, -40 C, sf | at most 0 count | 0 count | 0 count (typical) | transistors, bgr_core extracted, other cells schematic |

## Trim procedure

The tester trims each part once, at 27 C, on the 1.2 V range (RANGE low). With LOAD high it steps TRIM through all 128 codes and reads VREF at each, then takes the code whose reading is nearest 1200.55 mV and leaves LOAD low to hold it. That aim, not 1.200 V, centres the box of the nominal part's trimmed VREF over -40 to 125 C, because the trimmed curve peaks near 27 C (doc/trim.rst); the 0.6 V range follows at half the offset. The latches hold the code only while VDDD is up: after a loss of VDDD or a reset through RST_N the macro runs at the reset pattern (code 64 on the 0.600 V range), and the code must be loaded again.

## Trimmed accuracy: what the trim removes and what it leaves

The model traces each source through the Brokaw cell (Gupta and Rincón-Mora, "Predicting the effects of error sources in bandgap reference circuits", Sections 3 and 4). A random source is taken at one sigma of its own spread, from block mismatch runs at 27 C inside the spread bench at typical (300 npn units at each density, 40 copies of the other blocks, on a seed far from the samples'); a systematic source is taken at its own size. The trim is modelled as a continuous change of R_PTAT at 27 C, so the quantisation of the ladder is left out here.

| Source | Before trim, 1.2 V (mV) | Before trim, 0.6 V (mV) | Left, 1.2 V (mV) | Left, 0.6 V (mV) | Trim removes it |
|---|---|---|---|---|---|
| npn Q1 array (area ratio) | 1.612 | 0.806 | 0.001 | 0.000 | yes |
| npn Q2 array (area ratio, VBE2, Q3 share) | -8.613 | -4.306 | -0.001 | -0.001 | yes |
| npn Q3 array (its share of R_PTAT) | 3.553 | 1.777 | 0.002 | 0.001 | yes |
| PMOS mirror MP1 to MP2 | 1.276 | 0.638 | 0.000 | 0.000 | yes |
| R against R_PTAT | 0.947 | 0.473 | 0.000 | 0.000 | yes |
| R, local tolerance | -0.048 | -0.024 | 0.000 | 0.000 | yes |
| follower offset | 0.283 | 0.283 | -0.099 | 0.174 | no |
| base divider | -0.134 | -0.067 | 0.047 | 0.024 | no |
| range divider (0.6 V only) | 0.000 | 0.224 | 0.000 | 0.224 | no |
| rppd TC through VBE2 | 0.000 | 0.000 | -0.678 | -0.339 | no |
| closed ladder switches' TC | 0.000 | 0.000 | 1.792 | 0.896 | no |
| npn base current in the divider | 0.211 | 0.106 | 0.228 | 0.114 | no |
| rppd end TC (one unit length) | 0.000 | 0.000 | 0.000 | 0.000 | no error |

The model's prediction beside the trim bench's own samples (each trimmed at the code that its own 27 C readings pick):

| Corner | Untrimmed sigma, model (mV) | Untrimmed sigma, samples (mV) | Trimmed error, model nominal (%) | Left sigma, model (mV) | Trimmed error, samples, worst (%) | Samples |
|---|---|---|---|---|---|---|
| typical | 9.59 | 11.23 | 0.066 | 0.329 | -0.127 | 10 |
| slow_cold | 9.60 | 11.23 | -0.091 | 0.326 | 0.146 | 10 |
| fast_hot | 9.59 | 11.23 | 0.078 | 0.329 | -0.138 | 10 |

A sigma from n samples is itself uncertain by about 1/sqrt(2(n - 1)) of its value: 24 % for the 10 trim samples at a corner. The spread of the untrimmed error comes almost all from the three npn arrays, whose kit mismatch gives each npn13G2 instance about 10 % of saturation current whatever its size.

## Spread and reach of the trim

The spread bench draws 100 samples of the whole circuit at code 64 and 27 C on seeds far from 1, the same draws at every corner, and reads code 0 and code 127 on the nominal circuit. The reach is how far the end codes move VREF from its target, in mV and in sigma of that spread; the fraction outside is the model's normal tail beyond the reach on both sides.

| Corner | Sigma, 1.2 V (mV, 90 % interval) | Sigma, 0.6 V (mV) | Model sigma, 1.2 V (mV) | Below, 1.2 V (mV / sigma) | Above, 1.2 V (mV / sigma) | Smallest side, both ranges (sigma) | Outside, model (%) |
|---|---|---|---|---|---|---|---|
| typical | 11.06 (9.91 to 12.54) | 5.51 | 9.59 | 68.8 / 6.22 | 67.5 / 6.10 | 6.10 | 1.5e-10 |
| slow_cold | 11.07 (9.92 to 12.55) | 5.52 | 9.60 | 62.1 / 5.61 | 74.1 / 6.70 | 5.61 | 5.4e-09 |
| fast_hot | 11.05 (9.90 to 12.53) | 5.51 | 9.59 | 73.0 / 6.60 | 63.3 / 5.73 | 5.73 | 2.2e-09 |

Q1 runs at about 66 nA a unit, where its VBE lies below the range that the kit's npn13G2 model card gives as valid, so the model's VBE there is an extrapolation of the kit's.

The samples' worst trimmed error lies at most 0.061 % beyond the model's nominal figure. Half a trim step (about 0.04 %) and twice the model's left sigma (about 0.04 %) together are of that size.

After the trim the error is set by sources the trim cannot reach. At typical the largest are closed ladder switches' TC (1.79 mV), rppd TC through VBE2 (0.68 mV), npn base current in the divider (0.23 mV). The curvature of VBE is not a source in this table; it is in the model's nominal trimmed error above. The random PTAT sources, which make up nearly all of the untrimmed spread, leave well under a tenth of a millivolt each.

![VREF over temperature](datasheet_vref.png)

![Error split](datasheet_split.png)

## Model against transistors

| Corner | Code, model | Code, transistors | Largest difference of trimmed VREF, -40 to 125 C (mV) | VBE fit residual (mV) | Largest step at 27 C, model (mV) | Largest step at 125 C, model (mV) |
|---|---|---|---|---|---|---|
| typical | 65 | 65 | 0.541 | 0.085 | 1.234 | 1.634 |
| slow_cold | 58 | 58 | 0.317 | 0.084 | 1.219 | 1.612 |
| fast_hot | 69 | 69 | 0.506 | 0.086 | 1.251 | 1.658 |

The model's parameters are fitted at each corner from block runs: one npn unit at the Q1 and Q2 densities over temperature (VG0, eta and one measured point, after Pease, "What's all this VBE stuff, anyhow?"), the rppd unit, the drawn ladder with its switches open and closed, the base and range dividers and the follower. The trim is set at 27 C, where the specification holds its step to 1.5 mV. At 125 C the same step is larger, because one LSB carries the PTAT current and the closed switches grow with temperature, and the model puts it above 1.5 mV; the trim bench reads steps at 27 C only.

## Noise

| Corner | Transistors, .noise (uV rms) | Model (uV rms) | Largest model shares |
|---|---|---|---|
| typical | 44.3 | 42.4 | mirror mp1 and mp2 45 %, r 32 %, npn shot q1 and q2 13 % |
| slow_cold | 40.1 | 40.5 | mirror mp1 and mp2 52 %, r 29 %, npn shot q1 and q2 12 % |
| fast_hot | 49.6 | 45.0 | mirror mp1 and mp2 37 %, r 36 %, npn shot q1 and q2 15 % |

Both integrate from 10 Hz to 100 kHz on the 1.2 V range. The model takes the mirror's and the follower's densities from .noise runs of those blocks, and the shot and thermal noise of the npn and rppd parts from their currents and resistances.

![Output noise density](datasheet_noise.png)

## Supply rejection and start-up

![PSRR](datasheet_psrr.png)

![Start-up, 10 us ramp](datasheet_startup.png)
