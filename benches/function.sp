Baitrim function: power-up, reset, code 64 on both ranges, VDDA steps
.include spice/baitrim.spice
.include benches/pins_code64.inc
* KLU: the extracted core with its wire resistors factors about ten times faster than with SPARSE
.options klu method=gear reltol=1e-4

* supplies: both ramp in 10 us, then VDDA steps to 3.6 V and 3.0 V
Vvdda VDDA 0 pwl(0 0 10u {vdd} 250u {vdd} 251u 3.6 300u 3.6 301u 3.0 350u 3.0 351u {vdd})
Vvddd vddd_drv 0 pwl(0 0 10u {vddd})
Rvddd vddd_drv VDDD 1

* control pins through 1 kOhm with 1 ns edges
Vrst rst_drv 0 pwl(0 0 20u 0 20.001u {vddd})
Rrst rst_drv RST_N 1k
Vload load_drv 0 pwl(0 0 60u 0 60.001u {vddd} 65u {vddd} 65.001u 0 130u 0 130.001u {vddd} 135u {vddd} 135.001u 0)
Rload_pin load_drv LOAD 1k
Vrange range_drv 0 pwl(0 0 100u 0 100.001u {vddd})
Rrange range_drv RANGE 1k

* the base divider feeds the bases through a 0 V source that reads their current
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF VREF VBD VB
+ baitrim_open
Vib VBD VB 0

.control
save v(vref) v(vdda) v(xdut.xcore.c1) v(xdut.xcore.e1) v(xdut.xcore.c2)
+ v(xdut.xcore.c3) v(xdut.xcore.x) v(vb) v(xdut.vbg)
+ i(vib)
* From the real power-up state: every node at 0 V and no operating point, because with both
* supplies at 0 V the switch gate lines have no DC path. Steps of up to 1 us: the default cap of
* one print step (50 ns) more than doubled the run time and moved no figure.
tran 50n 380u 0 1u uic

* VREF after reset (0.6 V range), after loads on 1.2 V and 0.6 V, at VDDA 3.6 V and 3.0 V
meas tran vref_reset find v(vref) at=55u
meas tran vref_1v2 find v(vref) at=125u
meas tran vref_0v6 find v(vref) at=245u
meas tran vref_3v6 find v(vref) at=295u
meas tran vref_3v0 find v(vref) at=345u
let err_1v2 = abs(vref_1v2 - 1.2)/1.2*100
let err_0v6 = abs(vref_0v6 - 0.6)/0.6*100
let vref_err_pct = max(err_1v2, err_0v6)
let line_mv_per_v = (vref_3v6 - vref_3v0)/0.6*1000

* npn collector-emitter voltages once VDDA is up
let vce1 = v(xdut.xcore.c1) - v(xdut.xcore.e1)
let vce2 = v(xdut.xcore.c2) - v(xdut.xcore.x)
let vce3 = v(xdut.xcore.c3) - v(xdut.xcore.x)
meas tran vce1_max max vce1 from=20u to=380u
meas tran vce2_max max vce2 from=20u to=380u
meas tran vce3_max max vce3 from=20u to=380u
meas tran vce1_min min vce1 from=20u to=380u
meas tran vce2_min min vce2 from=20u to=380u
meas tran vce3_min min vce3 from=20u to=380u
* the same through the supply ramp and reset, before the first load
meas tran vce_peak_rampup max vce1 from=0 to=20u
meas tran vce2_peak_rampup max vce2 from=0 to=20u
meas tran vce3_peak_rampup max vce3 from=0 to=20u
let vce_max_v = max(max(vce1_max, vce2_max), vce3_max)

* base current of all three branches, the load that the base divider must carry next to
* its 18 uA (DR-1)
let ib = i(vib)
meas tran ib_max_a max ib from=20u to=380u
meas tran ib_min_a min ib from=20u to=380u
meas tran ib_rampup_max_a max ib from=0 to=20u
meas tran ib_rampup_min_a min ib from=0 to=20u
let ib_total_max_na = ib_max_a*1e9

echo "vref_reset_v = $&vref_reset"
echo "vref_1v2_v = $&vref_1v2"
echo "vref_0v6_v = $&vref_0v6"
echo "vref_err_pct = $&vref_err_pct"
echo "line_mv_per_v = $&line_mv_per_v"
echo "vce_max_v = $&vce_max_v"
echo "ib_total_max_na = $&ib_total_max_na"
.endc
.end
