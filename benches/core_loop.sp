Baitrim Brokaw loop gain, opened between the base divider tap and the bases
.include spice/baitrim.spice
.include benches/pins_logic.inc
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
