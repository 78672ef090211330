Baitrim VDDA current, settled after power-up
.include spice/baitrim.spice
.include benches/pins_logic.inc
Vvddd VDDD 0 {vddd}
.options method=gear reltol=1e-4

Vvdda VDDA 0 pwl(0 0 10u {vdd})
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

.control
save v(vref) i(vvdda)
tran 20n 100u
meas tran idd_avg avg i(vvdda) from=90u to=100u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
