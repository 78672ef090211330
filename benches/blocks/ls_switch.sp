bgr_ls switching and forcing
.include build/xschem/bgr_ls.spice

.options method=gear reltol=1e-4

* supplies, VDDA ramped from 0
VDDA VDDA 0 PWL(0 0 1u {vdd})
VDDAF VDDAF 0 PWL(0 0 1u {vdd})
VDDD VDDD 0 {vddd}
VOFF VDDD_OFF 0 0

* shifter switched by IN, both forces off
VIN IN_DRV 0 PWL(0 0 2u 0 2.001u {vddd} 4u {vddd} 4.001u 0)
RIN IN_DRV IN 1k
XLS VDDA VDDD 0 IN OUT OUT_B 0 0 bgr_ls
COUT OUT 0 50f
COUT_B OUT_B 0 50f

* the same at 80% of VDDD, to show the margin
VDDAM VDDAM 0 PWL(0 0 1u {vdd})
VDDDM VDDD_M 0 {0.8*vddd}
VINM INM_DRV 0 PWL(0 0 2u 0 2.001u {0.8*vddd} 4u {0.8*vddd} 4.001u 0)
RINM INM_DRV INM 1k
XLSM VDDAM VDDD_M 0 INM OUTM OUTM_B 0 0 bgr_ls
COUTM OUTM 0 50f
COUTM_B OUTM_B 0 50f

* shifter without VDDD, forced low, released, forced high, released
VFRC0 FRC0_DRV 0 PWL(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0)
VFRC1 FRC1_DRV 0 PWL(0 0 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0)
RFRC0 FRC0_DRV FRC0 1k
RFRC1 FRC1_DRV FRC1 1k
XLSF VDDAF VDDD_OFF 0 0 FOUT FOUT_B FRC0 FRC1 bgr_ls
CFOUT FOUT 0 50f
CFOUT_B FOUT_B 0 50f

.control
save v(vdda) v(vddd) v(in) v(out) v(out_b) v(inm) v(outm) v(fout) i(vdda) i(vddd)
tran 0.2n 5u
let last = length(time) - 1
let half_a = v(vdda)[last] / 2
let half_d = v(vddd)[last] / 2

* delays from IN to OUT
meas tran rise_s trig v(in) val=$&half_d rise=1 targ v(out) val=$&half_a rise=1
meas tran fall_s trig v(in) val=$&half_d fall=1 targ v(out) val=$&half_a fall=1
let ls_rise_ns = rise_s * 1e9
let ls_fall_ns = fall_s * 1e9
echo "ls_rise_ns = $&ls_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
let half_m = 0.8 * half_d
meas tran margin_rise_s trig v(inm) val=$&half_m rise=1 targ v(outm) val=$&half_a rise=1
meas tran margin_fall_s trig v(inm) val=$&half_m fall=1 targ v(outm) val=$&half_a fall=1
let ls_rise_80_ns = margin_rise_s * 1e9
let ls_fall_80_ns = margin_fall_s * 1e9
echo "ls_rise_80_ns = $&ls_rise_80_ns"
echo "ls_fall_80_ns = $&ls_fall_80_ns"

* settled levels and supply current of XLS alone
meas tran out_high_v avg v(out) from=3.8u to=3.9u
meas tran out_b_low_v avg v(out_b) from=3.8u to=3.9u
meas tran out_low_v avg v(out) from=4.8u to=4.9u
meas tran out_b_high_v avg v(out_b) from=4.8u to=4.9u
meas tran idda_high avg i(vdda) from=3.8u to=3.9u
meas tran idda_low avg i(vdda) from=4.8u to=4.9u
meas tran iddd_low avg i(vddd) from=4.8u to=4.9u
let ls_idda_high_na = -idda_high * 1e9
let ls_idda_low_na = -idda_low * 1e9
let ls_iddd_low_na = -iddd_low * 1e9
echo "ls_idda_high_na = $&ls_idda_high_na"
echo "ls_idda_low_na = $&ls_idda_low_na"
echo "ls_iddd_low_na = $&ls_iddd_low_na"

* forced outputs with VDDD at 0
meas tran frc0_out_v find v(fout) at=1.95u
meas tran frc0_hold_v find v(fout) at=2.95u
meas tran frc1_out_v find v(fout) at=3.45u
meas tran frc1_hold_v find v(fout) at=4.95u
.endc

.end
