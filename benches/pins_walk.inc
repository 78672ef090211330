* Trim pins from one walk source that visits every code once, so that a DC sweep changes exactly one
* switch line a step: the three MSBs count up, and the four LSBs run a reflected Gray code, forwards
* under an even MSB count and backwards under an odd one. Step 128 keeps the code of step 127 and
* sets RANGE, so the walk ends on the 0.6 V range. The walk source sits half a step above its step
* number to keep floor() clear of its edges.
Vwalk walk 0 0.5
* VDDD rises first in a power-up transient; DC analyses take the dc value
Vvddd VDDD 0 dc {vddd} pwl(0 0 100n {vddd})
Vload_drv load_drv 0 {vddd}
Rload_drv load_drv LOAD 1k
Vrst_drv rst_drv 0 {vddd}
Rrst_drv rst_drv RST_N 1k
Vrange_sel range_sel 0 0
Brange_drv range_drv 0 v = {vddd}*min(1, v(range_sel) + u(v(walk) - 128))
Rrange_drv range_drv RANGE 1k
.func walk_step(s) {min(s, 127)}
.func walk_msb(s) {floor(walk_step(s)/16)}
.func walk_lsb(t) {walk_step(t) - 16*walk_msb(t) + (walk_msb(t) - 2*floor(walk_msb(t)/2))*(15 - 2*(walk_step(t) - 16*walk_msb(t)))}
.func lsb_bit(m, w) {floor(m/w) - 2*floor(m/(2*w))}
.func gray_bit(m, w) {lsb_bit(m, w) + lsb_bit(m, 2*w) - 2*lsb_bit(m, w)*lsb_bit(m, 2*w)}
Btrim0_drv trim0_drv 0 v = {vddd}*gray_bit(walk_lsb(floor(v(walk))), 1)
Rtrim0_drv trim0_drv TRIM0 1k
Btrim1_drv trim1_drv 0 v = {vddd}*gray_bit(walk_lsb(floor(v(walk))), 2)
Rtrim1_drv trim1_drv TRIM1 1k
Btrim2_drv trim2_drv 0 v = {vddd}*gray_bit(walk_lsb(floor(v(walk))), 4)
Rtrim2_drv trim2_drv TRIM2 1k
Btrim3_drv trim3_drv 0 v = {vddd}*gray_bit(walk_lsb(floor(v(walk))), 8)
Rtrim3_drv trim3_drv TRIM3 1k
Btrim4_drv trim4_drv 0 v = {vddd}*lsb_bit(walk_msb(floor(v(walk))), 1)
Rtrim4_drv trim4_drv TRIM4 1k
Btrim5_drv trim5_drv 0 v = {vddd}*lsb_bit(walk_msb(floor(v(walk))), 2)
Rtrim5_drv trim5_drv TRIM5 1k
Btrim6_drv trim6_drv 0 v = {vddd}*lsb_bit(walk_msb(floor(v(walk))), 4)
Rtrim6_drv trim6_drv TRIM6 1k

* output load
Cload VREF 0 100p
Rload VREF 0 1meg
