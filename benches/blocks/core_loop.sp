Brokaw loop gain, opened between the divider tap and the bases with start-up, ladder switches and range divider
.include build/xschem/bgr_core.spice
.include build/xschem/bgr_follow.spice
.include build/xschem/bgr_startup.spice
.include build/xschem/bgr_range.spice
.param code=64 gon={vdd}

Vdda vdda 0 {vdd}
Xcore vdda 0 vbg vb pg pc n2 vcasn iptat g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 bgr_core
Xfol vdda 0 n2 vbg vbd pg pc bgr_follow
Xsu vdda 0 vbg pg vcasn bgr_startup
Xrange vdda 0 vbg vin 0 vdda bgr_range

* bias stand-in, the PMOS diode of the bias cell
XMB iptat iptat vdda vdda sg13_hv_pmos w=10u l=4u ng=2

* switch gates from the code, as the level shifters drive them: a segment is shorted while its
* gate is at VDDA and stays in R_PTAT while it is at VSS, so a higher code opens more segments
Vg0 g0 0 {(floor(code/16) > 0) ? 0 : gon}
Vg1 g1 0 {(floor(code/16) > 1) ? 0 : gon}
Vg2 g2 0 {(floor(code/16) > 2) ? 0 : gon}
Vg3 g3 0 {(floor(code/16) > 3) ? 0 : gon}
Vg4 g4 0 {(floor(code/16) > 4) ? 0 : gon}
Vg5 g5 0 {(floor(code/16) > 5) ? 0 : gon}
Vg6 g6 0 {(floor(code/16) > 6) ? 0 : gon}
Vg7 g7 0 {(floor(code/8) - 2*floor(code/16)) > 0 ? 0 : gon}
Vg8 g8 0 {(floor(code/4) - 2*floor(code/8)) > 0 ? 0 : gon}
Vg9 g9 0 {(floor(code/2) - 2*floor(code/4)) > 0 ? 0 : gon}
Vg10 g10 0 {(code - 2*floor(code/2)) > 0 ? 0 : gon}

Lbreak vbd vb 1g
Cinj vinj vb 1
Vinj vinj 0 dc 0 ac 1
.control
ac dec 20 1 100meg
let tloop = -v(vbd)/v(vb)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)
meas ac ugf when mag=0 fall=1
meas ac phu find ph at=ugf
let pm = 180 + phu
let dcg = mag[0]
echo "core_ugf_hz = $&ugf"
echo "core_pm_deg = $&pm"
echo "core_dc_gain_db = $&dcg"
.endc
.end
