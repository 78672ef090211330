Follower output noise from 10 Hz to 100 kHz and supply rejection at 10 kHz, both ranges
.include build/xschem/bgr_bias.spice
.include build/xschem/bgr_ota.spice

.param vin=1.2
.options method=gear reltol=1e-4
* KLU breaks .noise
.options sparse

Vvdda VDDA 0 dc {vdd} ac 1
Biptat IPTAT 0 I={6u*(1+(temper-27)*2.525e-3)}

* Source and load resistors are kept silent so that the figure is the follower's own.
Vsource source 0 dc {vin} ac 1
Rsource source VIN 80k noisy=0

Xbias VDDA 0 IPTAT VBP VBPC VBN VBNC bgr_bias
Xota VDDA 0 VIN VREF VREF VBP VBPC VBN VBNC bgr_ota
Cload VREF 0 100p
Rload VREF 0 1meg noisy=0

.control
* results live in the const plot so that they outlast each analysis
let noise_max = 0
let psrr_min = 1000
let vn = 0
let density_10 = 0
let density_100k = 0
let psrr = 0
foreach range 1.2 0.6
  alterparam vin = $range
  reset
  noise v(vref) Vsource dec 50 10 100k

  * integrated total first, then the spectrum one plot back
  let vn = onoise_total * 1e6
  setplot previous
  let density_10 = onoise_spectrum[0] * 1e9
  let density_100k = onoise_spectrum[length(onoise_spectrum) - 1] * 1e9

  * supply rejection with the input held
  alter vsource ac = 0
  ac dec 20 1k 100k
  meas ac gain_10k find vdb(vref) at=10k
  let psrr = -gain_10k
  echo "case vin $range: noise $&vn uV, $&density_10 nV/rtHz at 10 Hz, $&density_100k at 100 kHz, psrr $&psrr dB"
  if vn > noise_max
    let noise_max = vn
  end
  if psrr < psrr_min
    let psrr_min = psrr
  end
  destroy all
end
echo "vn_uv = $&noise_max"
echo "psrr_db = $&psrr_min"
.endc
.end
