Every trim code on the extracted bgr_core (wire resistance in), at 27 C and at 125 C
* bgr_core from its extraction with resistance, the other cells from their schematics, loaded as
* in benches/core_alone.sp: follower and base divider, start-up, range divider at 1.2 V, bias and
* buffer. One source steps the code; the gate lines are decoded from it as the decoder and level
* shifters set them: segment k of the thermometer (k = 0..6) stays in R_PTAT (gate at VSS) while
* k < TRIM[6:4] and is shorted (gate at VDDA) otherwise; G7..G10 carry TRIM[3:0] (G7 bit 3, G10
* bit 0), a 1 keeping its segment in. A higher code therefore opens more segments.
* Steps are read on VREF (1.2 V range, the pin); VBG, the follower's output that the base divider
* scales down to the bases, is printed beside it.
.include build/pex/bgr_core.spice
.include build/xschem/bgr_follow.spice
.include build/xschem/bgr_startup.spice
.include build/xschem/bgr_range.spice
.include build/xschem/bgr_bias.spice
.include build/xschem/bgr_ota.spice

.options rshunt=1e12
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14 itl1=500 itl2=200

Vvdda VDDA 0 {vdd}
Xcore VDDA 0 VBG VB PG PC N2 VCASN IPTAT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 bgr_core
Xfol VDDA 0 N2 VBG VB PG PC bgr_follow
Xsu VDDA 0 VBG PG VCASN bgr_startup
Xrange VDDA 0 VBG VIN 0 VDDA bgr_range
Xbias VDDA 0 IPTAT VBP VBPC VBN VBNC bgr_bias
Xota VDDA 0 VIN VREF VREF VBP VBPC VBN VBNC bgr_ota
Cload VREF 0 100p
Rload VREF 0 1meg

* the code source sits half a step above the code, so floor() stays clear of its edges
Vcode code 0 64.5
BG0 G0 0 v = v(VDDA)*((floor(v(code)/16) > 0) ? 0 : 1)
BG1 G1 0 v = v(VDDA)*((floor(v(code)/16) > 1) ? 0 : 1)
BG2 G2 0 v = v(VDDA)*((floor(v(code)/16) > 2) ? 0 : 1)
BG3 G3 0 v = v(VDDA)*((floor(v(code)/16) > 3) ? 0 : 1)
BG4 G4 0 v = v(VDDA)*((floor(v(code)/16) > 4) ? 0 : 1)
BG5 G5 0 v = v(VDDA)*((floor(v(code)/16) > 5) ? 0 : 1)
BG6 G6 0 v = v(VDDA)*((floor(v(code)/16) > 6) ? 0 : 1)
BG7 G7 0 v = v(VDDA)*(1 - (floor(v(code)/8) - 2*floor(v(code)/16)))
BG8 G8 0 v = v(VDDA)*(1 - (floor(v(code)/4) - 2*floor(v(code)/8)))
BG9 G9 0 v = v(VDDA)*(1 - (floor(v(code)/2) - 2*floor(v(code)/4)))
BG10 G10 0 v = v(VDDA)*(1 - (v(code) - 0.5 - 2*floor(v(code)/2)))

.save v(vref) v(vbg)
.control
option temp=27
dc vcode 0.5 127.5 1
let up = v(vref)[1,127]
let down = v(vref)[0,126]
let steps = (up - down)*1000
let step_max_mv_27 = maximum(steps)
let step_min_mv_27 = minimum(steps)
let falling = steps lt 0
let falling_steps_27 = mean(falling)*length(falling)
let vref_code0_27 = v(vref)[0]
let vref_code127_27 = v(vref)[127]
let vref_span_mv_27 = (vref_code127_27 - vref_code0_27)*1000
let vbg_code0_27 = v(vbg)[0]
let vbg_code127_27 = v(vbg)[127]
let vbg_steps = (v(vbg)[1,127] - v(vbg)[0,126])*1000
let vbg_step_max_mv_27 = maximum(vbg_steps)
echo "step_max_mv_27 = $&step_max_mv_27"
echo "step_min_mv_27 = $&step_min_mv_27"
echo "falling_steps_27 = $&falling_steps_27"
echo "vref_code0_27 = $&vref_code0_27"
echo "vref_code127_27 = $&vref_code127_27"
echo "vref_span_mv_27 = $&vref_span_mv_27"
echo "vbg_code0_27 = $&vbg_code0_27"
echo "vbg_code127_27 = $&vbg_code127_27"
echo "vbg_step_max_mv_27 = $&vbg_step_max_mv_27"
wrdata ladder_sweep_27.txt v(vref) v(vbg)

option temp=125
dc vcode 0.5 127.5 1
let up = v(vref)[1,127]
let down = v(vref)[0,126]
let steps = (up - down)*1000
let step_max_mv_125 = maximum(steps)
let step_min_mv_125 = minimum(steps)
let falling = steps lt 0
let falling_steps_125 = mean(falling)*length(falling)
let vref_code0_125 = v(vref)[0]
let vref_code127_125 = v(vref)[127]
let vref_span_mv_125 = (vref_code127_125 - vref_code0_125)*1000
let vbg_steps = (v(vbg)[1,127] - v(vbg)[0,126])*1000
let vbg_step_max_mv_125 = maximum(vbg_steps)
echo "step_max_mv_125 = $&step_max_mv_125"
echo "step_min_mv_125 = $&step_min_mv_125"
echo "falling_steps_125 = $&falling_steps_125"
echo "vref_code0_125 = $&vref_code0_125"
echo "vref_code127_125 = $&vref_code127_125"
echo "vref_span_mv_125 = $&vref_span_mv_125"
echo "vbg_step_max_mv_125 = $&vbg_step_max_mv_125"
wrdata ladder_sweep_125.txt v(vref) v(vbg)
.endc
.end
