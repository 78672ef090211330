Baitrim VDDA current, settled after power-up
.include spice/baitrim.spice
.include benches/pins_logic.inc
* KLU: the extracted core with its wire resistors factors about ten times faster than with SPARSE
.options klu method=gear reltol=1e-4

* VDDD rises first, in 100 ns from 0 V, so the start from every node at 0 V is consistent
Vvddd VDDD 0 pwl(0 0 100n {vddd})
Vvdda VDDA 0 pwl(0 0 10u {vdd})
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

.control
save v(vref) i(vvdda)
* From the real power-up state: every node at 0 V and no operating point. The operating point
* with VDDA at 0 V and VDDD up needed source stepping, and KLU lost it.
tran 20n 100u 0 1u uic
meas tran idd_avg avg i(vvdda) from=90u to=100u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
