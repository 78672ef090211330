Baitrim output noise at codes 0 and 127, 10 Hz to 100 kHz, 1.2 V range
.include spice/baitrim.spice
.include benches/pins_code.inc
.options sparse

Vvdda VDDA 0 dc {vdd} ac 0
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

.control
alter vcode dc = 0.5
noise v(vref) vvdda dec 20 10 100k
setplot noise2
let vn_code0_uv = onoise_total*1e6
echo "vn_code0_uv = $&vn_code0_uv"
setplot const
alter vcode dc = 127.5
noise v(vref) vvdda dec 20 10 100k
setplot noise4
let vn_code127_uv = onoise_total*1e6
echo "vn_code127_uv = $&vn_code127_uv"
.endc
.end
