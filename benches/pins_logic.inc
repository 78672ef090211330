* Static logic pins through 1 kOhm from VDDD, latches transparent
.param code=64 range_sel=0
Vload_drv load_drv 0 {vddd}
Rload_drv load_drv LOAD 1k
Vrst_drv rst_drv 0 {vddd}
Rrst_drv rst_drv RST_N 1k
Vrange_drv range_drv 0 {vddd*range_sel}
Rrange_drv range_drv RANGE 1k
Vtrim0_drv trim0_drv 0 {vddd*(floor(code/1) - 2*floor(code/2))}
Rtrim0_drv trim0_drv TRIM0 1k
Vtrim1_drv trim1_drv 0 {vddd*(floor(code/2) - 2*floor(code/4))}
Rtrim1_drv trim1_drv TRIM1 1k
Vtrim2_drv trim2_drv 0 {vddd*(floor(code/4) - 2*floor(code/8))}
Rtrim2_drv trim2_drv TRIM2 1k
Vtrim3_drv trim3_drv 0 {vddd*(floor(code/8) - 2*floor(code/16))}
Rtrim3_drv trim3_drv TRIM3 1k
Vtrim4_drv trim4_drv 0 {vddd*(floor(code/16) - 2*floor(code/32))}
Rtrim4_drv trim4_drv TRIM4 1k
Vtrim5_drv trim5_drv 0 {vddd*(floor(code/32) - 2*floor(code/64))}
Rtrim5_drv trim5_drv TRIM5 1k
Vtrim6_drv trim6_drv 0 {vddd*(floor(code/64) - 2*floor(code/128))}
Rtrim6_drv trim6_drv TRIM6 1k

* output load
Cload VREF 0 100p
Rload VREF 0 1meg
