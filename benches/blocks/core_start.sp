Core start-up from a VDDA ramp, or from a state set by .ic, with its neighbours
.include build/xschem/bgr_core.spice
.include build/xschem/bgr_follow.spice
.include build/xschem/bgr_startup.spice
.include build/xschem/bgr_range.spice
.param code=64
* start 0: VDDA ramp from 0 V; 1: supplies up, mirror gate line at VDDA, VBG at 0 V;
* 2: supplies up, gate line and N2 at VDDA, VCASN at 0 V
.param start=0
.param tramp={start == 0 ? 1u : 1n}

Vdda vdda 0 pwl(0 {start == 0 ? 0 : vdd} {tramp} {vdd})
Xcore vdda 0 vbg vb pg pc n2 vcasn iptat g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 bgr_core
Xfol vdda 0 n2 vbg vb pg pc bgr_follow
Xsu vdda 0 vbg pg vcasn bgr_startup
Xrange vdda 0 vbg vin 0 vdda bgr_range

* bias stand-in, the PMOS diode of the bias cell
XMB iptat iptat vdda vdda sg13_hv_pmos w=10u l=4u ng=2

* switch gates from the code, as the level shifters drive them: a segment is shorted while its
* gate is at VDDA and stays in R_PTAT while it is at VSS, so a higher code opens more segments
Eg0 g0 0 vdda 0 {(floor(code/16) > 0) ? 0 : 1}
Eg1 g1 0 vdda 0 {(floor(code/16) > 1) ? 0 : 1}
Eg2 g2 0 vdda 0 {(floor(code/16) > 2) ? 0 : 1}
Eg3 g3 0 vdda 0 {(floor(code/16) > 3) ? 0 : 1}
Eg4 g4 0 vdda 0 {(floor(code/16) > 4) ? 0 : 1}
Eg5 g5 0 vdda 0 {(floor(code/16) > 5) ? 0 : 1}
Eg6 g6 0 vdda 0 {(floor(code/16) > 6) ? 0 : 1}
Eg7 g7 0 vdda 0 {(floor(code/8) - 2*floor(code/16)) > 0 ? 0 : 1}
Eg8 g8 0 vdda 0 {(floor(code/4) - 2*floor(code/8)) > 0 ? 0 : 1}
Eg9 g9 0 vdda 0 {(floor(code/2) - 2*floor(code/4)) > 0 ? 0 : 1}
Eg10 g10 0 vdda 0 {(code - 2*floor(code/2)) > 0 ? 0 : 1}

.ic v(pg)={start == 0 ? 0 : vdd} v(n2)={start == 2 ? vdd : 0} v(vcasn)=0 v(vbg)={start == 2 ? 2.1 : 0}

.options method=gear reltol=1e-4
.csparam start={start}
.control
* a ramp starts from every node at 0 V; a state set by .ic starts from an operating point
* that holds those nodes, so the rest of the circuit is consistent with them
if start = 0
  tran 20n 200u uic
else
  tran 20n 200u
end
let vend = v(vbg)[length(v(vbg))-1]
echo "vbg_end = $&vend"
* settled once VBG stays within 1 % of its final value
let outside = abs(v(vbg) - vend) gt 0.01*vend
meas tran tsettle when outside=0.5 cross=last
let tsettle_us = tsettle*1e6
echo "tsettle_us = $&tsettle_us"
let pg_end = v(pg)[length(v(vbg))-1]
echo "pg_end = $&pg_end"
.endc
.end
