Baitrim supply rejection at 10 kHz
.include spice/baitrim.spice
.include benches/pins_logic.inc
* The operating point starts from every net's level at this corner (tools/start_nodeset.py, made by
* make test), except at 3.6 V: at fast_hot it needed gmin stepping even from there, and that gmin
* stepping took 7 to 15 times as long as with no .nodeset (doc/failures.rst).
.if (vdd < 3.45)
.include build/start_code64.inc
.endif
Vvddd VDDD 0 {vddd}

Vvdda VDDA 0 dc {vdd} ac 1
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

.control
ac dec 10 100 100k
meas ac gain_1v2 find vdb(vref) at=10k
wrdata psrr_1v2.txt vdb(vref)
let psrr_1v2 = -gain_1v2
echo "psrr_1v2_db = $&psrr_1v2"
set psrr_1v2 = "$&psrr_1v2"
alterparam range_sel=1
reset
ac dec 10 100 100k
meas ac gain_0v6 find vdb(vref) at=10k
wrdata psrr_0v6.txt vdb(vref)
let psrr_0v6 = -gain_0v6
let psrr_db = min($psrr_1v2, psrr_0v6)
echo "psrr_0v6_db = $&psrr_0v6"
echo "psrr_db = $&psrr_db"
.endc
.end
