Core start-up from a VDDA ramp with start-up, ladder switches and range divider
.include xschem/src/bgr_core.spice
.include xschem/src/bgr_trim_sw.spice
.include xschem/src/bgr_startup.spice
.include xschem/src/bgr_range.spice
.param code=64

Vdda vdda 0 pwl(0 0 {tramp} {vdd})
.param tramp=1u
Xcore vdda 0 vbg vb vb pg iptat l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 bgr_core
Xsw 0 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 bgr_trim_sw
Xsu vdda 0 vbg pg bgr_startup
Xrange vdda 0 vbg vin 0 vdda bgr_range

* bias stand-in, a PMOS diode as in the bias cell
XMB iptat iptat vdda vdda sg13_hv_pmos w=60u l=6u ng=6

* switch gates from the code; a segment is shorted when its line is 0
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

.options method=gear reltol=1e-4
.control
tran 20n 60u uic
meas tran tsettle when v(vbg)=1.188 cross=last
echo "tsettle_us = $&tsettle"
let vend = v(vbg)[length(v(vbg))-1]
echo "vbg_end = $&vend"
.endc
.end
