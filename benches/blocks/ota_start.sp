Follower settling after the core current appears
.include build/xschem/bgr_bias.spice
.include build/xschem/bgr_ota.spice

.param vin=1.2 iscale=1 tstep=10u
.options method=gear reltol=1e-4

* VDDA ramps up with no bias, VIN settles through 80 kOhm, then the core current steps on
Vvdda VDDA 0 pwl(0 0 1u {vdd})
Biptat IPTAT 0 I={iscale*6u*(1+(temper-27)*2.525e-3)}*min(max((time-tstep)/1n, 0), 1)

Vsource source 0 {vin}
Rsource source VIN 80k

Xbias VDDA 0 IPTAT VBP VBPC VBN VBNC bgr_bias
Xota VDDA 0 VIN VREF VREF VBP VBPC VBN VBNC bgr_ota
Cload VREF 0 100p
Rload VREF 0 1meg

.control
let settle_max = 0
let overshoot_max = 0
foreach range 1.2 0.6
  foreach scale 0.75 1 1.25
    alterparam vin = $range
    alterparam iscale = $scale
    reset
    tran 10n 60u 0 20n uic

    * last time VREF sat outside 1 % of its target, counted from the current step
    let outside = time * (abs(v(vref) - $range) gt 0.01 * $range)
    let settle = (vecmax(outside) - 10u) * 1e6
    let overshoot = (vecmax(v(vref)) / $range - 1) * 100
    echo "case vin $range iscale $scale: settle $&settle us, overshoot $&overshoot %"
    if settle > settle_max
      let settle_max = settle
    end
    if overshoot > overshoot_max
      let overshoot_max = overshoot
    end
    destroy all
  end
end
echo "settle_us = $&settle_max"
echo "overshoot_pct = $&overshoot_max"
.endc
.end
