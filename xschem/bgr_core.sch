v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brokaw core: npn array, R, R_PTAT with its ladder, cascoded mirror and collector cascodes typed out by tools/gen_bgr_core.py, edit the script Self-heating is off in the npn instances: at a few uA it is below 0.1 K, and with it on the temperature sweeps stall at -40 C. This cell is drawn (layout/bgr_core.py); the extraction brings its wire loads.} 0 -140 0 0 0.4 0.4 {}
T {typed out by tools/spice2sch.py from xschem/src/bgr_core.spice, edit the source} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VBG}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VB}
C {iopin.sym} -300 80 0 0 {name=p4 lab=PG}
C {iopin.sym} -300 100 0 0 {name=p5 lab=PC}
C {iopin.sym} -300 120 0 0 {name=p6 lab=N2}
C {iopin.sym} -300 140 0 0 {name=p7 lab=VCASN}
C {iopin.sym} -300 160 0 0 {name=p8 lab=IPTAT}
C {iopin.sym} -300 180 0 0 {name=p9 lab=L0}
C {iopin.sym} -300 200 0 0 {name=p10 lab=L1}
C {iopin.sym} -300 220 0 0 {name=p11 lab=L2}
C {iopin.sym} -300 240 0 0 {name=p12 lab=L3}
C {iopin.sym} -300 260 0 0 {name=p13 lab=L4}
C {iopin.sym} -300 280 0 0 {name=p14 lab=L5}
C {iopin.sym} -300 300 0 0 {name=p15 lab=L6}
C {iopin.sym} -300 320 0 0 {name=p16 lab=L7}
C {iopin.sym} -300 340 0 0 {name=p17 lab=L8}
C {iopin.sym} -300 360 0 0 {name=p18 lab=L9}
C {iopin.sym} -300 380 0 0 {name=p19 lab=L10}
T {npn pair and third branch} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 30 0 1 {name=lXQ1_0_0 lab=C1}
C {lab_pin.sym} -20 60 0 0 {name=lXQ1_0_1 lab=VB}
C {lab_pin.sym} 20 90 0 1 {name=lXQ1_0_2 lab=E1}
C {lab_pin.sym} 20 60 0 1 {name=lXQ1_0_3 lab=VSS}
T {32 units, 8:1 against Q2} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 180 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 150 0 1 {name=lXQ1_1_0 lab=C1}
C {lab_pin.sym} -20 180 0 0 {name=lXQ1_1_1 lab=VB}
C {lab_pin.sym} 20 210 0 1 {name=lXQ1_1_2 lab=E1}
C {lab_pin.sym} 20 180 0 1 {name=lXQ1_1_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 270 0 1 {name=lXQ1_2_0 lab=C1}
C {lab_pin.sym} -20 300 0 0 {name=lXQ1_2_1 lab=VB}
C {lab_pin.sym} 20 330 0 1 {name=lXQ1_2_2 lab=E1}
C {lab_pin.sym} 20 300 0 1 {name=lXQ1_2_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 420 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 390 0 1 {name=lXQ1_3_0 lab=C1}
C {lab_pin.sym} -20 420 0 0 {name=lXQ1_3_1 lab=VB}
C {lab_pin.sym} 20 450 0 1 {name=lXQ1_3_2 lab=E1}
C {lab_pin.sym} 20 420 0 1 {name=lXQ1_3_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 540 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 510 0 1 {name=lXQ1_4_0 lab=C1}
C {lab_pin.sym} -20 540 0 0 {name=lXQ1_4_1 lab=VB}
C {lab_pin.sym} 20 570 0 1 {name=lXQ1_4_2 lab=E1}
C {lab_pin.sym} 20 540 0 1 {name=lXQ1_4_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 630 0 1 {name=lXQ1_5_0 lab=C1}
C {lab_pin.sym} -20 660 0 0 {name=lXQ1_5_1 lab=VB}
C {lab_pin.sym} 20 690 0 1 {name=lXQ1_5_2 lab=E1}
C {lab_pin.sym} 20 660 0 1 {name=lXQ1_5_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 750 0 1 {name=lXQ1_6_0 lab=C1}
C {lab_pin.sym} -20 780 0 0 {name=lXQ1_6_1 lab=VB}
C {lab_pin.sym} 20 810 0 1 {name=lXQ1_6_2 lab=E1}
C {lab_pin.sym} 20 780 0 1 {name=lXQ1_6_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 870 0 1 {name=lXQ1_7_0 lab=C1}
C {lab_pin.sym} -20 900 0 0 {name=lXQ1_7_1 lab=VB}
C {lab_pin.sym} 20 930 0 1 {name=lXQ1_7_2 lab=E1}
C {lab_pin.sym} 20 900 0 1 {name=lXQ1_7_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1020 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 990 0 1 {name=lXQ1_8_0 lab=C1}
C {lab_pin.sym} -20 1020 0 0 {name=lXQ1_8_1 lab=VB}
C {lab_pin.sym} 20 1050 0 1 {name=lXQ1_8_2 lab=E1}
C {lab_pin.sym} 20 1020 0 1 {name=lXQ1_8_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1140 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 1110 0 1 {name=lXQ1_9_0 lab=C1}
C {lab_pin.sym} -20 1140 0 0 {name=lXQ1_9_1 lab=VB}
C {lab_pin.sym} 20 1170 0 1 {name=lXQ1_9_2 lab=E1}
C {lab_pin.sym} 20 1140 0 1 {name=lXQ1_9_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1260 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 1230 0 1 {name=lXQ1_10_0 lab=C1}
C {lab_pin.sym} -20 1260 0 0 {name=lXQ1_10_1 lab=VB}
C {lab_pin.sym} 20 1290 0 1 {name=lXQ1_10_2 lab=E1}
C {lab_pin.sym} 20 1260 0 1 {name=lXQ1_10_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1380 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 1350 0 1 {name=lXQ1_11_0 lab=C1}
C {lab_pin.sym} -20 1380 0 0 {name=lXQ1_11_1 lab=VB}
C {lab_pin.sym} 20 1410 0 1 {name=lXQ1_11_2 lab=E1}
C {lab_pin.sym} 20 1380 0 1 {name=lXQ1_11_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 60 0 0 {name=Q1_12 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 30 0 1 {name=lXQ1_12_0 lab=C1}
C {lab_pin.sym} 400 60 0 0 {name=lXQ1_12_1 lab=VB}
C {lab_pin.sym} 440 90 0 1 {name=lXQ1_12_2 lab=E1}
C {lab_pin.sym} 440 60 0 1 {name=lXQ1_12_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 180 0 0 {name=Q1_13 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 150 0 1 {name=lXQ1_13_0 lab=C1}
C {lab_pin.sym} 400 180 0 0 {name=lXQ1_13_1 lab=VB}
C {lab_pin.sym} 440 210 0 1 {name=lXQ1_13_2 lab=E1}
C {lab_pin.sym} 440 180 0 1 {name=lXQ1_13_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 300 0 0 {name=Q1_14 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 270 0 1 {name=lXQ1_14_0 lab=C1}
C {lab_pin.sym} 400 300 0 0 {name=lXQ1_14_1 lab=VB}
C {lab_pin.sym} 440 330 0 1 {name=lXQ1_14_2 lab=E1}
C {lab_pin.sym} 440 300 0 1 {name=lXQ1_14_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 420 0 0 {name=Q1_15 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 390 0 1 {name=lXQ1_15_0 lab=C1}
C {lab_pin.sym} 400 420 0 0 {name=lXQ1_15_1 lab=VB}
C {lab_pin.sym} 440 450 0 1 {name=lXQ1_15_2 lab=E1}
C {lab_pin.sym} 440 420 0 1 {name=lXQ1_15_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 540 0 0 {name=Q1_16 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 510 0 1 {name=lXQ1_16_0 lab=C1}
C {lab_pin.sym} 400 540 0 0 {name=lXQ1_16_1 lab=VB}
C {lab_pin.sym} 440 570 0 1 {name=lXQ1_16_2 lab=E1}
C {lab_pin.sym} 440 540 0 1 {name=lXQ1_16_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 660 0 0 {name=Q1_17 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 630 0 1 {name=lXQ1_17_0 lab=C1}
C {lab_pin.sym} 400 660 0 0 {name=lXQ1_17_1 lab=VB}
C {lab_pin.sym} 440 690 0 1 {name=lXQ1_17_2 lab=E1}
C {lab_pin.sym} 440 660 0 1 {name=lXQ1_17_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 780 0 0 {name=Q1_18 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 750 0 1 {name=lXQ1_18_0 lab=C1}
C {lab_pin.sym} 400 780 0 0 {name=lXQ1_18_1 lab=VB}
C {lab_pin.sym} 440 810 0 1 {name=lXQ1_18_2 lab=E1}
C {lab_pin.sym} 440 780 0 1 {name=lXQ1_18_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 900 0 0 {name=Q1_19 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 870 0 1 {name=lXQ1_19_0 lab=C1}
C {lab_pin.sym} 400 900 0 0 {name=lXQ1_19_1 lab=VB}
C {lab_pin.sym} 440 930 0 1 {name=lXQ1_19_2 lab=E1}
C {lab_pin.sym} 440 900 0 1 {name=lXQ1_19_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 1020 0 0 {name=Q1_20 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 990 0 1 {name=lXQ1_20_0 lab=C1}
C {lab_pin.sym} 400 1020 0 0 {name=lXQ1_20_1 lab=VB}
C {lab_pin.sym} 440 1050 0 1 {name=lXQ1_20_2 lab=E1}
C {lab_pin.sym} 440 1020 0 1 {name=lXQ1_20_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 1140 0 0 {name=Q1_21 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 1110 0 1 {name=lXQ1_21_0 lab=C1}
C {lab_pin.sym} 400 1140 0 0 {name=lXQ1_21_1 lab=VB}
C {lab_pin.sym} 440 1170 0 1 {name=lXQ1_21_2 lab=E1}
C {lab_pin.sym} 440 1140 0 1 {name=lXQ1_21_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 1260 0 0 {name=Q1_22 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 1230 0 1 {name=lXQ1_22_0 lab=C1}
C {lab_pin.sym} 400 1260 0 0 {name=lXQ1_22_1 lab=VB}
C {lab_pin.sym} 440 1290 0 1 {name=lXQ1_22_2 lab=E1}
C {lab_pin.sym} 440 1260 0 1 {name=lXQ1_22_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 1380 0 0 {name=Q1_23 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 440 1350 0 1 {name=lXQ1_23_0 lab=C1}
C {lab_pin.sym} 400 1380 0 0 {name=lXQ1_23_1 lab=VB}
C {lab_pin.sym} 440 1410 0 1 {name=lXQ1_23_2 lab=E1}
C {lab_pin.sym} 440 1380 0 1 {name=lXQ1_23_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 60 0 0 {name=Q1_24 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 30 0 1 {name=lXQ1_24_0 lab=C1}
C {lab_pin.sym} 820 60 0 0 {name=lXQ1_24_1 lab=VB}
C {lab_pin.sym} 860 90 0 1 {name=lXQ1_24_2 lab=E1}
C {lab_pin.sym} 860 60 0 1 {name=lXQ1_24_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 180 0 0 {name=Q1_25 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 150 0 1 {name=lXQ1_25_0 lab=C1}
C {lab_pin.sym} 820 180 0 0 {name=lXQ1_25_1 lab=VB}
C {lab_pin.sym} 860 210 0 1 {name=lXQ1_25_2 lab=E1}
C {lab_pin.sym} 860 180 0 1 {name=lXQ1_25_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 300 0 0 {name=Q1_26 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 270 0 1 {name=lXQ1_26_0 lab=C1}
C {lab_pin.sym} 820 300 0 0 {name=lXQ1_26_1 lab=VB}
C {lab_pin.sym} 860 330 0 1 {name=lXQ1_26_2 lab=E1}
C {lab_pin.sym} 860 300 0 1 {name=lXQ1_26_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 420 0 0 {name=Q1_27 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 390 0 1 {name=lXQ1_27_0 lab=C1}
C {lab_pin.sym} 820 420 0 0 {name=lXQ1_27_1 lab=VB}
C {lab_pin.sym} 860 450 0 1 {name=lXQ1_27_2 lab=E1}
C {lab_pin.sym} 860 420 0 1 {name=lXQ1_27_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 540 0 0 {name=Q1_28 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 510 0 1 {name=lXQ1_28_0 lab=C1}
C {lab_pin.sym} 820 540 0 0 {name=lXQ1_28_1 lab=VB}
C {lab_pin.sym} 860 570 0 1 {name=lXQ1_28_2 lab=E1}
C {lab_pin.sym} 860 540 0 1 {name=lXQ1_28_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 660 0 0 {name=Q1_29 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 630 0 1 {name=lXQ1_29_0 lab=C1}
C {lab_pin.sym} 820 660 0 0 {name=lXQ1_29_1 lab=VB}
C {lab_pin.sym} 860 690 0 1 {name=lXQ1_29_2 lab=E1}
C {lab_pin.sym} 860 660 0 1 {name=lXQ1_29_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 780 0 0 {name=Q1_30 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 750 0 1 {name=lXQ1_30_0 lab=C1}
C {lab_pin.sym} 820 780 0 0 {name=lXQ1_30_1 lab=VB}
C {lab_pin.sym} 860 810 0 1 {name=lXQ1_30_2 lab=E1}
C {lab_pin.sym} 860 780 0 1 {name=lXQ1_30_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 900 0 0 {name=Q1_31 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 870 0 1 {name=lXQ1_31_0 lab=C1}
C {lab_pin.sym} 820 900 0 0 {name=lXQ1_31_1 lab=VB}
C {lab_pin.sym} 860 930 0 1 {name=lXQ1_31_2 lab=E1}
C {lab_pin.sym} 860 900 0 1 {name=lXQ1_31_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 1020 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 990 0 1 {name=lXQ2_0_0 lab=C2}
C {lab_pin.sym} 820 1020 0 0 {name=lXQ2_0_1 lab=VB}
C {lab_pin.sym} 860 1050 0 1 {name=lXQ2_0_2 lab=X}
C {lab_pin.sym} 860 1020 0 1 {name=lXQ2_0_3 lab=VSS}
T {4 units} 900 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 1140 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 1110 0 1 {name=lXQ2_1_0 lab=C2}
C {lab_pin.sym} 820 1140 0 0 {name=lXQ2_1_1 lab=VB}
C {lab_pin.sym} 860 1170 0 1 {name=lXQ2_1_2 lab=X}
C {lab_pin.sym} 860 1140 0 1 {name=lXQ2_1_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 1260 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 1230 0 1 {name=lXQ2_2_0 lab=C2}
C {lab_pin.sym} 820 1260 0 0 {name=lXQ2_2_1 lab=VB}
C {lab_pin.sym} 860 1290 0 1 {name=lXQ2_2_2 lab=X}
C {lab_pin.sym} 860 1260 0 1 {name=lXQ2_2_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 1380 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 860 1350 0 1 {name=lXQ2_3_0 lab=C2}
C {lab_pin.sym} 820 1380 0 0 {name=lXQ2_3_1 lab=VB}
C {lab_pin.sym} 860 1410 0 1 {name=lXQ2_3_2 lab=X}
C {lab_pin.sym} 860 1380 0 1 {name=lXQ2_3_3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1260 60 0 0 {name=Q3_0 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1280 30 0 1 {name=lXQ3_0_0 lab=C3}
C {lab_pin.sym} 1240 60 0 0 {name=lXQ3_0_1 lab=VB}
C {lab_pin.sym} 1280 90 0 1 {name=lXQ3_0_2 lab=X}
C {lab_pin.sym} 1280 60 0 1 {name=lXQ3_0_3 lab=VSS}
T {half of Q2, 4.7 uA for the bias} 1320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 180 0 0 {name=Q3_1 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1280 150 0 1 {name=lXQ3_1_0 lab=C3}
C {lab_pin.sym} 1240 180 0 0 {name=lXQ3_1_1 lab=VB}
C {lab_pin.sym} 1280 210 0 1 {name=lXQ3_1_2 lab=X}
C {lab_pin.sym} 1280 180 0 1 {name=lXQ3_1_3 lab=VSS}
T {R} 1680 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1680 60 0 0 {name=RR0 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 30 0 1 {name=lXRR0_0 lab=E1}
C {lab_pin.sym} 1680 90 0 1 {name=lXRR0_1 lab=R_1}
T {6 units, 5.8 kOhm} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 180 0 0 {name=RR1 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 150 0 1 {name=lXRR1_0 lab=R_1}
C {lab_pin.sym} 1680 210 0 1 {name=lXRR1_1 lab=R_2}
C {sg13g2_pr/rppd.sym} 1680 300 0 0 {name=RR2 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 270 0 1 {name=lXRR2_0 lab=R_2}
C {lab_pin.sym} 1680 330 0 1 {name=lXRR2_1 lab=R_3}
C {sg13g2_pr/rppd.sym} 1680 420 0 0 {name=RR3 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 390 0 1 {name=lXRR3_0 lab=R_3}
C {lab_pin.sym} 1680 450 0 1 {name=lXRR3_1 lab=R_4}
C {sg13g2_pr/rppd.sym} 1680 540 0 0 {name=RR4 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 510 0 1 {name=lXRR4_0 lab=R_4}
C {lab_pin.sym} 1680 570 0 1 {name=lXRR4_1 lab=R_5}
C {sg13g2_pr/rppd.sym} 1680 660 0 0 {name=RR5 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 630 0 1 {name=lXRR5_0 lab=R_5}
C {lab_pin.sym} 1680 690 0 1 {name=lXRR5_1 lab=X}
T {R_PTAT fixed part} 2100 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2100 60 0 0 {name=RP0 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 30 0 1 {name=lXRP0_0 lab=X}
C {lab_pin.sym} 2100 90 0 1 {name=lXRP0_1 lab=P_1}
T {13.25 units, with the ladder 14.8 kOhm at code 64} 2160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 180 0 0 {name=RP1 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 150 0 1 {name=lXRP1_0 lab=P_1}
C {lab_pin.sym} 2100 210 0 1 {name=lXRP1_1 lab=P_2}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=RP2 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 1 {name=lXRP2_0 lab=P_2}
C {lab_pin.sym} 2100 330 0 1 {name=lXRP2_1 lab=P_3}
C {sg13g2_pr/rppd.sym} 2100 420 0 0 {name=RP3 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 390 0 1 {name=lXRP3_0 lab=P_3}
C {lab_pin.sym} 2100 450 0 1 {name=lXRP3_1 lab=P_4}
C {sg13g2_pr/rppd.sym} 2100 540 0 0 {name=RP4 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 510 0 1 {name=lXRP4_0 lab=P_4}
C {lab_pin.sym} 2100 570 0 1 {name=lXRP4_1 lab=P_5}
C {sg13g2_pr/rppd.sym} 2100 660 0 0 {name=RP5 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 630 0 1 {name=lXRP5_0 lab=P_5}
C {lab_pin.sym} 2100 690 0 1 {name=lXRP5_1 lab=P_6}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=RP6 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 750 0 1 {name=lXRP6_0 lab=P_6}
C {lab_pin.sym} 2100 810 0 1 {name=lXRP6_1 lab=P_7}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=RP7 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 1 {name=lXRP7_0 lab=P_7}
C {lab_pin.sym} 2100 930 0 1 {name=lXRP7_1 lab=P_8}
C {sg13g2_pr/rppd.sym} 2100 1020 0 0 {name=RP8 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 990 0 1 {name=lXRP8_0 lab=P_8}
C {lab_pin.sym} 2100 1050 0 1 {name=lXRP8_1 lab=P_9}
C {sg13g2_pr/rppd.sym} 2100 1140 0 0 {name=RP9 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1110 0 1 {name=lXRP9_0 lab=P_9}
C {lab_pin.sym} 2100 1170 0 1 {name=lXRP9_1 lab=P_10}
C {sg13g2_pr/rppd.sym} 2100 1260 0 0 {name=RP10 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1230 0 1 {name=lXRP10_0 lab=P_10}
C {lab_pin.sym} 2100 1290 0 1 {name=lXRP10_1 lab=P_11}
C {sg13g2_pr/rppd.sym} 2100 1380 0 0 {name=RP11 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1350 0 1 {name=lXRP11_0 lab=P_11}
C {lab_pin.sym} 2100 1410 0 1 {name=lXRP11_1 lab=P_12}
C {sg13g2_pr/rppd.sym} 2520 60 0 0 {name=RP12 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 30 0 1 {name=lXRP12_0 lab=P_12}
C {lab_pin.sym} 2520 90 0 1 {name=lXRP12_1 lab=PQ}
C {sg13g2_pr/rppd.sym} 2520 180 0 0 {name=RPQ0 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 150 0 1 {name=lXRPQ0_0 lab=PQ}
C {lab_pin.sym} 2520 210 0 1 {name=lXRPQ0_1 lab=L0}
C {sg13g2_pr/rppd.sym} 2520 300 0 0 {name=RPQ1 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 270 0 1 {name=lXRPQ1_0 lab=PQ}
C {lab_pin.sym} 2520 330 0 1 {name=lXRPQ1_1 lab=L0}
C {sg13g2_pr/rppd.sym} 2520 420 0 0 {name=RPQ2 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 390 0 1 {name=lXRPQ2_0 lab=PQ}
C {lab_pin.sym} 2520 450 0 1 {name=lXRPQ2_1 lab=L0}
C {sg13g2_pr/rppd.sym} 2520 540 0 0 {name=RPQ3 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 510 0 1 {name=lXRPQ3_0 lab=PQ}
C {lab_pin.sym} 2520 570 0 1 {name=lXRPQ3_1 lab=L0}
T {trim ladder} 2940 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2940 60 0 0 {name=RMSB00 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 30 0 1 {name=lXRMSB00_0 lab=L0}
C {lab_pin.sym} 2940 90 0 1 {name=lXRMSB00_1 lab=L1}
T {16 LSB} 3000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 180 0 0 {name=RMSB01 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 150 0 1 {name=lXRMSB01_0 lab=L0}
C {lab_pin.sym} 2940 210 0 1 {name=lXRMSB01_1 lab=L1}
C {sg13g2_pr/rppd.sym} 2940 300 0 0 {name=RMSB10 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 270 0 1 {name=lXRMSB10_0 lab=L1}
C {lab_pin.sym} 2940 330 0 1 {name=lXRMSB10_1 lab=L2}
T {16 LSB} 3000 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 420 0 0 {name=RMSB11 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 390 0 1 {name=lXRMSB11_0 lab=L1}
C {lab_pin.sym} 2940 450 0 1 {name=lXRMSB11_1 lab=L2}
C {sg13g2_pr/rppd.sym} 2940 540 0 0 {name=RMSB20 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 510 0 1 {name=lXRMSB20_0 lab=L2}
C {lab_pin.sym} 2940 570 0 1 {name=lXRMSB20_1 lab=L3}
T {16 LSB} 3000 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 660 0 0 {name=RMSB21 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 630 0 1 {name=lXRMSB21_0 lab=L2}
C {lab_pin.sym} 2940 690 0 1 {name=lXRMSB21_1 lab=L3}
C {sg13g2_pr/rppd.sym} 2940 780 0 0 {name=RMSB30 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 750 0 1 {name=lXRMSB30_0 lab=L3}
C {lab_pin.sym} 2940 810 0 1 {name=lXRMSB30_1 lab=L4}
T {16 LSB} 3000 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 900 0 0 {name=RMSB31 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 870 0 1 {name=lXRMSB31_0 lab=L3}
C {lab_pin.sym} 2940 930 0 1 {name=lXRMSB31_1 lab=L4}
C {sg13g2_pr/rppd.sym} 2940 1020 0 0 {name=RMSB40 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 990 0 1 {name=lXRMSB40_0 lab=L4}
C {lab_pin.sym} 2940 1050 0 1 {name=lXRMSB40_1 lab=L5}
T {16 LSB} 3000 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 1140 0 0 {name=RMSB41 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1110 0 1 {name=lXRMSB41_0 lab=L4}
C {lab_pin.sym} 2940 1170 0 1 {name=lXRMSB41_1 lab=L5}
C {sg13g2_pr/rppd.sym} 2940 1260 0 0 {name=RMSB50 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1230 0 1 {name=lXRMSB50_0 lab=L5}
C {lab_pin.sym} 2940 1290 0 1 {name=lXRMSB50_1 lab=L6}
T {16 LSB} 3000 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 1380 0 0 {name=RMSB51 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1350 0 1 {name=lXRMSB51_0 lab=L5}
C {lab_pin.sym} 2940 1410 0 1 {name=lXRMSB51_1 lab=L6}
C {sg13g2_pr/rppd.sym} 3360 60 0 0 {name=RMSB60 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 30 0 1 {name=lXRMSB60_0 lab=L6}
C {lab_pin.sym} 3360 90 0 1 {name=lXRMSB60_1 lab=L7}
T {16 LSB} 3420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 180 0 0 {name=RMSB61 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 150 0 1 {name=lXRMSB61_0 lab=L6}
C {lab_pin.sym} 3360 210 0 1 {name=lXRMSB61_1 lab=L7}
C {sg13g2_pr/rppd.sym} 3360 300 0 0 {name=RBIT30 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 270 0 1 {name=lXRBIT30_0 lab=L7}
C {lab_pin.sym} 3360 330 0 1 {name=lXRBIT30_1 lab=L8}
T {8 LSB} 3420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 420 0 0 {name=RBIT31 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 390 0 1 {name=lXRBIT31_0 lab=L7}
C {lab_pin.sym} 3360 450 0 1 {name=lXRBIT31_1 lab=L8}
C {sg13g2_pr/rppd.sym} 3360 540 0 0 {name=RBIT32 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 510 0 1 {name=lXRBIT32_0 lab=L7}
C {lab_pin.sym} 3360 570 0 1 {name=lXRBIT32_1 lab=L8}
C {sg13g2_pr/rppd.sym} 3360 660 0 0 {name=RBIT33 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 630 0 1 {name=lXRBIT33_0 lab=L7}
C {lab_pin.sym} 3360 690 0 1 {name=lXRBIT33_1 lab=L8}
C {sg13g2_pr/rppd.sym} 3360 780 0 0 {name=RBIT20 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 750 0 1 {name=lXRBIT20_0 lab=L8}
C {lab_pin.sym} 3360 810 0 1 {name=lXRBIT20_1 lab=L9}
T {4 LSB} 3420 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 900 0 0 {name=RBIT21 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 870 0 1 {name=lXRBIT21_0 lab=L8}
C {lab_pin.sym} 3360 930 0 1 {name=lXRBIT21_1 lab=L9}
C {sg13g2_pr/rppd.sym} 3360 1020 0 0 {name=RBIT22 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 990 0 1 {name=lXRBIT22_0 lab=L8}
C {lab_pin.sym} 3360 1050 0 1 {name=lXRBIT22_1 lab=L9}
C {sg13g2_pr/rppd.sym} 3360 1140 0 0 {name=RBIT23 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 1110 0 1 {name=lXRBIT23_0 lab=L8}
C {lab_pin.sym} 3360 1170 0 1 {name=lXRBIT23_1 lab=L9}
C {sg13g2_pr/rppd.sym} 3360 1260 0 0 {name=RBIT24 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 1230 0 1 {name=lXRBIT24_0 lab=L8}
C {lab_pin.sym} 3360 1290 0 1 {name=lXRBIT24_1 lab=L9}
C {sg13g2_pr/rppd.sym} 3360 1380 0 0 {name=RBIT25 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 1350 0 1 {name=lXRBIT25_0 lab=L8}
C {lab_pin.sym} 3360 1410 0 1 {name=lXRBIT25_1 lab=L9}
C {sg13g2_pr/rppd.sym} 3780 60 0 0 {name=RBIT26 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 30 0 1 {name=lXRBIT26_0 lab=L8}
C {lab_pin.sym} 3780 90 0 1 {name=lXRBIT26_1 lab=L9}
C {sg13g2_pr/rppd.sym} 3780 180 0 0 {name=RBIT27 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 150 0 1 {name=lXRBIT27_0 lab=L8}
C {lab_pin.sym} 3780 210 0 1 {name=lXRBIT27_1 lab=L9}
C {sg13g2_pr/rppd.sym} 3780 300 0 0 {name=RBIT10 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 270 0 1 {name=lXRBIT10_0 lab=L9}
C {lab_pin.sym} 3780 330 0 1 {name=lXRBIT10_1 lab=L10}
T {2 LSB} 3840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 420 0 0 {name=RBIT11 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 390 0 1 {name=lXRBIT11_0 lab=L9}
C {lab_pin.sym} 3780 450 0 1 {name=lXRBIT11_1 lab=L10}
C {sg13g2_pr/rppd.sym} 3780 540 0 0 {name=RBIT12 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 510 0 1 {name=lXRBIT12_0 lab=L9}
C {lab_pin.sym} 3780 570 0 1 {name=lXRBIT12_1 lab=L10}
C {sg13g2_pr/rppd.sym} 3780 660 0 0 {name=RBIT13 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 630 0 1 {name=lXRBIT13_0 lab=L9}
C {lab_pin.sym} 3780 690 0 1 {name=lXRBIT13_1 lab=L10}
C {sg13g2_pr/rppd.sym} 3780 780 0 0 {name=RBIT14 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 750 0 1 {name=lXRBIT14_0 lab=L9}
C {lab_pin.sym} 3780 810 0 1 {name=lXRBIT14_1 lab=L10}
C {sg13g2_pr/rppd.sym} 3780 900 0 0 {name=RBIT15 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 870 0 1 {name=lXRBIT15_0 lab=L9}
C {lab_pin.sym} 3780 930 0 1 {name=lXRBIT15_1 lab=L10}
C {sg13g2_pr/rppd.sym} 3780 1020 0 0 {name=RBIT16 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 990 0 1 {name=lXRBIT16_0 lab=L9}
C {lab_pin.sym} 3780 1050 0 1 {name=lXRBIT16_1 lab=L10}
C {sg13g2_pr/rppd.sym} 3780 1140 0 0 {name=RBIT17 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 1110 0 1 {name=lXRBIT17_0 lab=L9}
C {lab_pin.sym} 3780 1170 0 1 {name=lXRBIT17_1 lab=L10}
C {sg13g2_pr/rppd.sym} 3780 1260 0 0 {name=RBIT18 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 1230 0 1 {name=lXRBIT18_0 lab=L9}
C {lab_pin.sym} 3780 1290 0 1 {name=lXRBIT18_1 lab=L10}
C {sg13g2_pr/rppd.sym} 3780 1380 0 0 {name=RBIT19 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 1350 0 1 {name=lXRBIT19_0 lab=L9}
C {lab_pin.sym} 3780 1410 0 1 {name=lXRBIT19_1 lab=L10}
C {sg13g2_pr/rppd.sym} 4200 60 0 0 {name=RBIT110 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 30 0 1 {name=lXRBIT110_0 lab=L9}
C {lab_pin.sym} 4200 90 0 1 {name=lXRBIT110_1 lab=L10}
C {sg13g2_pr/rppd.sym} 4200 180 0 0 {name=RBIT111 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 150 0 1 {name=lXRBIT111_0 lab=L9}
C {lab_pin.sym} 4200 210 0 1 {name=lXRBIT111_1 lab=L10}
C {sg13g2_pr/rppd.sym} 4200 300 0 0 {name=RBIT112 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 270 0 1 {name=lXRBIT112_0 lab=L9}
C {lab_pin.sym} 4200 330 0 1 {name=lXRBIT112_1 lab=L10}
C {sg13g2_pr/rppd.sym} 4200 420 0 0 {name=RBIT113 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 390 0 1 {name=lXRBIT113_0 lab=L9}
C {lab_pin.sym} 4200 450 0 1 {name=lXRBIT113_1 lab=L10}
C {sg13g2_pr/rppd.sym} 4200 540 0 0 {name=RBIT114 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 510 0 1 {name=lXRBIT114_0 lab=L9}
C {lab_pin.sym} 4200 570 0 1 {name=lXRBIT114_1 lab=L10}
C {sg13g2_pr/rppd.sym} 4200 660 0 0 {name=RBIT115 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 630 0 1 {name=lXRBIT115_0 lab=L9}
C {lab_pin.sym} 4200 690 0 1 {name=lXRBIT115_1 lab=L10}
C {sg13g2_pr/rppd.sym} 4200 780 0 0 {name=RBIT00 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 750 0 1 {name=lXRBIT00_0 lab=L10}
C {lab_pin.sym} 4200 810 0 1 {name=lXRBIT00_1 lab=VSS}
T {1 LSB} 4260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 900 0 0 {name=RBIT01 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 870 0 1 {name=lXRBIT01_0 lab=L10}
C {lab_pin.sym} 4200 930 0 1 {name=lXRBIT01_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4200 1020 0 0 {name=RBIT02 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 990 0 1 {name=lXRBIT02_0 lab=L10}
C {lab_pin.sym} 4200 1050 0 1 {name=lXRBIT02_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4200 1140 0 0 {name=RBIT03 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 1110 0 1 {name=lXRBIT03_0 lab=L10}
C {lab_pin.sym} 4200 1170 0 1 {name=lXRBIT03_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4200 1260 0 0 {name=RBIT04 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 1230 0 1 {name=lXRBIT04_0 lab=L10}
C {lab_pin.sym} 4200 1290 0 1 {name=lXRBIT04_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4200 1380 0 0 {name=RBIT05 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 1350 0 1 {name=lXRBIT05_0 lab=L10}
C {lab_pin.sym} 4200 1410 0 1 {name=lXRBIT05_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 60 0 0 {name=RBIT06 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 30 0 1 {name=lXRBIT06_0 lab=L10}
C {lab_pin.sym} 4620 90 0 1 {name=lXRBIT06_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 180 0 0 {name=RBIT07 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 150 0 1 {name=lXRBIT07_0 lab=L10}
C {lab_pin.sym} 4620 210 0 1 {name=lXRBIT07_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 300 0 0 {name=RBIT08 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 270 0 1 {name=lXRBIT08_0 lab=L10}
C {lab_pin.sym} 4620 330 0 1 {name=lXRBIT08_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 420 0 0 {name=RBIT09 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 390 0 1 {name=lXRBIT09_0 lab=L10}
C {lab_pin.sym} 4620 450 0 1 {name=lXRBIT09_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 540 0 0 {name=RBIT010 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 510 0 1 {name=lXRBIT010_0 lab=L10}
C {lab_pin.sym} 4620 570 0 1 {name=lXRBIT010_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 660 0 0 {name=RBIT011 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 630 0 1 {name=lXRBIT011_0 lab=L10}
C {lab_pin.sym} 4620 690 0 1 {name=lXRBIT011_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 780 0 0 {name=RBIT012 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 750 0 1 {name=lXRBIT012_0 lab=L10}
C {lab_pin.sym} 4620 810 0 1 {name=lXRBIT012_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 900 0 0 {name=RBIT013 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 870 0 1 {name=lXRBIT013_0 lab=L10}
C {lab_pin.sym} 4620 930 0 1 {name=lXRBIT013_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 1020 0 0 {name=RBIT014 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 990 0 1 {name=lXRBIT014_0 lab=L10}
C {lab_pin.sym} 4620 1050 0 1 {name=lXRBIT014_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 1140 0 0 {name=RBIT015 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 1110 0 1 {name=lXRBIT015_0 lab=L10}
C {lab_pin.sym} 4620 1170 0 1 {name=lXRBIT015_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 1260 0 0 {name=RBIT016 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 1230 0 1 {name=lXRBIT016_0 lab=L10}
C {lab_pin.sym} 4620 1290 0 1 {name=lXRBIT016_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 4620 1380 0 0 {name=RBIT017 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 1350 0 1 {name=lXRBIT017_0 lab=L10}
C {lab_pin.sym} 4620 1410 0 1 {name=lXRBIT017_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 60 0 0 {name=RBIT018 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 30 0 1 {name=lXRBIT018_0 lab=L10}
C {lab_pin.sym} 5040 90 0 1 {name=lXRBIT018_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 180 0 0 {name=RBIT019 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 150 0 1 {name=lXRBIT019_0 lab=L10}
C {lab_pin.sym} 5040 210 0 1 {name=lXRBIT019_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 300 0 0 {name=RBIT020 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 270 0 1 {name=lXRBIT020_0 lab=L10}
C {lab_pin.sym} 5040 330 0 1 {name=lXRBIT020_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 420 0 0 {name=RBIT021 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 390 0 1 {name=lXRBIT021_0 lab=L10}
C {lab_pin.sym} 5040 450 0 1 {name=lXRBIT021_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 540 0 0 {name=RBIT022 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 510 0 1 {name=lXRBIT022_0 lab=L10}
C {lab_pin.sym} 5040 570 0 1 {name=lXRBIT022_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 660 0 0 {name=RBIT023 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 630 0 1 {name=lXRBIT023_0 lab=L10}
C {lab_pin.sym} 5040 690 0 1 {name=lXRBIT023_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 780 0 0 {name=RBIT024 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 750 0 1 {name=lXRBIT024_0 lab=L10}
C {lab_pin.sym} 5040 810 0 1 {name=lXRBIT024_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 900 0 0 {name=RBIT025 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 870 0 1 {name=lXRBIT025_0 lab=L10}
C {lab_pin.sym} 5040 930 0 1 {name=lXRBIT025_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 1020 0 0 {name=RBIT026 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 990 0 1 {name=lXRBIT026_0 lab=L10}
C {lab_pin.sym} 5040 1050 0 1 {name=lXRBIT026_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 1140 0 0 {name=RBIT027 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 1110 0 1 {name=lXRBIT027_0 lab=L10}
C {lab_pin.sym} 5040 1170 0 1 {name=lXRBIT027_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 1260 0 0 {name=RBIT028 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 1230 0 1 {name=lXRBIT028_0 lab=L10}
C {lab_pin.sym} 5040 1290 0 1 {name=lXRBIT028_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5040 1380 0 0 {name=RBIT029 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 1350 0 1 {name=lXRBIT029_0 lab=L10}
C {lab_pin.sym} 5040 1410 0 1 {name=lXRBIT029_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5460 60 0 0 {name=RBIT030 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 30 0 1 {name=lXRBIT030_0 lab=L10}
C {lab_pin.sym} 5460 90 0 1 {name=lXRBIT030_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 5460 180 0 0 {name=RBIT031 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 150 0 1 {name=lXRBIT031_0 lab=L10}
C {lab_pin.sym} 5460 210 0 1 {name=lXRBIT031_1 lab=VSS}
T {cascoded PMOS mirror} 5880 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 60 0 0 {name=MP1 w=90u l=6u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5900 90 0 1 {name=lXMP1_0 lab=M1}
C {lab_pin.sym} 5860 60 0 0 {name=lXMP1_1 lab=PG}
C {lab_pin.sym} 5900 30 0 1 {name=lXMP1_2 lab=VDDA}
C {lab_pin.sym} 5900 60 0 1 {name=lXMP1_3 lab=VDDA}
T {540 um2 for 0.2% match, 0.15 V overdrive at 9.5 uA} 5940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 180 0 0 {name=MP1C w=90u l=2u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5900 210 0 1 {name=lXMP1C_0 lab=PG}
C {lab_pin.sym} 5860 180 0 0 {name=lXMP1C_1 lab=PC}
C {lab_pin.sym} 5900 150 0 1 {name=lXMP1C_2 lab=M1}
C {lab_pin.sym} 5900 180 0 1 {name=lXMP1C_3 lab=VDDA}
T {low VSG keeps MP1 saturated} 5940 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 300 0 0 {name=MP2 w=90u l=6u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5900 330 0 1 {name=lXMP2_0 lab=M2}
C {lab_pin.sym} 5860 300 0 0 {name=lXMP2_1 lab=PG}
C {lab_pin.sym} 5900 270 0 1 {name=lXMP2_2 lab=VDDA}
C {lab_pin.sym} 5900 300 0 1 {name=lXMP2_3 lab=VDDA}
T {matches MP1} 5940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 420 0 0 {name=MP2C w=90u l=2u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X as=1.86e-11 ad=1.86e-11 ps=0.0001037 pd=0.0001037 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5900 450 0 1 {name=lXMP2C_0 lab=N2}
C {lab_pin.sym} 5860 420 0 0 {name=lXMP2C_1 lab=PC}
C {lab_pin.sym} 5900 390 0 1 {name=lXMP2C_2 lab=M2}
C {lab_pin.sym} 5900 420 0 1 {name=lXMP2C_3 lab=VDDA}
T {matches MP1C} 5940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 540 0 0 {name=MP4 w=30u l=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=7.2e-12 ad=7.2e-12 ps=4.144e-05 pd=4.144e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5900 570 0 1 {name=lXMP4_0 lab=M4}
C {lab_pin.sym} 5860 540 0 0 {name=lXMP4_1 lab=PG}
C {lab_pin.sym} 5900 510 0 1 {name=lXMP4_2 lab=VDDA}
C {lab_pin.sym} 5900 540 0 1 {name=lXMP4_3 lab=VDDA}
T {one third of the branch for the cascode bias} 5940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 660 0 0 {name=MP4C w=30u l=2u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X as=7.2e-12 ad=7.2e-12 ps=4.144e-05 pd=4.144e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5900 690 0 1 {name=lXMP4C_0 lab=VCASN}
C {lab_pin.sym} 5860 660 0 0 {name=lXMP4C_1 lab=PC}
C {lab_pin.sym} 5900 630 0 1 {name=lXMP4C_2 lab=M4}
C {lab_pin.sym} 5900 660 0 1 {name=lXMP4C_3 lab=VDDA}
T {matches MP4} 5940 650 0 0 0.2 0.2 {}
T {collector cascodes} 6300 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 60 0 0 {name=MNB w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6320 30 0 1 {name=lXMNB_0 lab=VCASN}
C {lab_pin.sym} 6280 60 0 0 {name=lXMNB_1 lab=VCASN}
C {lab_pin.sym} 6320 90 0 1 {name=lXMNB_2 lab=VBG}
C {lab_pin.sym} 6320 60 0 1 {name=lXMNB_3 lab=VSS}
T {same current density as MN1 to MN3, so collectors sit at VBG} 6360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 180 0 0 {name=MN1 w=12u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6320 150 0 1 {name=lXMN1_0 lab=PC}
C {lab_pin.sym} 6280 180 0 0 {name=lXMN1_1 lab=VCASN}
C {lab_pin.sym} 6320 210 0 1 {name=lXMN1_2 lab=C1}
C {lab_pin.sym} 6320 180 0 1 {name=lXMN1_3 lab=VSS}
T {holds VCE1 near 0.8 V at any VDDA} 6360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 300 0 0 {name=MN2 w=12u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6320 270 0 1 {name=lXMN2_0 lab=N2}
C {lab_pin.sym} 6280 300 0 0 {name=lXMN2_1 lab=VCASN}
C {lab_pin.sym} 6320 330 0 1 {name=lXMN2_2 lab=C2}
C {lab_pin.sym} 6320 300 0 1 {name=lXMN2_3 lab=VSS}
T {matches MN1, so VCE2 equals VCE1} 6360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 420 0 0 {name=MN3 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6320 390 0 1 {name=lXMN3_0 lab=IPTAT}
C {lab_pin.sym} 6280 420 0 0 {name=lXMN3_1 lab=VCASN}
C {lab_pin.sym} 6320 450 0 1 {name=lXMN3_2 lab=C3}
C {lab_pin.sym} 6320 420 0 1 {name=lXMN3_3 lab=VSS}
T {passes the Q3 current to the bias} 6360 410 0 0 0.2 0.2 {}
