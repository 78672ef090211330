*Written by `make datasheet` (model/datasheet.py) from the values of the last `signoff run signoff/baitrim.toml` (build/signoff/baitrim/spec/values.csv), its run folders and the error model; the run was made on revision 635d2fc. Edit the writer, not this file.*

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
| function_typical | Untrimmed VREF error at mid-scale code, worse range, typical | at most 1 % | 0.1102 % | 0.1102 % (typical) | transistors, bgr_core extracted, other cells schematic |
| function | Untrimmed VREF error at mid-scale code, worse range | at most 2 % | 0.1102 % | 0.482 % (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| vce_max | Largest npn13G2 collector-emitter voltage in operation | at most 1.4 V | 0.8981 V | 0.9823 V (slow_cold) | transistors, bgr_core extracted, other cells schematic |
| trim_step | Largest trim step at 27 C, 1.2 V range, before trim | at most 1.5 mV | 1.212 mV | 1.217 mV (slow_cold sample 2) | transistors, bgr_core extracted, other cells schematic |
| trim_cover | Reach of the trim ladder beyond the untrimmed error | at least 0 mV | 7.881 mV | 1.162 mV (slow_cold sample 2) | transistors, bgr_core extracted, other cells schematic |
| accuracy_1v2 | Trimmed VREF error from -40 to 125 C, 1.2 V range | -0.5 to 0.5 % | -0.193 % | -0.2396 % (fast_hot sample 9) | transistors, bgr_core extracted, other cells schematic |
| accuracy_0v6 | Trimmed VREF error from -40 to 125 C, 0.6 V range | -0.5 to 0.5 % | -0.2021 % | -0.244 % (slow_cold sample 1) | transistors, bgr_core extracted, other cells schematic |
| drift_1v2 | Box-method drift after trim, 1.2 V range | at most 50 ppm/C | 11.19 ppm/C | 12.82 ppm/C (fast_hot sample 9) | transistors, bgr_core extracted, other cells schematic |
| drift_0v6 | Box-method drift after trim, 0.6 V range | at most 50 ppm/C | 11.15 ppm/C | 12.78 ppm/C (fast_hot sample 9) | transistors, bgr_core extracted, other cells schematic |
| drift_1v2_stretch (stretch) | Box-method drift after trim, 1.2 V range (stretch) | at most 25 ppm/C | 11.19 ppm/C | 12.82 ppm/C (fast_hot sample 9) | transistors, bgr_core extracted, other cells schematic |
| drift_0v6_stretch (stretch) | Box-method drift after trim, 0.6 V range (stretch) | at most 25 ppm/C | 11.15 ppm/C | 12.78 ppm/C (fast_hot sample 9) | transistors, bgr_core extracted, other cells schematic |
| noise | Output noise 10 Hz to 100 kHz, 1.2 V range | at most 60 uV | 45.43 uV | 50.84 uV (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| noise_stretch (stretch) | Output noise 10 Hz to 100 kHz, 1.2 V range (stretch) | at most 40 uV | 45.43 uV | 50.84 uV (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| psrr | Supply rejection at 10 kHz, worse range | at least 40 dB | 59.84 dB | 58.8 dB (slow_cold) | transistors, bgr_core extracted, other cells schematic |
| buffer_pm | Output buffer phase margin into 100 pF, worse range | at least 55 deg | 63.44 deg | 60.74 deg (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| core_pm | Brokaw loop phase margin | at least 45 deg | 87.74 deg | 86.52 deg (fast_hot) | transistors, bgr_core extracted, other cells schematic |
| startup | VREF within 1% after VDDA crosses 3.0 V | at most 50 us | 10.41 us | 15.85 us (slow_cold range_sel=0 tramp=1e-06) | transistors, bgr_core extracted, other cells schematic |
| supply_current | VDDA current | at most 120 uA | 90.09 uA | 90.09 uA (typical) | transistors, bgr_core extracted, other cells schematic |
| model_agreement | Model against transistors, trimmed VREF from -40 to 125 C | at most 1.5 mV | 0.2302 mV | 0.2806 mV (fast_hot) | model against the extracted core |
| logic_bench | Self-checking logic bench, failed checks | at most 0 count | 0 count | 0 count (typical) | RTL and gate netlist (Icarus) |
| logic_reset | Outputs unknown after reset in Icarus | at most 0 count | 0 count | 0 count (typical) | RTL and gate netlist (Icarus) |
| flow_setup | Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 4.638 ns | 4.638 ns (typical) | routed bgr_ctrl (OpenROAD) |
| flow_hold | Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1787 ns | 0.1787 ns (typical) | routed bgr_ctrl (OpenROAD) |
| flow_violations | Detailed-route violations | at most 0 count | 0 count | 0 count (typical) | routed bgr_ctrl (OpenROAD) |
| sequence_settle | VREF within 1% after a supply event: VDDD 100 us late, VDDD first, a 20 us VDDD dropout, the core started from zero current, the core started off with VBG high | at most 50 us | 7.474 us | 12.02 us (slow_cold seq_case=1) | transistors, bgr_core extracted, other cells schematic |
| sequence_error | VREF error after a supply event against the reset pattern (0.600 V) or the loaded range; a latch that wakes in another state reads as an error | at most 2 % | 0.1105 % | 0.4814 % (fast_hot seq_case=3) | transistors, bgr_core extracted, other cells schematic |
| sequence_lines | Switch gates G0 to G10 and the range select not at their expected level at the end of a supply event | at most 0 count | 0 count | 0 count (typical seq_case=0) | transistors, bgr_core extracted, other cells schematic |
| sequence_peak | VREF overshoot above its final value after a supply event; not in seq_case 4, which starts with VREF high | at most 10 % | 3.778 % | 5.323 % (fast_hot seq_case=1) | transistors, bgr_core extracted, other cells schematic |
| startup_error | Settled VREF against the range's target after a start from every node at 0 V, the function row's limit | at most 2 % | 0.1102 % | 0.482 % (fast_hot range_sel=0 tramp=1e-06) | transistors, bgr_core extracted, other cells schematic |
| range_excursion | VREF beyond its new value after a range change at code 64: RANGE 1.2 V to 0.6 V, 0.6 V to 1.2 V, RST_N asserted on the 1.2 V range | at most 2 % | 0.1505 % | 0.3477 % (fast_hot step_case=1) | transistors, bgr_core extracted, other cells schematic |
| range_settle | Time from the pin edge until VREF stays within 1% of its new value after the same range changes | at most 20 us | 5.563 us | 6.464 us (slow_cold step_case=2) | transistors, bgr_core extracted, other cells schematic |
| model_trim_step | Largest step between neighbouring codes at 27 C, 1.2 V range, from the model's ladder fit | at most 1.5 mV | 1.094 mV | 1.099 mV (slow_cold) | model |
| trim_monotonic | Steps from code n to n+1 at 27 C that do not raise VREF, 1.2 V range | at most 0 count | 0 count | 0 count (typical sample 1) | transistors, bgr_core extracted, other cells schematic |
| noise_rppd_silent | rppd parts that the noise analysis finds silent | at most 0 count | 0 count | 0 count (typical) | transistors, bgr_core extracted, other cells schematic |
| ls_stress | Shifter outputs not at their rail after code 127 / code 0 / code 127 with both ranges, VDDA 3.6 V, VDDD 1.08 V, -40 C, sf | at most 0 count | 0 count | 0 count (typical) | transistors, bgr_core extracted, other cells schematic |

## Trimmed accuracy: what the trim removes and what it leaves

The model traces each source through the Brokaw cell (Gupta and Rincón-Mora, "Predicting the effects of error sources in bandgap reference circuits", Sections 3 and 4). A random source is taken at one sigma of its own spread, from 20 block mismatch runs inside the model bench at typical; a systematic source is taken at its own size. The trim is modelled as a continuous change of R_PTAT at 27 C, so the quantisation of the ladder is left out here.

| Source | Before trim, 1.2 V (mV) | Before trim, 0.6 V (mV) | Left, 1.2 V (mV) | Left, 0.6 V (mV) | Trim removes it |
|---|---|---|---|---|---|
| npn Q1 array (area ratio) | 4.149 | 2.075 | 0.002 | 0.001 | yes |
| npn Q2 array (area ratio, VBE2, Q3 share) | -14.763 | -7.382 | -0.004 | -0.002 | yes |
| npn Q3 array (its share of R_PTAT) | 5.716 | 2.858 | 0.004 | 0.002 | yes |
| PMOS mirror MP1 to MP2 | 1.048 | 0.524 | 0.000 | 0.000 | yes |
| R against R_PTAT | 0.848 | 0.424 | 0.000 | 0.000 | yes |
| R, local tolerance | -0.058 | -0.029 | 0.000 | 0.000 | yes |
| follower offset | 0.282 | 0.282 | -0.099 | 0.174 | no |
| base divider | -0.207 | -0.103 | 0.073 | 0.036 | no |
| range divider (0.6 V only) | 0.000 | 0.201 | -0.000 | 0.201 | no |
| rppd TC through VBE2 | 0.000 | 0.000 | -0.670 | -0.335 | no |
| closed ladder switches' TC | 0.000 | 0.000 | 1.329 | 0.665 | no |
| npn base current in the divider | 0.217 | 0.108 | 0.231 | 0.115 | no |
| rppd end TC (one unit length) | 0.000 | 0.000 | -0.000 | -0.000 | no |

The model's prediction beside the trim bench's own samples (each trimmed at the code that its own 27 C readings pick):

| Corner | Untrimmed sigma, model (mV) | Untrimmed sigma, samples (mV) | Trimmed error, model nominal (%) | Left sigma, model (mV) | Trimmed error, samples, worst (%) | Samples |
|---|---|---|---|---|---|---|
| typical | 16.43 | 23.98 | -0.182 | 0.236 | -0.193 | 10 |
| slow_cold | 12.74 | 24.00 | -0.129 | 0.234 | -0.189 | 10 |
| fast_hot | 21.94 | 23.97 | -0.154 | 0.239 | -0.240 | 10 |

A sigma from n samples is itself uncertain by about 1/sqrt(2(n - 1)) of its value: 24 % for the 10 trim samples at a corner and 16 % for the model's 20 block samples. The spread of the untrimmed error comes almost all from the three npn arrays, whose kit mismatch gives each unit about 10 % of saturation current at typical.

The model's untrimmed sigma lies 8 to 47 % under the samples' at the three corners. Part of that is the sampling error above; the rest is not explained yet, so the model's spread should be read as a lower estimate.

The samples' worst trimmed error lies at most 0.085 % beyond the model's nominal figure. Half a trim step (about 0.04 %) and twice the model's left sigma (about 0.04 %) together are of that size.

After the trim the error is set by sources the trim cannot reach. At typical the largest are closed ladder switches' TC (1.33 mV), rppd TC through VBE2 (0.67 mV), npn base current in the divider (0.23 mV). The curvature of VBE is not a source in this table; it is in the model's nominal trimmed error above. The random PTAT sources, which make up nearly all of the untrimmed spread, leave well under a tenth of a millivolt each.

![VREF over temperature](datasheet_vref.png)

![Error split](datasheet_split.png)

## Model against transistors

| Corner | Code, model | Code, transistors | Largest difference of trimmed VREF, -40 to 125 C (mV) | VBE fit residual (mV) | Largest step at 27 C, model (mV) | Largest step at 125 C, model (mV) |
|---|---|---|---|---|---|---|
| typical | 62 | 62 | 0.230 | 0.079 | 1.094 | 1.577 |
| slow_cold | 54 | 54 | 0.205 | 0.078 | 1.099 | 1.590 |
| fast_hot | 68 | 68 | 0.281 | 0.080 | 1.092 | 1.568 |

The model's parameters are fitted at each corner from block runs: one npn unit at the Q1 and Q2 densities over temperature (VG0, eta and one measured point, after Pease, "What's all this VBE stuff, anyhow?"), the rppd unit, the drawn ladder with its switches open and closed, the base and range dividers and the follower. The trim is set at 27 C, where the specification holds its step to 1.5 mV. At 125 C the same step is larger, because one LSB carries the PTAT current and the closed switches grow with temperature, and the model puts it above 1.5 mV; the trim bench reads steps at 27 C only.

## Noise

| Corner | Transistors, .noise (uV rms) | Model (uV rms) | Largest model shares |
|---|---|---|---|
| typical | 45.4 | 43.3 | mirror mp1 and mp2 44 %, r 32 %, npn shot q1 and q2 16 % |
| slow_cold | 41.2 | 41.4 | mirror mp1 and mp2 50 %, r 29 %, npn shot q1 and q2 14 % |
| fast_hot | 50.8 | 46.1 | mirror mp1 and mp2 36 %, r 35 %, npn shot q1 and q2 18 % |

Both integrate from 10 Hz to 100 kHz on the 1.2 V range. The model takes the mirror's and the follower's densities from .noise runs of those blocks, and the shot and thermal noise of the npn and rppd parts from their currents and resistances.

![Output noise density](datasheet_noise.png)

## Supply rejection and start-up

![PSRR](datasheet_psrr.png)

![Start-up, 10 us ramp](datasheet_startup.png)
