v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -200 20 -200 {}
N -300 800 -250 800 {}
N -250 800 -170 800 {}
N -170 800 480 800 {}
N -300 0 -250 0 {}
N -250 0 -170 0 {}
N -170 0 -60 0 {}
N -60 0 -20 0 {}
N 20 -200 20 -30 {}
N 20 0 100 0 {}
N -250 0 -250 70 {}
N -250 130 -250 800 {}
N -170 0 -170 70 {}
N -170 130 -170 800 {}
N -60 0 -60 70 {}
N -60 130 -60 190 {}
N -60 250 -60 300 {}
N 20 30 20 300 {}
N -60 300 20 300 {}
N 20 300 480 300 {}
N 480 300 560 300 {}
N 480 300 480 330 {}
N 480 390 480 410 {}
N 480 410 500 410 {}
N 240 350 240 370 {}
N 240 350 400 350 {}
N 400 350 400 370 {}
N 240 430 240 450 {}
N 240 450 400 450 {}
N 400 430 400 450 {}
N 300 490 320 490 {}
N 320 490 320 510 {}
N 320 570 320 600 {}
N 320 600 480 600 {}
N 480 600 560 600 {}
N 480 600 480 630 {}
N 480 690 480 800 {}
N 220 650 240 650 {}
N 240 650 240 670 {}
N 240 730 240 750 {}
N 220 750 240 750 {}
N 760 0 760 30 {}
N 760 0 880 0 {}
N 760 90 760 120 {}
N 760 120 880 120 {}
C {iopin.sym} -300 -200 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -300 800 0 1 {name=p1 lab=VSS}
C {iopin.sym} -300 0 0 1 {name=p2 lab=N2}
C {iopin.sym} 560 300 0 0 {name=p3 lab=VBG}
C {iopin.sym} 560 600 0 0 {name=p4 lab=VBD}
C {iopin.sym} 880 0 0 0 {name=p5 lab=PG}
C {iopin.sym} 880 120 0 0 {name=p6 lab=PC}
T {bgr_follow: Brokaw loop output} -300 -380 0 0 0.6 0.6 {}
T {Follower, dominant pole, damping, cascode gate drop and base divider} -300 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNO w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {MNO: 20 uA, VGS near 0.95 V} 130 -60 0 0 0.25 0.25 {}
T {leaves headroom for the mirror} 130 -35 0 0 0.25 0.25 {}
C {capa.sym} -250 100 0 0 {name=Cw_n2 value=30f m=1}
C {sg13g2_pr/cap_cmim.sym} -170 100 0 0 {name=CS1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
T {5.4 pF} -150 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -60 100 0 0 {name=RD w=1u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -60 220 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {CS1 sets the dominant pole,} -150 350 0 0 0.25 0.25 {}
T {RD (16 kOhm) and CD (0.6 pF) damp} -150 375 0 0 0.25 0.25 {}
T {the local loop through Q3} -150 400 0 0 0.25 0.25 {}
C {capa.sym} 480 360 0 0 {name=Cw_vbg value=40f m=1}
C {lab_pin.sym} 500 410 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=RDTa[0:17] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RDTb[0:17] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 350 0 0 {name=l3 sig_type=std_logic lab=VBG,DT[1:17]}
C {lab_pin.sym} 240 450 0 0 {name=l4 sig_type=std_logic lab=DT[1:18]}
C {sg13g2_pr/rppd.sym} 320 540 0 0 {name=RDQ[3:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l5 sig_type=std_logic lab=DT[18]}
C {capa.sym} 480 660 0 0 {name=Cw_vbd value=40f m=1}
C {sg13g2_pr/rppd.sym} 240 700 0 0 {name=RDB[0:59] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 650 0 0 {name=l6 sig_type=std_logic lab=VBD,DB[1:59]}
C {lab_pin.sym} 220 750 0 0 {name=l7 sig_type=std_logic lab=DB[1:59],VSS}
T {base divider, unit rppd 2u x 7.2u:} -150 480 0 0 0.25 0.25 {}
T {RDTa, RDTb (18 pairs) and RDQ} -150 505 0 0 0.25 0.25 {}
T {give 9.25 units, which puts the} -150 530 0 0 0.25 0.25 {}
T {drift peak mid-range after trim} -150 555 0 0 0.25 0.25 {}
T {RDB: 60 units, 18 uA} -150 690 0 0 0.25 0.25 {}
T {Cw: estimated wire loads} 600 640 0 0 0.25 0.25 {}
T {until the cell has a layout} 600 665 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 760 60 0 0 {name=RB w=1u l=122u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RB: 32 kOhm drops 0.3 V at 9.5 uA} 700 -120 0 0 0.25 0.25 {}
T {for the cascode gates} 700 -95 0 0 0.25 0.25 {}
C {devices/title.sym} -300 960 0 0 {name=l0 author="Baitrim"}
