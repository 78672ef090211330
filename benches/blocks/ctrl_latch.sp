bgr_ctrl latches at transistor level
.include build/bgr_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear reltol=1e-4

* supply, ramped from 0
VDDD VDDD 0 PWL(0 0 0.2u {vddd})

XCTRL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N POR_N
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 BN0 BN1 BN2 BN3 RNG VDDD 0 bgr_ctrl

* shifter inputs
CTH0 TH0 0 10f
CTH1 TH1 0 10f
CTH2 TH2 0 10f
CTH3 TH3 0 10f
CTH4 TH4 0 10f
CTH5 TH5 0 10f
CTH6 TH6 0 10f
CBN0 BN0 0 10f
CBN1 BN1 0 10f
CBN2 BN2 0 10f
CBN3 BN3 0 10f
CRNG RNG 0 10f

* reset with load high, reset released, six codes loaded and held, por_n with load low
* Each code gets a 1 us slot from 3 us. Load is high from 0.2 to 0.5 us into the slot, and
* trim and range are inverted at 0.7 us, so the second sample shows that the latches hold.
VTRIM0 TRIM0_DRV 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0 3.7u 0 3.701u {vddd}
+ 4.7u {vddd} 4.701u 0 5u 0 5.001u {vddd} 5.7u {vddd} 5.701u 0 6.7u 0 6.701u {vddd}
+ 7u {vddd} 7.001u 0 7.7u 0 7.701u {vddd} 8.7u {vddd} 8.701u 0)
RTRIM0 TRIM0_DRV TRIM0 1k
VTRIM1 TRIM1_DRV 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0 3.7u 0 3.701u {vddd}
+ 4u {vddd} 4.001u 0 4.7u 0 4.701u {vddd} 5.7u {vddd} 5.701u 0 6.7u 0 6.701u {vddd}
+ 7u {vddd} 7.001u 0 7.7u 0 7.701u {vddd} 8.7u {vddd} 8.701u 0)
RTRIM1 TRIM1_DRV TRIM1 1k
VTRIM2 TRIM2_DRV 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0 3.7u 0 3.701u {vddd}
+ 4u {vddd} 4.001u 0 4.7u 0 4.701u {vddd} 5.7u {vddd} 5.701u 0 6.7u 0 6.701u {vddd}
+ 7u {vddd} 7.001u 0 7.7u 0 7.701u {vddd} 8.7u {vddd} 8.701u 0)
RTRIM2 TRIM2_DRV TRIM2 1k
VTRIM3 TRIM3_DRV 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0 3.7u 0 3.701u {vddd}
+ 4u {vddd} 4.001u 0 4.7u 0 4.701u {vddd} 5.7u {vddd} 5.701u 0 6.7u 0 6.701u {vddd}
+ 7u {vddd} 7.001u 0 7.7u 0 7.701u {vddd} 8.7u {vddd} 8.701u 0)
RTRIM3 TRIM3_DRV TRIM3 1k
VTRIM4 TRIM4_DRV 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0 3.7u 0 3.701u {vddd}
+ 4u {vddd} 4.001u 0 4.7u 0 4.701u {vddd} 5u {vddd} 5.001u 0 5.7u 0 5.701u {vddd}
+ 6.7u {vddd} 6.701u 0 7.7u 0 7.701u {vddd} 8.7u {vddd} 8.701u 0)
RTRIM4 TRIM4_DRV TRIM4 1k
VTRIM5 TRIM5_DRV 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0 3.7u 0 3.701u {vddd}
+ 4u {vddd} 4.001u 0 4.7u 0 4.701u {vddd} 5u {vddd} 5.001u 0 5.7u 0 5.701u {vddd}
+ 6u {vddd} 6.001u 0 6.7u 0 6.701u {vddd} 7u {vddd} 7.001u 0 7.7u 0 7.701u {vddd}
+ 8.7u {vddd} 8.701u 0)
RTRIM5 TRIM5_DRV TRIM5 1k
VTRIM6 TRIM6_DRV 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0 3.7u 0 3.701u {vddd}
+ 4u {vddd} 4.001u 0 4.7u 0 4.701u {vddd} 5u {vddd} 5.001u 0 5.7u 0 5.701u {vddd}
+ 6u {vddd} 6.001u 0 6.7u 0 6.701u {vddd} 7.7u {vddd} 7.701u 0 8u 0 8.001u {vddd}
+ 8.7u {vddd} 8.701u 0)
RTRIM6 TRIM6_DRV TRIM6 1k
VRANGE RANGE_DRV 0 PWL(0 0 3.7u 0 3.701u {vddd} 4.7u {vddd} 4.701u 0 5.7u 0 5.701u {vddd}
+ 6.7u {vddd} 6.701u 0 7.7u 0 7.701u {vddd} 8.7u {vddd} 8.701u 0)
RRANGE RANGE_DRV RANGE 1k
VLOAD LOAD_DRV 0 PWL(0 0 1u 0 1.001u {vddd} 1.5u {vddd} 1.501u 0 3.2u 0 3.201u {vddd}
+ 3.5u {vddd} 3.501u 0 4.2u 0 4.201u {vddd} 4.5u {vddd} 4.501u 0 5.2u 0 5.201u {vddd}
+ 5.5u {vddd} 5.501u 0 6.2u 0 6.201u {vddd} 6.5u {vddd} 6.501u 0 7.2u 0 7.201u {vddd}
+ 7.5u {vddd} 7.501u 0 8.2u 0 8.201u {vddd} 8.5u {vddd} 8.501u 0)
RLOAD LOAD_DRV LOAD 1k
VRST_N RST_N_DRV 0 PWL(0 0 2u 0 2.001u {vddd})
RRST_N RST_N_DRV RST_N 1k
VPOR_N POR_N_DRV 0 PWL(0 0 0.2u {vddd} 9.2u {vddd} 9.201u 0 9.6u 0 9.601u {vddd})
RPOR_N POR_N_DRV POR_N 1k

.control
save v(vddd) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(bn0) v(bn1) v(bn2) v(bn3) v(rng)
tran 0.5n 10u
linearize v(vddd) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(bn0) v(bn1) v(bn2) v(bn3) v(rng)

* sample times and the code expected there
compose when values 1.45u 1.9u 2.8u 3.45u 3.95u 4.45u 4.95u 5.45u 5.95u 6.45u 6.95u 7.45u 7.95u 8.45u 8.95u 9.5u 9.9u
compose code values 64 64 64 0 0 1 1 15 15 16 16 64 64 127 127 64 64
compose want_range values 1 1 1 0 0 1 1 0 0 1 1 0 0 1 1 1 1

let errors = 0
let i = 0
foreach name reset_load reset reset_held load0 hold0 load1 hold1 load15 hold15 load16 hold16 load64 hold64 load127 hold127 por por_held
  let k = floor(when[i] / 0.5n + 0.5)
  let half = v(vddd)[k] / 2
  let th = 0
  let bn = 0
  let bit = 0
  let count = 0
  repeat 7
    let level = v(th$&bit)[k]
    if level > half
      let th = th + 2^bit
      let count = count + 1
    end
    let bit = bit + 1
  end
  let bit = 0
  repeat 4
    let level = v(bn$&bit)[k]
    if level > half
      let bn = bn + 2^bit
    end
    let bit = bit + 1
  end
  let range_bit = 0
  let level = v(rng)[k]
  if level > half
    let range_bit = 1
  end
  let msb = floor(code[i] / 16)
  let want_th = 2^msb - 1
  let want_bn = code[i] - 16 * msb
  if (th ne want_th) or (bn ne want_bn) or (range_bit ne want_range[i])
    let errors = errors + 1
  end
  let read = 16 * count + bn
  echo "code_$name = $&read"
  echo "rng_$name = $&range_bit"
  let i = i + 1
end
echo "ctrl_errors = $&errors"
.endc

.end
