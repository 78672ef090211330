Whole circuit output noise, 10 Hz to 100 kHz, 1.2 V range, from the cell sources
.include build/xschem/bgr_core.spice
.include build/xschem/bgr_follow.spice
.include build/xschem/bgr_startup.spice
.include build/xschem/bgr_range.spice
.include build/xschem/bgr_ota.spice
.include build/xschem/bgr_bias.spice
.include build/xschem/bgr_ls.spice
.include build/xschem/bgr_vddd_detect.spice
.include build/bgr_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/baitrim.spice
.include benches/pins_code.inc
.options sparse
* the sign-off's tolerance and iteration limits: at ngspice's default reltol of 1e-3 the operating
* point at code 0 (ss, passives bcs, 3.0 V, -40 C) fell to the transient fallback and read 261.7 uV
.options reltol=1e-4 itl1=500 itl2=200
.param code=64
.csparam code_level={code+0.5}

Vvdda VDDA 0 dc {vdd} ac 0
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

.control
alter vcode dc = $&code_level
noise v(vref) vvdda dec 20 10 100k
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
.endc
.end
