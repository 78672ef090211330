Closed ladder switches against one LSB over temperature
.include build/xschem/bgr_trim_sw.spice

* one thermometer switch (MS0) and one binary switch (MS7) closed, each carrying the
* 24 uA of R_PTAT near ground, and one rppd unit beside them for the LSB (32 units in parallel)
Vg gate 0 {vdd}
Xsw 0 l0 l1 0 0 0 0 0 l7 l8 0 0 gate 0 0 0 0 0 0 gate 0 0 0 bgr_trim_sw
It l0 l1 24u
Vt l1 0 0
Ib l7 l8 24u
Vb l8 0 0
XRU u 0 0 rppd w=2u l=7.2u b=0
Iu 0 u 24u

.control
dc temp 27 27 1
let lsb = v(u)/24u/32
let therm_lsb = -v(l0)/24u/lsb
let binary_lsb = -v(l7)/24u/lsb
let figure = therm_lsb
echo "therm_lsb_27 = $&figure"
let figure = binary_lsb
echo "binary_lsb_27 = $&figure"
dc temp -40 125 165
let lsb = v(u)/24u/32
let therm_lsb = -v(l0)/24u/lsb
let binary_lsb = -v(l7)/24u/lsb
let code64_lsb = 3*therm_lsb + 4*binary_lsb
let code0_lsb = 7*therm_lsb + 4*binary_lsb
let figure = lsb[0]
echo "lsb_cold = $&figure"
let figure = lsb[1]
echo "lsb_hot = $&figure"
let figure = therm_lsb
echo "therm_lsb_cold = $&figure"
let figure = therm_lsb[1]
echo "therm_lsb_hot = $&figure"
let figure = binary_lsb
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
