* Trim pins held at code 64 through 1 kOhm
Vtrim_low trim_low 0 0
Vtrim_high trim_high 0 {vddd}
Rtrim0_drv trim_low TRIM0 1k
Rtrim1_drv trim_low TRIM1 1k
Rtrim2_drv trim_low TRIM2 1k
Rtrim3_drv trim_low TRIM3 1k
Rtrim4_drv trim_low TRIM4 1k
Rtrim5_drv trim_low TRIM5 1k
Rtrim6_drv trim_high TRIM6 1k

* output load
Cload VREF 0 100p
Rload VREF 0 1meg
