Baitrim start-up from a VDDA ramp
.include spice/baitrim.spice
.include benches/pins_logic.inc
* KLU: the extracted core with its wire resistors factors about ten times faster than with SPARSE
.options klu method=gear reltol=1e-4
.param tramp=10u

Vvdda VDDA 0 pwl(0 0 {tramp} {vdd})
* VDDD rises first, in 100 ns from 0 V, so the start from every node at 0 V is consistent
Vvddd VDDD 0 pwl(0 0 100n {vddd})
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

* ramp length and end and the range's target, read back by benches/startup_post.py
Vramp_s ramp_s 0 {tramp}
Vramp_v ramp_v 0 {vdd}
Vtarget target 0 {range_sel == 1 ? 0.6 : 1.2}

* From the real power-up state: every node at 0 V and no operating point. Steps of up to 1 us, or
* a two-hundredth of a longer ramp, because the default cap of one print step nearly tripled the
* run time and moved no figure by more than 7 ns.
.tran {(tramp + 150u)/5000} {tramp + 150u} 0 {max(1u, tramp/200)} uic

.control
save v(vref) v(ramp_s) v(ramp_v) v(target)
* the run ends 150 us after the ramp
run
let last = length(v(ramp_s)) - 1
let ramp_s = v(ramp_s)[last]
let ramp_v = v(ramp_v)[last]
let target_v = v(target)[last]
echo "ramp_s = $&ramp_s"
echo "ramp_v = $&ramp_v"
echo "target_v = $&target_v"
wrdata startup.txt v(vref)
.endc
.end
