v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -800 -80 -800 {}
N -80 -800 0 -800 {}
N 0 -800 300 -800 {}
N 300 -800 380 -800 {}
N 380 -800 900 -800 {}
N 900 -800 980 -800 {}
N -200 1440 300 1440 {}
N 0 -800 0 -730 {}
N -80 -700 0 -700 {}
N -80 -800 -80 -700 {}
N 0 -670 0 -590 {}
N -80 -560 0 -560 {}
N -80 -700 -80 -560 {}
N 0 -530 0 -500 {}
N 0 -500 0 -460 {}
N -200 -460 0 -460 {}
N 0 -500 120 -500 {}
N 120 -630 120 -500 {}
N 120 -700 120 -630 {}
N 0 -370 0 -330 {}
N 0 -400 0 -370 {}
N -200 -400 0 -400 {}
N 0 -370 150 -370 {}
N 150 -490 150 -370 {}
N 150 -560 150 -490 {}
N -80 -300 0 -300 {}
N 0 -270 0 -180 {}
N -80 -150 0 -150 {}
N 0 -120 0 -60 {}
N -20 -60 0 -60 {}
N 300 -800 300 -730 {}
N 300 -700 380 -700 {}
N 380 -800 380 -700 {}
N 300 -670 300 -590 {}
N 300 -560 380 -560 {}
N 380 -700 380 -560 {}
N 300 -530 300 -440 {}
N 300 -440 300 -330 {}
N 300 -440 440 -440 {}
N 300 -300 380 -300 {}
N 300 -270 300 -180 {}
N 300 -150 380 -150 {}
N 600 -380 600 -330 {}
N 600 -380 700 -380 {}
N 600 -300 680 -300 {}
N 600 -270 600 -180 {}
N 600 -150 680 -150 {}
N 900 -800 900 -730 {}
N 900 -700 980 -700 {}
N 980 -800 980 -700 {}
N 900 -670 900 -590 {}
N 900 -560 980 -560 {}
N 980 -700 980 -560 {}
N 900 -530 900 -460 {}
N 900 -460 900 -420 {}
N 900 -420 900 -330 {}
N 900 -460 1000 -460 {}
N 840 -300 860 -300 {}
N 840 -420 840 -300 {}
N 840 -420 900 -420 {}
N 900 -300 980 -300 {}
N 900 -270 900 -200 {}
N 900 -200 1000 -200 {}
N 40 -700 120 -700 {}
N 120 -700 260 -700 {}
N 120 -630 860 -630 {}
N 860 -700 860 -630 {}
N 40 -560 150 -560 {}
N 150 -560 260 -560 {}
N 150 -490 860 -490 {}
N 860 -560 860 -490 {}
N 40 -300 200 -300 {}
N 200 -300 260 -300 {}
N 200 -420 200 -300 {}
N 200 -420 560 -420 {}
N 560 -420 840 -420 {}
N 560 -420 560 -300 {}
N 40 -150 200 -150 {}
N 200 -150 260 -150 {}
N 200 -150 200 -90 {}
N 200 -90 560 -90 {}
N 560 -150 560 -90 {}
N 200 -90 200 -10 {}
N 160 -10 200 -10 {}
N 300 -120 300 -40 {}
N 300 -40 600 -40 {}
N 600 -120 600 -40 {}
N -350 50 -350 70 {}
N -370 50 -350 50 {}
N -350 130 -350 150 {}
N -370 150 -350 150 {}
N 300 50 300 70 {}
N 280 50 300 50 {}
N 300 130 300 150 {}
N 280 150 300 150 {}
N 300 200 300 220 {}
N 280 200 300 200 {}
N 300 280 300 320 {}
N 300 320 300 340 {}
N 160 320 300 320 {}
N 300 400 300 420 {}
N 300 420 300 440 {}
N 160 420 300 420 {}
N 300 500 300 520 {}
N 300 520 300 540 {}
N 160 520 300 520 {}
N 300 600 300 620 {}
N 300 620 300 640 {}
N 160 620 300 620 {}
N 300 700 300 720 {}
N 300 720 300 740 {}
N 160 720 300 720 {}
N 300 800 300 820 {}
N 300 820 300 840 {}
N 160 820 300 820 {}
N 300 900 300 920 {}
N 300 920 300 940 {}
N 160 920 300 920 {}
N 300 1000 300 1020 {}
N 300 1020 300 1040 {}
N 160 1020 300 1020 {}
N 300 1100 300 1120 {}
N 300 1120 300 1140 {}
N 160 1120 300 1120 {}
N 300 1200 300 1220 {}
N 300 1220 300 1240 {}
N 160 1220 300 1220 {}
N 300 1300 300 1320 {}
N 300 1320 300 1340 {}
N 160 1320 300 1320 {}
N 300 1400 300 1440 {}
C {iopin.sym} -200 -800 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -200 1440 0 1 {name=p1 lab=VSS}
C {iopin.sym} 1000 -200 0 0 {name=p2 lab=VBG}
C {iopin.sym} 160 -10 0 1 {name=p3 lab=VB}
C {iopin.sym} -200 -460 0 1 {name=p4 lab=PG}
C {iopin.sym} -200 -400 0 1 {name=p5 lab=PC}
C {iopin.sym} 440 -440 0 0 {name=p6 lab=N2}
C {iopin.sym} 1000 -460 0 0 {name=p7 lab=VCASN}
C {iopin.sym} 700 -380 0 0 {name=p8 lab=IPTAT}
C {iopin.sym} 160 320 0 1 {name=p9 lab=L0}
C {iopin.sym} 160 420 0 1 {name=p10 lab=L1}
C {iopin.sym} 160 520 0 1 {name=p11 lab=L2}
C {iopin.sym} 160 620 0 1 {name=p12 lab=L3}
C {iopin.sym} 160 720 0 1 {name=p13 lab=L4}
C {iopin.sym} 160 820 0 1 {name=p14 lab=L5}
C {iopin.sym} 160 920 0 1 {name=p15 lab=L6}
C {iopin.sym} 160 1020 0 1 {name=p16 lab=L7}
C {iopin.sym} 160 1120 0 1 {name=p17 lab=L8}
C {iopin.sym} 160 1220 0 1 {name=p18 lab=L9}
C {iopin.sym} 160 1320 0 1 {name=p19 lab=L10}
T {bgr_core: Brokaw core} -480 -1010 0 0 0.6 0.6 {}
T {npn array, R, R_PTAT with its ladder, cascoded PMOS mirror and NMOS collector cascodes} -480 -960 0 0 0.3 0.3 {}
T {The cell is drawn in layout/bgr_core.py, whose extraction brings the wire loads.} -480 -925 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -700 0 1 {name=MP1 w=90u l=6u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -560 0 1 {name=MP1C w=90u l=2u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -300 0 1 {name=MN1 w=12u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 20 -150 0 1 {name=Q1[31:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -80 -300 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 0 -225 0 0 {name=l2 sig_type=std_logic lab=C1}
C {lab_pin.sym} -80 -150 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=E1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -700 0 0 {name=MP2 w=90u l=6u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -560 0 0 {name=MP2C w=90u l=2u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -300 0 0 {name=MN2 w=12u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 280 -150 0 0 {name=Q2[3:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 380 -300 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 -225 0 0 {name=l6 sig_type=std_logic lab=C2}
C {lab_pin.sym} 380 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -300 0 0 {name=MN3 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 580 -150 0 0 {name=Q3[1:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 680 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 -225 0 0 {name=l9 sig_type=std_logic lab=C3}
C {lab_pin.sym} 680 -150 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -700 0 0 {name=MP4 w=30u l=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=7.2e-12 ad=7.2e-12 ps=4.144e-05 pd=4.144e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -560 0 0 {name=MP4C w=30u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=7.2e-12 ad=7.2e-12 ps=4.144e-05 pd=4.144e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -300 0 0 {name=MNB w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -300 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 450 -40 0 0 {name=l12 sig_type=std_logic lab=X}
C {sg13g2_pr/rppd.sym} -350 100 0 0 {name=RR[0:5] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -370 50 0 0 {name=l13 sig_type=std_logic lab=E1,R[1:5]}
C {lab_pin.sym} -370 150 0 0 {name=l14 sig_type=std_logic lab=R[1:5],X}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RP[0:12] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 50 0 0 {name=l15 sig_type=std_logic lab=X,P[1:12]}
C {lab_pin.sym} 280 150 0 0 {name=l16 sig_type=std_logic lab=P[1:12],PQ}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=RPQ[3:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 200 0 0 {name=l17 sig_type=std_logic lab=PQ}
C {sg13g2_pr/rppd.sym} 300 370 0 0 {name=RMSB0[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 LSB} 520 355 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 470 0 0 {name=RMSB1[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 LSB} 520 455 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 570 0 0 {name=RMSB2[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 LSB} 520 555 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 670 0 0 {name=RMSB3[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 LSB} 520 655 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 770 0 0 {name=RMSB4[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 LSB} 520 755 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 870 0 0 {name=RMSB5[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 LSB} 520 855 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 970 0 0 {name=RMSB6[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {16 LSB} 520 955 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 1070 0 0 {name=RBIT3[3:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {8 LSB} 520 1055 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 1170 0 0 {name=RBIT2[7:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {4 LSB} 520 1155 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 1270 0 0 {name=RBIT1[15:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2 LSB} 520 1255 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 1370 0 0 {name=RBIT0[31:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 LSB} 520 1355 0 0 0.25 0.25 {}
T {MP1: 540 um2 for 0.2% match,} -480 -760 0 0 0.25 0.25 {}
T {0.15 V overdrive at 9.5 uA} -480 -735 0 0 0.25 0.25 {}
T {MP1C: low VSG keeps MP1 saturated} -480 -610 0 0 0.25 0.25 {}
T {MN1: holds VCE1 near 0.8 V} -480 -350 0 0 0.25 0.25 {}
T {at any VDDA} -480 -325 0 0 0.25 0.25 {}
T {Q1: 32 units, 8:1 against Q2} -480 -230 0 0 0.25 0.25 {}
T {MP2, MP2C: match MP1, MP1C} 1100 -760 0 0 0.25 0.25 {}
T {MP4: one third of the branch for the cascode bias, MP4C matches it} 1100 -720 0 0 0.25 0.25 {}
T {MNB: same current density as MN1 to MN3,} 1100 -360 0 0 0.25 0.25 {}
T {so the collectors sit at VBG} 1100 -335 0 0 0.25 0.25 {}
T {MN2: matches MN1, so VCE2 equals VCE1} 1100 -295 0 0 0.25 0.25 {}
T {MN3: passes the Q3 current to the bias} 1100 -255 0 0 0.25 0.25 {}
T {Q2: 4 units. Q3: half of Q2, 4.7 uA for the bias} 1100 -180 0 0 0.25 0.25 {}
T {Self-heating is off in every npn (selft=0): at a few uA it is below 0.1 K,} 1100 -140 0 0 0.25 0.25 {}
T {and with it on the temperature sweeps stall at -40 C.} 1100 -115 0 0 0.25 0.25 {}
T {R: 6 units, 5.8 kOhm} -480 200 0 0 0.25 0.25 {}
T {R_PTAT: RP and RPQ, 13.25 units,} -480 260 0 0 0.25 0.25 {}
T {with the ladder 14.8 kOhm at code 64} -480 285 0 0 0.25 0.25 {}
T {every resistor is the rppd unit} -480 325 0 0 0.25 0.25 {}
T {w=2u l=7.2u, about 0.97 kOhm} -480 350 0 0 0.25 0.25 {}
C {devices/title.sym} -200 1580 0 0 {name=l0 author="Baitrim"}
