Closed ladder switches against one LSB over temperature

* MS0 (16 LSB) and MS10 (1 LSB) as sized in bgr_core, closed, each carrying the 24 uA of
* R_PTAT near ground, and one rppd unit beside them for the LSB (unit/24)
Vg gate 0 {vdd}
XMS0 l0 gate 0 0 sg13_hv_nmos w=45u l=0.45u ng=5
It 0 l0 24u
XMS10 l10 gate 0 0 sg13_hv_nmos w=720u l=0.45u ng=80
Ib 0 l10 24u
XRU u 0 0 rppd w=2u l=7.2u b=0
Iu 0 u 24u

* Every switch is sized to the same resistance for each LSB that it shorts, so the closed
* switches at code c add (127 - c) times that resistance.
.control
dc temp -40 125 165
let lsb = v(u)/24u/24
let therm_lsb = v(l0)/24u/16/lsb
let binary_lsb = v(l10)/24u/lsb
let code64_lsb = 63*therm_lsb
let code0_lsb = 127*therm_lsb
let figure = therm_lsb[0]
echo "therm_lsb_cold = $&figure"
let figure = therm_lsb[1]
echo "therm_lsb_hot = $&figure"
let figure = binary_lsb[0]
echo "binary_lsb_cold = $&figure"
let figure = binary_lsb[1]
echo "binary_lsb_hot = $&figure"
let figure = code64_lsb[0]
echo "code64_lsb_cold = $&figure"
let figure = code64_lsb[1]
echo "code64_lsb_hot = $&figure"
let figure = code0_lsb[0]
echo "code0_lsb_cold = $&figure"
let figure = code0_lsb[1]
echo "code0_lsb_hot = $&figure"
.endc
.end
