Follower loop gain into 100 pF and 1 MOhm
.include build/xschem/bgr_bias.spice
.include build/xschem/bgr_ota.spice

.param vin=1.2 iscale=1
.options method=gear reltol=1e-4

* supply and core current, 5 uA at -40 C to 7.5 uA at 125 C
Vvdda VDDA 0 {vdd}
Biptat IPTAT 0 I={iscale*6u*(1+(temper-27)*2.525e-3)}

* range divider output impedance
Vsource source 0 {vin}
Rsource source VIN 80k

Xbias VDDA 0 IPTAT VBP VBPC VBN VBNC bgr_bias
Xota VDDA 0 VIN VFB VREF VBP VBPC VBN VBNC bgr_ota
Cload VREF 0 100p
Rload VREF 0 1meg

* loop opened at the inverting input
Lbreak VREF VFB 1g
Cinject inject VFB 1
Vinject inject 0 dc 0 ac 1

.control
* both ranges, core current at nominal and at its 25 % process spread
let pm_min = 1000
let gain_min = 1000
let ugf_max = 0
let ratio_min = 1000
foreach range 1.2 0.6
  foreach scale 0.75 1 1.25
    alterparam vin = $range
    alterparam iscale = $scale
    reset
    ac dec 40 1 100meg
    let loop = -v(vref)/v(vfb)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let stage_deg = 180/pi*cph(v(vref)/v(xota.x))
    meas ac ugf when loop_db=0 fall=1
    meas ac phase find loop_deg at=ugf
    meas ac pole when stage_deg=-45
    let pm = 180 + phase
    let gain = loop_db[0]
    let ratio = pole/ugf
    echo "case vin $range iscale $scale: pm $&pm ugf $&ugf gain $&gain output pole $&pole"
    if pm < pm_min
      let pm_min = pm
    end
    if gain < gain_min
      let gain_min = gain
    end
    if ugf > ugf_max
      let ugf_max = ugf
    end
    if ratio < ratio_min
      let ratio_min = ratio
    end
    destroy all
  end
end

* worst case over the six runs
echo "pm_deg = $&pm_min"
echo "ugf_hz = $&ugf_max"
echo "dc_gain_db = $&gain_min"
echo "pole_ratio = $&ratio_min"
.endc
.end
