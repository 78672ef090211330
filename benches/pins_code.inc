* Trim pins decoded from one code source, so a DC sweep can step the code
* The code source sits half a step above the code to keep floor() clear of its edges.
Vcode code 0 64.5
Vvddd VDDD 0 {vddd}
Vload_drv load_drv 0 {vddd}
Rload_drv load_drv LOAD 1k
Vrst_drv rst_drv 0 {vddd}
Rrst_drv rst_drv RST_N 1k
Vrange_sel range_sel 0 0
Brange_drv range_drv 0 v = {vddd}*v(range_sel)
Rrange_drv range_drv RANGE 1k
Btrim0_drv trim0_drv 0 v = {vddd}*(floor(v(code)/1) - 2*floor(v(code)/2))
Rtrim0_drv trim0_drv TRIM0 1k
Btrim1_drv trim1_drv 0 v = {vddd}*(floor(v(code)/2) - 2*floor(v(code)/4))
Rtrim1_drv trim1_drv TRIM1 1k
Btrim2_drv trim2_drv 0 v = {vddd}*(floor(v(code)/4) - 2*floor(v(code)/8))
Rtrim2_drv trim2_drv TRIM2 1k
Btrim3_drv trim3_drv 0 v = {vddd}*(floor(v(code)/8) - 2*floor(v(code)/16))
Rtrim3_drv trim3_drv TRIM3 1k
Btrim4_drv trim4_drv 0 v = {vddd}*(floor(v(code)/16) - 2*floor(v(code)/32))
Rtrim4_drv trim4_drv TRIM4 1k
Btrim5_drv trim5_drv 0 v = {vddd}*(floor(v(code)/32) - 2*floor(v(code)/64))
Rtrim5_drv trim5_drv TRIM5 1k
Btrim6_drv trim6_drv 0 v = {vddd}*(floor(v(code)/64) - 2*floor(v(code)/128))
Rtrim6_drv trim6_drv TRIM6 1k

* output load
Cload VREF 0 100p
Rload VREF 0 1meg
