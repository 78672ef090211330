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
C {iopin.sym} -200 -800 0 1 {name=p0 lab=VDDA}
C {iopin.sym} -200 1440 0 1 {name=p1 lab=VSS}
C {iopin.sym} 1000 -200 0 0 {name=p2 lab=VBG}
C {iopin.sym} 160 -10 0 1 {name=p3 lab=VB}
C {iopin.sym} -200 -460 0 1 {name=p4 lab=PG}
C {iopin.sym} -200 -400 0 1 {name=p5 lab=PC}
C {iopin.sym} 440 -440 0 0 {name=p6 lab=N2}
C {iopin.sym} 1000 -460 0 0 {name=p7 lab=VCASN}
C {iopin.sym} 700 -380 0 0 {name=p8 lab=IPTAT}
T {bgr_core: Brokaw core} -480 -1010 0 0 0.6 0.6 {}
T {npn array, R, R_PTAT with its ladder, cascoded PMOS mirror and NMOS collector cascodes} -480 -960 0 0 0.3 0.3 {}
T {The cell is drawn in layout/bgr_core.py, whose extraction brings the wire loads.} -480 -925 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -700 0 1 {name=MP1 w=90u l=6u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -560 0 1 {name=MP1C w=90u l=2u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -300 0 1 {name=MN1 w=12u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 20 -150 0 1 {name=Q1[143:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -80 -300 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 0 -225 0 0 {name=l2 sig_type=std_logic lab=C1}
C {lab_pin.sym} -80 -150 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=E1}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -700 0 0 {name=MP2 w=90u l=6u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -560 0 0 {name=MP2C w=90u l=2u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -300 0 0 {name=MN2 w=12u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 280 -150 0 0 {name=Q2[11:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 380 -300 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 -225 0 0 {name=l6 sig_type=std_logic lab=C2}
C {lab_pin.sym} 380 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -300 0 0 {name=MN3 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/npn13G2.sym} 580 -150 0 0 {name=Q3[5:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 680 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 -225 0 0 {name=l9 sig_type=std_logic lab=C3}
C {lab_pin.sym} 680 -150 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -700 0 0 {name=MP4 w=30u l=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=7.2e-12 ad=7.2e-12 ps=4.144e-05 pd=4.144e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -560 0 0 {name=MP4C w=30u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=7.2e-12 ad=7.2e-12 ps=4.144e-05 pd=4.144e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -300 0 0 {name=MNB w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -300 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 450 -40 0 0 {name=l12 sig_type=std_logic lab=X}
C {sg13g2_pr/rppd.sym} -350 100 0 0 {name=RR[0:6] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -370 50 0 0 {name=l13 sig_type=std_logic lab=E1,R[1:6]}
C {lab_pin.sym} -370 150 0 0 {name=l14 sig_type=std_logic lab=R[1:6],X}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RP[0:12] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 50 0 0 {name=l15 sig_type=std_logic lab=X,P[1:12]}
C {lab_pin.sym} 280 150 0 0 {name=l16 sig_type=std_logic lab=P[1:12],PQ}
C {lab_pin.sym} 280 200 0 0 {name=l17 sig_type=std_logic lab=PQ}
T {MP1: 540 um2 for 0.2% match,} -480 -760 0 0 0.25 0.25 {}
T {0.15 V overdrive at 9.5 uA} -480 -735 0 0 0.25 0.25 {}
T {MP1C: low VSG keeps MP1 saturated} -480 -610 0 0 0.25 0.25 {}
T {MN1: holds VCE1 near 0.8 V} -480 -350 0 0 0.25 0.25 {}
T {at any VDDA} -480 -325 0 0 0.25 0.25 {}
T {Q1: 144 units, 12:1 against Q2} -480 -230 0 0 0.25 0.25 {}
T {MP2, MP2C: match MP1, MP1C} 1100 -760 0 0 0.25 0.25 {}
T {MP4: one third of the branch for the cascode bias, MP4C matches it} 1100 -720 0 0 0.25 0.25 {}
T {MNB: same current density as MN1 to MN3,} 1100 -360 0 0 0.25 0.25 {}
T {so the collectors sit at VBG} 1100 -335 0 0 0.25 0.25 {}
T {MN2: matches MN1, so VCE2 equals VCE1} 1100 -295 0 0 0.25 0.25 {}
T {MN3: passes the Q3 current to the bias} 1100 -255 0 0 0.25 0.25 {}
T {Q2: 12 units, Q3: 6, half of Q2 with 4.7 uA for the bias. Each npn13G2 instance draws its own 10 % area spread, so the 162 units narrow the PTAT spread, and the 12:1 ratio keeps the PTAT gain and its noise low} 1100 -180 0 0 0.25 0.25 {}
T {Self-heating is off in every npn (selft=0): at a few uA it is below 0.1 K,} 1100 -140 0 0 0.25 0.25 {}
T {and with it on the temperature sweeps stall at -40 C.} 1100 -115 0 0 0.25 0.25 {}
T {R: 7 units, 6.8 kOhm, 9.5 uA a branch} -480 200 0 0 0.25 0.25 {}
T {R_PTAT: RP, RPH and RPQ, 13.375 units,} -480 260 0 0 0.25 0.25 {}
T {with the ladder 15.6 kOhm at code 64} -480 285 0 0 0.25 0.25 {}
T {every resistor is the rppd unit} -480 325 0 0 0.25 0.25 {}
T {w=2u l=7.2u, about 0.97 kOhm} -480 350 0 0 0.25 0.25 {}
N 300 280 300 300 {}
N 280 300 300 300 {}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=PH}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=RPH[3:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 250 0 0 {name=RPQ[7:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 100 200 100 220 {}
N 80 200 100 200 {}
C {lab_pin.sym} 80 200 0 0 {name=l31 sig_type=std_logic lab=PH}
N 100 280 100 320 {}
N 100 320 600 320 {}
C {lab_wire.sym} 200 320 0 0 {name=l40 sig_type=std_logic lab=L0}
N 300 320 300 340 {}
C {sg13g2_pr/rppd.sym} 300 370 0 0 {name=RMSB0A w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 400 300 420 {}
C {sg13g2_pr/rppd.sym} 420 370 0 0 {name=RMSB0B[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 330 420 340 {}
N 420 330 440 330 {}
C {lab_pin.sym} 440 330 0 1 {name=l41 sig_type=std_logic lab=L0,LM0}
N 420 400 420 410 {}
N 420 410 440 410 {}
C {lab_pin.sym} 440 410 0 1 {name=l42 sig_type=std_logic lab=LM0,L1}
N 600 320 600 340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 370 0 0 {name=MS0 w=45u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 400 600 420 {}
N 600 370 640 370 {}
C {lab_pin.sym} 640 370 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 520 370 560 370 {}
C {ipin.sym} 520 370 0 0 {name=p9 lab=G0}
N 160 420 600 420 {}
C {lab_wire.sym} 200 420 0 0 {name=l44 sig_type=std_logic lab=L1}
N 300 420 300 440 {}
C {sg13g2_pr/rppd.sym} 300 470 0 0 {name=RMSB1A w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 500 300 520 {}
C {sg13g2_pr/rppd.sym} 420 470 0 0 {name=RMSB1B[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 430 420 440 {}
N 420 430 440 430 {}
C {lab_pin.sym} 440 430 0 1 {name=l45 sig_type=std_logic lab=L1,LM1}
N 420 500 420 510 {}
N 420 510 440 510 {}
C {lab_pin.sym} 440 510 0 1 {name=l46 sig_type=std_logic lab=LM1,L2}
N 600 420 600 440 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 470 0 0 {name=MS1 w=45u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 500 600 520 {}
N 600 470 640 470 {}
C {lab_pin.sym} 640 470 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 520 470 560 470 {}
C {ipin.sym} 520 470 0 0 {name=p10 lab=G1}
N 160 520 600 520 {}
C {lab_wire.sym} 200 520 0 0 {name=l48 sig_type=std_logic lab=L2}
N 300 520 300 540 {}
C {sg13g2_pr/rppd.sym} 300 570 0 0 {name=RMSB2A w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 600 300 620 {}
C {sg13g2_pr/rppd.sym} 420 570 0 0 {name=RMSB2B[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 530 420 540 {}
N 420 530 440 530 {}
C {lab_pin.sym} 440 530 0 1 {name=l49 sig_type=std_logic lab=L2,LM2}
N 420 600 420 610 {}
N 420 610 440 610 {}
C {lab_pin.sym} 440 610 0 1 {name=l50 sig_type=std_logic lab=LM2,L3}
N 600 520 600 540 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 570 0 0 {name=MS2 w=45u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 600 600 620 {}
N 600 570 640 570 {}
C {lab_pin.sym} 640 570 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 520 570 560 570 {}
C {ipin.sym} 520 570 0 0 {name=p11 lab=G2}
N 160 620 600 620 {}
C {lab_wire.sym} 200 620 0 0 {name=l52 sig_type=std_logic lab=L3}
N 300 620 300 640 {}
C {sg13g2_pr/rppd.sym} 300 670 0 0 {name=RMSB3A w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 700 300 720 {}
C {sg13g2_pr/rppd.sym} 420 670 0 0 {name=RMSB3B[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 630 420 640 {}
N 420 630 440 630 {}
C {lab_pin.sym} 440 630 0 1 {name=l53 sig_type=std_logic lab=L3,LM3}
N 420 700 420 710 {}
N 420 710 440 710 {}
C {lab_pin.sym} 440 710 0 1 {name=l54 sig_type=std_logic lab=LM3,L4}
N 600 620 600 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 670 0 0 {name=MS3 w=45u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 700 600 720 {}
N 600 670 640 670 {}
C {lab_pin.sym} 640 670 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 520 670 560 670 {}
C {ipin.sym} 520 670 0 0 {name=p12 lab=G3}
N 160 720 600 720 {}
C {lab_wire.sym} 200 720 0 0 {name=l56 sig_type=std_logic lab=L4}
N 300 720 300 740 {}
C {sg13g2_pr/rppd.sym} 300 770 0 0 {name=RMSB4A w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 800 300 820 {}
C {sg13g2_pr/rppd.sym} 420 770 0 0 {name=RMSB4B[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 730 420 740 {}
N 420 730 440 730 {}
C {lab_pin.sym} 440 730 0 1 {name=l57 sig_type=std_logic lab=L4,LM4}
N 420 800 420 810 {}
N 420 810 440 810 {}
C {lab_pin.sym} 440 810 0 1 {name=l58 sig_type=std_logic lab=LM4,L5}
N 600 720 600 740 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 770 0 0 {name=MS4 w=45u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 800 600 820 {}
N 600 770 640 770 {}
C {lab_pin.sym} 640 770 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 520 770 560 770 {}
C {ipin.sym} 520 770 0 0 {name=p13 lab=G4}
N 160 820 600 820 {}
C {lab_wire.sym} 200 820 0 0 {name=l60 sig_type=std_logic lab=L5}
N 300 820 300 840 {}
C {sg13g2_pr/rppd.sym} 300 870 0 0 {name=RMSB5A w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 900 300 920 {}
C {sg13g2_pr/rppd.sym} 420 870 0 0 {name=RMSB5B[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 830 420 840 {}
N 420 830 440 830 {}
C {lab_pin.sym} 440 830 0 1 {name=l61 sig_type=std_logic lab=L5,LM5}
N 420 900 420 910 {}
N 420 910 440 910 {}
C {lab_pin.sym} 440 910 0 1 {name=l62 sig_type=std_logic lab=LM5,L6}
N 600 820 600 840 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 870 0 0 {name=MS5 w=45u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 900 600 920 {}
N 600 870 640 870 {}
C {lab_pin.sym} 640 870 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 520 870 560 870 {}
C {ipin.sym} 520 870 0 0 {name=p14 lab=G5}
N 160 920 600 920 {}
C {lab_wire.sym} 200 920 0 0 {name=l64 sig_type=std_logic lab=L6}
N 300 920 300 940 {}
C {sg13g2_pr/rppd.sym} 300 970 0 0 {name=RMSB6A w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 1000 300 1020 {}
C {sg13g2_pr/rppd.sym} 420 970 0 0 {name=RMSB6B[1:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 930 420 940 {}
N 420 930 440 930 {}
C {lab_pin.sym} 440 930 0 1 {name=l65 sig_type=std_logic lab=L6,LM6}
N 420 1000 420 1010 {}
N 420 1010 440 1010 {}
C {lab_pin.sym} 440 1010 0 1 {name=l66 sig_type=std_logic lab=LM6,L7}
N 600 920 600 940 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 970 0 0 {name=MS6 w=45u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 1000 600 1020 {}
N 600 970 640 970 {}
C {lab_pin.sym} 640 970 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 520 970 560 970 {}
C {ipin.sym} 520 970 0 0 {name=p15 lab=G6}
N 160 1020 600 1020 {}
C {lab_wire.sym} 200 1020 0 0 {name=l68 sig_type=std_logic lab=L7}
N 300 1020 300 1040 {}
C {sg13g2_pr/rppd.sym} 300 1070 0 0 {name=RBIT3[2:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 1100 300 1120 {}
N 600 1020 600 1040 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1070 0 0 {name=MS7 w=90u l=0.45u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 1100 600 1120 {}
N 600 1070 640 1070 {}
C {lab_pin.sym} 640 1070 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 520 1070 560 1070 {}
C {ipin.sym} 520 1070 0 0 {name=p16 lab=G7}
N 160 1120 600 1120 {}
C {lab_wire.sym} 200 1120 0 0 {name=l70 sig_type=std_logic lab=L8}
N 300 1120 300 1140 {}
C {sg13g2_pr/rppd.sym} 300 1170 0 0 {name=RBIT2[5:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 1200 300 1220 {}
N 600 1120 600 1140 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1170 0 0 {name=MS8 w=180u l=0.45u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 1200 600 1220 {}
N 600 1170 640 1170 {}
C {lab_pin.sym} 640 1170 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 520 1170 560 1170 {}
C {ipin.sym} 520 1170 0 0 {name=p17 lab=G8}
N 160 1220 600 1220 {}
C {lab_wire.sym} 200 1220 0 0 {name=l72 sig_type=std_logic lab=L9}
N 300 1220 300 1240 {}
C {sg13g2_pr/rppd.sym} 300 1270 0 0 {name=RBIT1[11:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 1300 300 1320 {}
N 600 1220 600 1240 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1270 0 0 {name=MS9 w=360u l=0.45u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 1300 600 1320 {}
N 600 1270 640 1270 {}
C {lab_pin.sym} 640 1270 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 520 1270 560 1270 {}
C {ipin.sym} 520 1270 0 0 {name=p18 lab=G9}
N 160 1320 600 1320 {}
C {lab_wire.sym} 200 1320 0 0 {name=l74 sig_type=std_logic lab=L10}
N 300 1320 300 1340 {}
C {sg13g2_pr/rppd.sym} 300 1370 0 0 {name=RBIT0[23:0] w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 1400 300 1420 {}
N 600 1320 600 1340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1370 0 0 {name=MS10 w=720u l=0.45u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
N 600 1400 600 1420 {}
N 600 1370 640 1370 {}
C {lab_pin.sym} 640 1370 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 520 1370 560 1370 {}
C {ipin.sym} 520 1370 0 0 {name=p19 lab=G10}
N 300 1420 300 1440 {}
N 600 1420 600 1440 {}
N -200 1440 600 1440 {}
T {16 LSB: one unit beside two in series} 660 345 0 0 0.25 0.25 {}
T {MS0 to MS6: 45 um, 31 Ohm, 16 x 1.9 Ohm} 660 370 0 0 0.25 0.25 {}
T {8, 4, 2, 1 LSB: 3, 6, 12, 24 units in parallel} 660 1045 0 0 0.25 0.25 {}
T {MS7 to MS10: 90, 180, 360, 720 um} 660 1070 0 0 0.25 0.25 {}
T {Each switch is sized to 1.9 Ohm for every LSB that it shorts, so every code step is the same} 660 1100 0 0 0.25 0.25 {}
T {0.95 LSB and the ladder stays linear from code 0 to 127.} 660 1125 0 0 0.25 0.25 {}
C {devices/title.sym} -200 1580 0 0 {name=l0 author="Baitrim"}
