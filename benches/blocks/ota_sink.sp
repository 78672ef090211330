Follower loop gain with current forced into VREF, so that the sink boost carries it
.include build/xschem/bgr_bias.spice
.include build/xschem/bgr_ota.spice

.param iforce=0
.options method=gear reltol=1e-4

* supply and core current, 5 uA at -40 C to 7.5 uA at 125 C
Vvdda VDDA 0 {vdd}
Biptat IPTAT 0 I={6u*(1+(temper-27)*2.525e-3)}

* range divider output impedance, 0.6 V range
Vsource source 0 0.6
Rsource source VIN 80k

Xbias VDDA 0 IPTAT VBP VBPC VBN VBNC bgr_bias
Xota VDDA 0 VIN VFB VREF VBP VBPC VBN VBNC bgr_ota
Cload VREF 0 100p
Rload VREF 0 1meg
Iforce 0 VREF {iforce}

* loop opened at the inverting input
Lbreak VREF VFB 1g
Cinject inject VFB 1
Vinject inject 0 dc 0 ac 1

.control
* 20 uA and more puts MN5 below the boost threshold at every corner, and 30 uA is about
* what a range change asks of the boost
let pm_min = 1000
foreach current 0 20u 30u
  alterparam iforce = $current
  reset
  op
  let mn5 = @n.xota.xmn5.nsg13_hv_nmos[ids] * 1e6
  let mn11 = @n.xota.xmn11.nsg13_hv_nmos[ids] * 1e6
  echo "case iforce $current: MN5 $&mn5 uA, MN11 $&mn11 uA"
  ac dec 40 1 100meg
  let loop = -v(vref)/v(vfb)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase find loop_deg at=ugf
  let pm = 180 + phase
  echo "case iforce $current: pm $&pm ugf $&ugf"
  if pm < pm_min
    let pm_min = pm
  end
  destroy all
end
echo "pm_deg = $&pm_min"
.endc
.end
