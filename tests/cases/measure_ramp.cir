* VDDA ramp into an RC, source of the measure_ramp test data
vdda vdda 0 pwl(0 0 2u 0 12u 3.3)
r1 vdda out 10k
c1 out 0 100p

.control
tran 1u 20u
meas tran t_out when v(out)=1.5 rise=1
meas tran v_out find v(out) at=20u
meas tran t_never when v(out)=5 rise=1
linearize v(vdda) v(out)
wrdata measure_ramp.txt v(vdda) v(out)
.endc
.end
