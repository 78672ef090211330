Baitrim Brokaw loop gain, opened between the base divider tap and the bases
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
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF VREF VBD VB
+ baitrim_open

Lbreak VBD VB 1g
Cinject inject VB 1
Vinject inject 0 dc 0 ac 1

.control
ac dec 20 1 100meg
let loop = -v(vbd)/v(vb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_deg at=ugf
let pm_deg = 180 + phase
let dc_gain_db = loop_db[0]
echo "ugf_hz = $&ugf"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
