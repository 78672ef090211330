bgr_vddd_detect thresholds, VDDA ramp and VDDD dropout
.include build/xschem/bgr_vddd_detect.spice

.options method=gear reltol=1e-4

* VDDA ramped with VDDD at 0, then VDDD swept up and down slowly
VDDA_S VDDA_S 0 PWL(0 0 10u {vdd})
VDDD_S VDDD_S 0 PWL(0 0 20u 0 120u {vddd} 130u {vddd} 230u 0)
XSWEEP VDDA_S VDDD_S 0 FRC_S POR_N_S bgr_vddd_detect
CFRC_S FRC_S 0 0.2p
CPOR_S POR_N_S 0 10f

* VDDD present, then dropped to 0 for 20 us
VDDA_D VDDA_D 0 PWL(0 0 10u {vdd})
VDDD_D VDDD_D 0 PWL(0 0 10u 0 11u {vddd} 60u {vddd} 61u 0 80u 0 81u {vddd})
XDROP VDDA_D VDDD_D 0 FRC_D POR_N_D bgr_vddd_detect
CFRC_D FRC_D 0 0.2p
CPOR_D POR_N_D 0 10f

* VDDD first, VDDA 20 us later
VDDA_F VDDA_F 0 PWL(0 0 20u 0 30u {vdd})
VDDD_F VDDD_F 0 PWL(0 0 10u {vddd})
XFIRST VDDA_F VDDD_F 0 FRC_F POR_N_F bgr_vddd_detect
CFRC_F FRC_F 0 0.2p
CPOR_F POR_N_F 0 10f

.control
save v(vdda_f) v(por_n_f) v(vddd_f) v(vdda_s) v(vddd_s) v(frc_s) v(por_n_s) v(frc_d) v(por_n_d) v(vddd_d) i(vdda_s)
tran 10n 240u 0 20n
let last = length(time) - 1
let half_a = v(vdda_s)[last] / 2

* FRC while VDDA ramps
meas tran frc_up_vdda_v find v(vdda_s) when v(frc_s)=0.5 rise=1
let frc_gap = v(vdda_s) - v(frc_s)
meas tran frc_full_vdda_v find v(vdda_s) when frc_gap=0.1 fall=1
meas tran frc_at_1v5_v find v(frc_s) when v(vdda_s)=1.5 rise=1
meas tran frc_ramp_end_v find v(frc_s) at=15u

* thresholds on the slow sweep
meas tran release_v find v(vddd_s) when v(frc_s)=$&half_a fall=1
meas tran reassert_v find v(vddd_s) when v(frc_s)=$&half_a rise=1 from=125u
let por_n_gap = v(por_n_s) - 0.5 * v(vddd_s)
meas tran por_n_release_v find v(vddd_s) when por_n_gap=0 rise=1 from=21u
meas tran first_por_n_early_v find v(por_n_f) at=19u
meas tran first_por_n_late_v find v(por_n_f) at=40u
let first_gap = v(por_n_f) - 0.5 * v(vddd_f)
meas tran first_release_vdda_v find v(vdda_f) when first_gap=0 rise=1 from=15u
let hysteresis_mv = (release_v - reassert_v) * 1000
echo "hysteresis_mv = $&hysteresis_mv"

* static current from VDDA, VDDD absent and VDDD good
meas tran idd_off avg i(vdda_s) from=15u to=19u
meas tran idd_good avg i(vdda_s) from=121u to=129u
let idd_off_na = -idd_off * 1e9
let idd_good_na = -idd_good * 1e9
echo "idd_off_na = $&idd_off_na"
echo "idd_good_na = $&idd_good_na"

* dropout
meas tran drop_before_frc_v find v(frc_d) at=59u
meas tran drop_before_por_n_v find v(por_n_d) at=59u
meas tran drop_frc_v find v(frc_d) at=79u
meas tran drop_por_n_v find v(por_n_d) at=79u
meas tran drop_after_frc_v find v(frc_d) at=100u
meas tran drop_after_por_n_v find v(por_n_d) at=100u
.endc

.end
