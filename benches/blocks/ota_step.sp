Follower range step, 1.2 V to 0.6 V and back, into 100 pF and 1 MOhm
.include build/xschem/bgr_bias.spice
.include build/xschem/bgr_ota.spice

.param iscale=1
.options method=gear reltol=1e-4

* supply and core current, 5 uA at -40 C to 7.5 uA at 125 C
Vvdda VDDA 0 {vdd}
Biptat IPTAT 0 I={iscale*6u*(1+(temper-27)*2.525e-3)}

* range divider output impedance, tap changed at 20 us and back at 60 us
Vsource source 0 pwl(0 1.2 20u 1.2 20.001u 0.6 60u 0.6 60.001u 1.2)
Rsource source VIN 80k

Xbias VDDA 0 IPTAT VBP VBPC VBN VBNC bgr_bias
Xota VDDA 0 VIN VREF VREF VBP VBPC VBN VBNC bgr_ota
Cload VREF 0 100p
Rload VREF 0 1meg

.ic v(vref)=1.2 v(vin)=1.2

.control
let under_max = 0
let over_max = 0
let boost_max = 0
foreach scale 0.75 1 1.25
  alterparam iscale = $scale
  reset
  tran 20n 100u
  meas tran low_min min v(vref) from=20u to=60u
  meas tran low_end find v(vref) at=59u
  meas tran high_max max v(vref) from=60u to=100u
  meas tran high_end find v(vref) at=99u
  meas tran boost_peak max v(xota.boost) from=20u to=60u
  let under = (low_end - low_min) / low_end * 100
  let over = (high_max - high_end) / high_end * 100
  echo "case iscale $scale: undershoot $&under %, overshoot $&over %, BOOST up to $&boost_peak V"
  if under > under_max
    let under_max = under
  end
  if over > over_max
    let over_max = over
  end
  if boost_peak > boost_max
    let boost_max = boost_peak
  end
  destroy all
end
echo "undershoot_pct = $&under_max"
echo "overshoot_pct = $&over_max"
echo "boost_peak_v = $&boost_max"
.endc
.end
