Baitrim start-up from a VDDA ramp
.include spice/baitrim.spice
.include benches/pins_static.inc
.options method=gear reltol=1e-4
.param tramp=10u

Vvdda VDDA 0 pwl(0 0 {tramp} {vdd})
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

* ramp length and end, read back by benches/startup_post.py
Vramp_s ramp_s 0 {tramp}
Vramp_v ramp_v 0 {vdd}

.tran {(tramp + 150u)/5000} {tramp + 150u}

.control
save v(vref) v(ramp_s) v(ramp_v)
* the run ends 150 us after the ramp
run
let ramp_s = v(ramp_s)[0]
let ramp_v = v(ramp_v)[0]
echo "ramp_s = $&ramp_s"
echo "ramp_v = $&ramp_v"
wrdata startup.txt v(vref)
.endc
.end
