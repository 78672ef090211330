Baitrim supply sequences and start from the zero-current state
.include spice/baitrim.spice
* KLU: the extracted core with its wire resistors factors about ten times faster than with SPARSE
.options klu method=gear reltol=1e-4

* seq_case 0: VDDD 100 us after VDDA, LOAD low, RST_N high
* seq_case 1: VDDD first, VDDA 20 us later
* seq_case 2: code 100 loaded on the 0.6 V range, then a 20 us VDDD dropout with LOAD low
* seq_case 3: supplies up, core held at zero current (gate line at VDDA, VBG at 0 V)
* seq_case 4: supplies up, core off with VBG high (gate line and N2 at VDDA, VCASN at 0 V)
.param seq_case=0
.csparam power_up={seq_case <= 2}
.param vdda_at={seq_case == 1 ? 20u : 1n}
.param vddd_at={seq_case == 0 ? 100u : 1n}
.param up={seq_case >= 3 ? 1 : 0}
.param drop_at={seq_case == 2 ? 100u : 1}
.param ramp={seq_case >= 3 ? 1n : 10u}
.param load_hi={seq_case >= 2 ? 1 : 0}
.param code_hi={seq_case == 2 ? 1 : 0}
.param range_hi={seq_case >= 3 ? 0 : 1}

Vvdda VDDA 0 pwl(0 {up*vdd} {vdda_at} {up*vdd} {vdda_at + ramp} {vdd})
Vvddd vddd_drv 0 pwl(0 {up*vddd} {vddd_at} {up*vddd} {vddd_at + ramp} {vddd} {drop_at} {vddd} {drop_at + 1u} 0
+ {drop_at + 21u} 0 {drop_at + 22u} {vddd})
Rvddd vddd_drv VDDD 1

* RST_N high with VDDD, LOAD pulsed once in case 2 and held high in case 3
Rrst vddd_drv RST_N 1k
Eload load_drv 0 VDDD 0 1
Vload load_gate 0 pwl(0 {up} 20u {up} 20.001u {load_hi} 25u {load_hi} 25.001u {up})
Bload load_src 0 v = v(load_drv)*v(load_gate)
Rload_pin load_src LOAD 1k

* code 100 (1100100) in case 2, code 64 otherwise
Btrim_hi trim_hi 0 v = v(VDDD)
Btrim_sel trim_sel 0 v = v(VDDD)*{code_hi}
Btrim_rng trim_rng 0 v = v(VDDD)*{range_hi}
Rtrim0 0 TRIM0 1k
Rtrim1 0 TRIM1 1k
Rtrim2 trim_sel TRIM2 1k
Rtrim3 0 TRIM3 1k
Rtrim4 0 TRIM4 1k
Rtrim5 trim_sel TRIM5 1k
Rtrim6 trim_hi TRIM6 1k
Rrange trim_rng RANGE 1k

Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim
Cload VREF 0 100p
Rload VREF 0 1meg

* resting state of cases 3 and 4, held by .ic through the operating point
.ic v(xdut.xopen.pg)={up*vdd} v(xdut.xopen.vbg)={seq_case == 4 ? 2.1 : 0}
.ic v(xdut.xopen.n2)={seq_case == 4 ? vdd : 0} v(xdut.xopen.vcasn)=0
* Every analog branch is off in that state, so the mirror's cascode nodes, the bias lines and the
* buffer's inner nodes sit between devices that are off and are held only by the PSP model's
* 1 fS. The operating point is singular unless they are given too, each at the rail that its
* off branch leaves it at.
.ic v(xdut.xopen.xcore.net1)={up*vdd} v(xdut.xopen.xcore.net2)={up*vdd} v(xdut.xopen.xcore.net3)={up*vdd}
.ic v(xdut.xopen.iptat)={up*vdd} v(xdut.xopen.vbp)={up*vdd} v(xdut.xopen.vbpc)={up*vdd}
+ v(xdut.xopen.vbn)=0 v(xdut.xopen.vbnc)=0
.ic v(xdut.xopen.xota.tail)={up*vdd} v(xdut.xopen.xota.d)={up*vdd} v(xdut.xopen.xota.x)=0

* event time and expected level, read back by benches/sequence_post.py
Vevent event 0 {seq_case == 0 ? vddd_at + ramp : seq_case == 1 ? vdda_at + ramp*3.0/vdd : seq_case == 2 ? drop_at + 22u : 0}
Vexpect expect 0 {seq_case >= 3 ? 1.2 : 0.6}

.control
save v(vref) v(event) v(expect) v(vdda) v(xdut.xopen.sel) v(xdut.xopen.g0) v(xdut.xopen.g1) v(xdut.xopen.g2)
+ v(xdut.xopen.g3) v(xdut.xopen.g4) v(xdut.xopen.g5) v(xdut.xopen.g6) v(xdut.xopen.g7) v(xdut.xopen.g8)
+ v(xdut.xopen.g9) v(xdut.xopen.g10)
* Cases 0 to 2 start from every node at 0 V with uic, because with both supplies at 0 V the switch
* gate lines have no DC path. Cases 3 and 4 need the operating point that holds their .ic nodes.
if power_up
  tran 50n 250u 0 1u uic
else
  tran 50n 250u 0 1u
end
let event_s = v(event)[0]
let expect_v = v(expect)[0]
echo "event_s = $&event_s"
echo "expect_v = $&expect_v"

* switch gates, range select and VDDA at the end, judged by benches/sequence_post.py
let last = length(v(vdda)) - 1
let level = v(vdda)[last]
echo "vdda_end_v = $&level"
let level = v(xdut.xopen.sel)[last]
echo "sel_end_v = $&level"
let level = v(xdut.xopen.g0)[last]
echo "g0_end_v = $&level"
let level = v(xdut.xopen.g1)[last]
echo "g1_end_v = $&level"
let level = v(xdut.xopen.g2)[last]
echo "g2_end_v = $&level"
let level = v(xdut.xopen.g3)[last]
echo "g3_end_v = $&level"
let level = v(xdut.xopen.g4)[last]
echo "g4_end_v = $&level"
let level = v(xdut.xopen.g5)[last]
echo "g5_end_v = $&level"
let level = v(xdut.xopen.g6)[last]
echo "g6_end_v = $&level"
let level = v(xdut.xopen.g7)[last]
echo "g7_end_v = $&level"
let level = v(xdut.xopen.g8)[last]
echo "g8_end_v = $&level"
let level = v(xdut.xopen.g9)[last]
echo "g9_end_v = $&level"
let level = v(xdut.xopen.g10)[last]
echo "g10_end_v = $&level"
wrdata sequence.txt v(vref)
.endc
.end
