Follower input offset, closed loop
.include build/xschem/bgr_bias.spice
.include build/xschem/bgr_ota.spice

.param vin=1.2 iscale=1
.options method=gear reltol=1e-4

Vvdda VDDA 0 {vdd}
Vcore IPTAT core 0
Biptat core 0 I={iscale*6u*(1+(temper-27)*2.525e-3)}

Vsource source 0 {vin}
Rsource source VIN 80k

Xbias VDDA 0 IPTAT VBP VBPC VBN VBNC bgr_bias
Xota VDDA 0 VIN VREF VREF VBP VBPC VBN VBNC bgr_ota
Cload VREF 0 100p
Rload VREF 0 1meg

.control
op
let vos = (v(vref) - v(vin)) * 1e3
* bias and follower current, the core's own PTAT current left out
let idd = (-i(vvdda) - i(vcore)) * 1e6
echo "vos_mv = $&vos"
echo "idd_ua = $&idd"

alterparam vin = 0.6
reset
op
let vos_low = (v(vref) - v(vin)) * 1e3
echo "vos_0v6_mv = $&vos_low"

* the core's cascode needs IPTAT high, worst at the top of the current spread
alterparam iscale = 1.25
reset
op
let iptat = v(iptat)
echo "iptat_v = $&iptat"
.endc
.end
