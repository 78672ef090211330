Brokaw core at code 64 with start-up, ladder switches and range divider
.include build/xschem/bgr_core.spice
.include build/xschem/bgr_follow.spice
.include build/xschem/bgr_startup.spice
.include build/xschem/bgr_range.spice
.param code=64 gon={vdd}

Vdda vdda 0 {vdd}
Xcore vdda 0 vbg vb pg pc n2 vcasn iptat g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 bgr_core
Xfol vdda 0 n2 vbg vb pg pc bgr_follow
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

.control
op
let idd_ua = -i(vdda)*1e6
echo "vbg_v = $&v(vbg)"
echo "vb_v = $&v(vb)"
echo "vin_v = $&v(vin)"
echo "n2_v = $&v(n2)"
echo "pg_v = $&v(pg)"
echo "iptat_v = $&v(iptat)"
echo "idd_ua = $&idd_ua"
let vce1 = v(xcore.c1) - v(xcore.e1)
let vce2 = v(xcore.c2) - v(xcore.x)
echo "vce1_v = $&vce1"
echo "vce2_v = $&vce2"
dc temp 125 -40 -5
let vmax = maximum(v(vbg))
let vmin = minimum(v(vbg))
let drift = (vmax - vmin)/1.2/165*1e6
echo "vbg_drift_ppm = $&drift"
echo "vbg_max = $&vmax"
echo "vbg_min = $&vmin"
let vcold = v(vbg)[length(v(vbg))-1]
let vhot = v(vbg)[0]
echo "vbg_cold = $&vcold"
echo "vbg_hot = $&vhot"
print v(vbg)
.endc
.end
