Brokaw loop gain of bgr_core alone, opened between the base divider tap and the bases
.include build/xschem/bgr_follow.spice
.include build/xschem/bgr_startup.spice
.include build/xschem/bgr_range.spice
.include build/xschem/bgr_bias.spice
.include build/xschem/bgr_ota.spice

* Start the operating point near the working state. From ngspice's start at 0 V the Newton
* iteration sits in the core's zero-current state, where the mirror's cascode nodes and the
* buffer's inner nodes float: at slow_cold only the transient fallback found a point, and that
* one had the loop off (-48.8 dB of loop gain).
.nodeset v(vbg)=1.2 v(vin)=1.2 v(vref)=1.2 v(pg)={vdd - 0.86} v(n2)={vdd - 1.15}

Vvdda VDDA 0 {vdd}
Xcore VDDA 0 VBG VB PG PC N2 VCASN IPTAT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 bgr_core
Xfol VDDA 0 N2 VBG VBD PG PC bgr_follow
Xsu VDDA 0 VBG PG VCASN bgr_startup
Xrange VDDA 0 VBG VIN SEL SEL_B bgr_range
Xbias VDDA 0 IPTAT VBP VBPC VBN VBNC bgr_bias
Xota VDDA 0 VIN VREF VREF VBP VBPC VBN VBNC bgr_ota

* follower load, and the wiring between the blocks as at the top level
Cload VREF 0 100p
Rload VREF 0 1meg
Cw_IPTAT IPTAT 0 10f
Cw_VIN VIN 0 10f

* switch gates at code 64 and the range select at 1.2 V, each through 1 kOhm to its rail, as the
* level shifters' reset pattern sets them: G0..G3 at VSS keep segments 0 to 3 in R_PTAT, G4..G10
* at VDDA short segments 4 to 10
Rg0 G0 0 1k
Rg1 G1 0 1k
Rg2 G2 0 1k
Rg3 G3 0 1k
Rg4 G4 VDDA 1k
Rg5 G5 VDDA 1k
Rg6 G6 VDDA 1k
Rg7 G7 VDDA 1k
Rg8 G8 VDDA 1k
Rg9 G9 VDDA 1k
Rg10 G10 VDDA 1k
Rsel SEL 0 1k
Rsel_b SEL_B VDDA 1k

* loop opened between the divider tap and the bases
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
