Baitrim output noise, 10 Hz to 100 kHz, 1.2 V range
.include spice/baitrim.spice
.include benches/pins_logic.inc
* The operating point starts from every net's level at this corner (tools/start_nodeset.py, made by
* make test), except at 3.6 V: at fast_hot it needed gmin stepping even from there, and that gmin
* stepping took 7 to 15 times as long as with no .nodeset (doc/failures.rst).
.if (vdd < 3.45)
.include build/start_code64.inc
.endif
Vvddd VDDD 0 {vddd}
.options sparse

Vvdda VDDA 0 dc {vdd} ac 0
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

* The summary point per frequency makes ngspice list each device's share, which
* benches/noise_post.py reads to show that every rppd part is noisy.
.control
noise v(vref) vvdda dec 20 10 100k 1
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
print all
.endc
.end
