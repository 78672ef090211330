Baitrim follower loop gain into 100 pF and 1 MOhm, both ranges
.include spice/baitrim.spice
.include benches/pins_logic.inc
* The operating point starts from every net's level at this corner (tools/start_nodeset.py, made by
* make test), except at 3.6 V: at fast_hot it needed gmin stepping even from there, and that gmin
* stepping took 7 to 15 times as long as with no .nodeset (doc/failures.rst).
.if (vdd < 3.45)
.include build/start_code64_open.inc
.endif
Vvddd VDDD 0 {vddd}

Vvdda VDDA 0 {vdd}
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF VFB VB VB
+ baitrim_open

* loop opened between VREF and the follower's inverting input
Lbreak VREF VFB 1g
Cinject inject VFB 1
Vinject inject 0 dc 0 ac 1

.control
ac dec 20 1 100meg
let loop = -v(vref)/v(vfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_1v2 when loop_db=0 fall=1
meas ac phase_1v2 find loop_deg at=ugf_1v2
let gain_1v2 = loop_db[0]
let pm_1v2 = 180 + phase_1v2
echo "pm_1v2_deg = $&pm_1v2"
echo "ugf_1v2_hz = $&ugf_1v2"
echo "dc_gain_1v2_db = $&gain_1v2"
set pm_1v2 = "$&pm_1v2"
set gain_1v2 = "$&gain_1v2"

alterparam range_sel=1
reset
ac dec 20 1 100meg
let loop = -v(vref)/v(vfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_0v6 when loop_db=0 fall=1
meas ac phase_0v6 find loop_deg at=ugf_0v6
let gain_0v6 = loop_db[0]

let pm_0v6 = 180 + phase_0v6
let pm_deg = min($pm_1v2, pm_0v6)
let dc_gain_db = min($gain_1v2, gain_0v6)
echo "pm_0v6_deg = $&pm_0v6"
echo "ugf_0v6_hz = $&ugf_0v6"
echo "dc_gain_0v6_db = $&gain_0v6"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
