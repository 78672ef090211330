Baitrim range change at code 64: VREF excursion and settling
.include spice/baitrim.spice
.include benches/pins_code64.inc
* KLU: the extracted core with its wire resistors factors about ten times faster than with SPARSE
.options klu method=gear reltol=1e-4

* step_case 0: RANGE 1.2 V to 0.6 V, LOAD high
* step_case 1: RANGE 0.6 V to 1.2 V, LOAD high
* step_case 2: RST_N asserted on the 1.2 V range, LOAD low
.param step_case=0
.param tstep=60u
.param range_before={step_case == 1 ? 1 : 0}
.param range_after={step_case == 0 ? 1 : 0}
.param rst_after={step_case == 2 ? 0 : 1}
.param load_off={step_case == 2 ? 40u : 1}

* supplies ramp in 10 us
Vvdda VDDA 0 pwl(0 0 10u {vdd})
Vvddd vddd_drv 0 pwl(0 0 10u {vddd})
Rvddd vddd_drv VDDD 1

* control pins through 1 kOhm with 1 ns edges, reset released at 20 us
Vrst rst_drv 0 pwl(0 0 20u 0 20.001u {vddd} {tstep} {vddd} {tstep + 1n} {vddd*rst_after})
Rrst rst_drv RST_N 1k
Vload load_drv 0 pwl(0 0 25u 0 25.001u {vddd} {load_off} {vddd} {load_off + 1n} 0)
Rload_pin load_drv LOAD 1k
Vrange range_drv 0 pwl(0 0 10u {vddd*range_before} {tstep} {vddd*range_before} {tstep + 1n} {vddd*range_after})
Rrange range_drv RANGE 1k

Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

* step time and the levels before and after, read back by benches/range_step_post.py
Vstep step 0 {tstep}
Vbefore before 0 {range_before ? 0.6 : 1.2}
Vafter after 0 {step_case == 1 ? 1.2 : 0.6}

.control
save v(vref) v(step) v(before) v(after)
* from the real power-up state, every node at 0 V and no operating point; steps of up to 1 us
tran 50n 140u 0 1u uic
let step_s = v(step)[0]
let before_v = v(before)[0]
let after_v = v(after)[0]
echo "step_s = $&step_s"
echo "before_v = $&before_v"
echo "after_v = $&after_v"
wrdata range_step.txt v(vref)
.endc
.end
