v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brokaw loop output: follower, dominant pole, damping, cascode gate drop and base divider typed out by tools/gen_bgr_core.py, edit the script} 0 -140 0 0 0.4 0.4 {}
T {typed out by tools/spice2sch.py from xschem/src/bgr_follow.spice, edit the source} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=N2}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VBG}
C {iopin.sym} -300 80 0 0 {name=p4 lab=VBD}
C {iopin.sym} -300 100 0 0 {name=p5 lab=PG}
C {iopin.sym} -300 120 0 0 {name=p6 lab=PC}
T {follower and dominant pole} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MNO w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=lXMNO_0 lab=VDDA}
C {lab_pin.sym} -20 60 0 0 {name=lXMNO_1 lab=N2}
C {lab_pin.sym} 20 90 0 1 {name=lXMNO_2 lab=VBG}
C {lab_pin.sym} 20 60 0 1 {name=lXMNO_3 lab=VSS}
T {20 uA, VGS near 0.95 V leaves headroom for the mirror} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=CS1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 1 {name=lXCS1_0 lab=N2}
C {lab_pin.sym} 0 210 0 1 {name=lXCS1_1 lab=VSS}
T {5.4 pF dominant pole} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RD w=1u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=lXRD_0 lab=N2}
C {lab_pin.sym} 0 330 0 1 {name=lXRD_1 lab=ND}
T {16 kOhm zero} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=lXCD_0 lab=ND}
C {lab_pin.sym} 0 450 0 1 {name=lXCD_1 lab=VBG}
T {0.6 pF damping} 60 410 0 0 0.2 0.2 {}
T {mirror cascode gates} 420 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 420 60 0 0 {name=RB w=1u l=122u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 30 0 1 {name=lXRB_0 lab=PG}
C {lab_pin.sym} 420 90 0 1 {name=lXRB_1 lab=PC}
T {32 kOhm drops 0.3 V at 9.5 uA for the cascode gates} 480 50 0 0 0.2 0.2 {}
T {base divider} 840 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 840 60 0 0 {name=RDT0a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 30 0 1 {name=lXRDT0a_0 lab=VBG}
C {lab_pin.sym} 840 90 0 1 {name=lXRDT0a_1 lab=DT_1}
T {9.25 units as pairs and a quad, puts the drift peak mid-range after trim} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 180 0 0 {name=RDT0b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 150 0 1 {name=lXRDT0b_0 lab=VBG}
C {lab_pin.sym} 840 210 0 1 {name=lXRDT0b_1 lab=DT_1}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=RDT1a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 270 0 1 {name=lXRDT1a_0 lab=DT_1}
C {lab_pin.sym} 840 330 0 1 {name=lXRDT1a_1 lab=DT_2}
C {sg13g2_pr/rppd.sym} 840 420 0 0 {name=RDT1b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 390 0 1 {name=lXRDT1b_0 lab=DT_1}
C {lab_pin.sym} 840 450 0 1 {name=lXRDT1b_1 lab=DT_2}
C {sg13g2_pr/rppd.sym} 840 540 0 0 {name=RDT2a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 510 0 1 {name=lXRDT2a_0 lab=DT_2}
C {lab_pin.sym} 840 570 0 1 {name=lXRDT2a_1 lab=DT_3}
C {sg13g2_pr/rppd.sym} 840 660 0 0 {name=RDT2b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 630 0 1 {name=lXRDT2b_0 lab=DT_2}
C {lab_pin.sym} 840 690 0 1 {name=lXRDT2b_1 lab=DT_3}
C {sg13g2_pr/rppd.sym} 840 780 0 0 {name=RDT3a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 750 0 1 {name=lXRDT3a_0 lab=DT_3}
C {lab_pin.sym} 840 810 0 1 {name=lXRDT3a_1 lab=DT_4}
C {sg13g2_pr/rppd.sym} 840 900 0 0 {name=RDT3b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 870 0 1 {name=lXRDT3b_0 lab=DT_3}
C {lab_pin.sym} 840 930 0 1 {name=lXRDT3b_1 lab=DT_4}
C {sg13g2_pr/rppd.sym} 840 1020 0 0 {name=RDT4a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 990 0 1 {name=lXRDT4a_0 lab=DT_4}
C {lab_pin.sym} 840 1050 0 1 {name=lXRDT4a_1 lab=DT_5}
C {sg13g2_pr/rppd.sym} 840 1140 0 0 {name=RDT4b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1110 0 1 {name=lXRDT4b_0 lab=DT_4}
C {lab_pin.sym} 840 1170 0 1 {name=lXRDT4b_1 lab=DT_5}
C {sg13g2_pr/rppd.sym} 840 1260 0 0 {name=RDT5a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1230 0 1 {name=lXRDT5a_0 lab=DT_5}
C {lab_pin.sym} 840 1290 0 1 {name=lXRDT5a_1 lab=DT_6}
C {sg13g2_pr/rppd.sym} 840 1380 0 0 {name=RDT5b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1350 0 1 {name=lXRDT5b_0 lab=DT_5}
C {lab_pin.sym} 840 1410 0 1 {name=lXRDT5b_1 lab=DT_6}
C {sg13g2_pr/rppd.sym} 1260 60 0 0 {name=RDT6a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 30 0 1 {name=lXRDT6a_0 lab=DT_6}
C {lab_pin.sym} 1260 90 0 1 {name=lXRDT6a_1 lab=DT_7}
C {sg13g2_pr/rppd.sym} 1260 180 0 0 {name=RDT6b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 150 0 1 {name=lXRDT6b_0 lab=DT_6}
C {lab_pin.sym} 1260 210 0 1 {name=lXRDT6b_1 lab=DT_7}
C {sg13g2_pr/rppd.sym} 1260 300 0 0 {name=RDT7a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 270 0 1 {name=lXRDT7a_0 lab=DT_7}
C {lab_pin.sym} 1260 330 0 1 {name=lXRDT7a_1 lab=DT_8}
C {sg13g2_pr/rppd.sym} 1260 420 0 0 {name=RDT7b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 390 0 1 {name=lXRDT7b_0 lab=DT_7}
C {lab_pin.sym} 1260 450 0 1 {name=lXRDT7b_1 lab=DT_8}
C {sg13g2_pr/rppd.sym} 1260 540 0 0 {name=RDT8a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 510 0 1 {name=lXRDT8a_0 lab=DT_8}
C {lab_pin.sym} 1260 570 0 1 {name=lXRDT8a_1 lab=DT_9}
C {sg13g2_pr/rppd.sym} 1260 660 0 0 {name=RDT8b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 630 0 1 {name=lXRDT8b_0 lab=DT_8}
C {lab_pin.sym} 1260 690 0 1 {name=lXRDT8b_1 lab=DT_9}
C {sg13g2_pr/rppd.sym} 1260 780 0 0 {name=RDT9a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 750 0 1 {name=lXRDT9a_0 lab=DT_9}
C {lab_pin.sym} 1260 810 0 1 {name=lXRDT9a_1 lab=DT_10}
C {sg13g2_pr/rppd.sym} 1260 900 0 0 {name=RDT9b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 870 0 1 {name=lXRDT9b_0 lab=DT_9}
C {lab_pin.sym} 1260 930 0 1 {name=lXRDT9b_1 lab=DT_10}
C {sg13g2_pr/rppd.sym} 1260 1020 0 0 {name=RDT10a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 990 0 1 {name=lXRDT10a_0 lab=DT_10}
C {lab_pin.sym} 1260 1050 0 1 {name=lXRDT10a_1 lab=DT_11}
C {sg13g2_pr/rppd.sym} 1260 1140 0 0 {name=RDT10b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1110 0 1 {name=lXRDT10b_0 lab=DT_10}
C {lab_pin.sym} 1260 1170 0 1 {name=lXRDT10b_1 lab=DT_11}
C {sg13g2_pr/rppd.sym} 1260 1260 0 0 {name=RDT11a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1230 0 1 {name=lXRDT11a_0 lab=DT_11}
C {lab_pin.sym} 1260 1290 0 1 {name=lXRDT11a_1 lab=DT_12}
C {sg13g2_pr/rppd.sym} 1260 1380 0 0 {name=RDT11b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1350 0 1 {name=lXRDT11b_0 lab=DT_11}
C {lab_pin.sym} 1260 1410 0 1 {name=lXRDT11b_1 lab=DT_12}
C {sg13g2_pr/rppd.sym} 1680 60 0 0 {name=RDT12a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 30 0 1 {name=lXRDT12a_0 lab=DT_12}
C {lab_pin.sym} 1680 90 0 1 {name=lXRDT12a_1 lab=DT_13}
C {sg13g2_pr/rppd.sym} 1680 180 0 0 {name=RDT12b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 150 0 1 {name=lXRDT12b_0 lab=DT_12}
C {lab_pin.sym} 1680 210 0 1 {name=lXRDT12b_1 lab=DT_13}
C {sg13g2_pr/rppd.sym} 1680 300 0 0 {name=RDT13a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 270 0 1 {name=lXRDT13a_0 lab=DT_13}
C {lab_pin.sym} 1680 330 0 1 {name=lXRDT13a_1 lab=DT_14}
C {sg13g2_pr/rppd.sym} 1680 420 0 0 {name=RDT13b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 390 0 1 {name=lXRDT13b_0 lab=DT_13}
C {lab_pin.sym} 1680 450 0 1 {name=lXRDT13b_1 lab=DT_14}
C {sg13g2_pr/rppd.sym} 1680 540 0 0 {name=RDT14a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 510 0 1 {name=lXRDT14a_0 lab=DT_14}
C {lab_pin.sym} 1680 570 0 1 {name=lXRDT14a_1 lab=DT_15}
C {sg13g2_pr/rppd.sym} 1680 660 0 0 {name=RDT14b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 630 0 1 {name=lXRDT14b_0 lab=DT_14}
C {lab_pin.sym} 1680 690 0 1 {name=lXRDT14b_1 lab=DT_15}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=RDT15a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 750 0 1 {name=lXRDT15a_0 lab=DT_15}
C {lab_pin.sym} 1680 810 0 1 {name=lXRDT15a_1 lab=DT_16}
C {sg13g2_pr/rppd.sym} 1680 900 0 0 {name=RDT15b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 870 0 1 {name=lXRDT15b_0 lab=DT_15}
C {lab_pin.sym} 1680 930 0 1 {name=lXRDT15b_1 lab=DT_16}
C {sg13g2_pr/rppd.sym} 1680 1020 0 0 {name=RDT16a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 990 0 1 {name=lXRDT16a_0 lab=DT_16}
C {lab_pin.sym} 1680 1050 0 1 {name=lXRDT16a_1 lab=DT_17}
C {sg13g2_pr/rppd.sym} 1680 1140 0 0 {name=RDT16b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1110 0 1 {name=lXRDT16b_0 lab=DT_16}
C {lab_pin.sym} 1680 1170 0 1 {name=lXRDT16b_1 lab=DT_17}
C {sg13g2_pr/rppd.sym} 1680 1260 0 0 {name=RDT17a w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1230 0 1 {name=lXRDT17a_0 lab=DT_17}
C {lab_pin.sym} 1680 1290 0 1 {name=lXRDT17a_1 lab=DT_18}
C {sg13g2_pr/rppd.sym} 1680 1380 0 0 {name=RDT17b w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1350 0 1 {name=lXRDT17b_0 lab=DT_17}
C {lab_pin.sym} 1680 1410 0 1 {name=lXRDT17b_1 lab=DT_18}
C {sg13g2_pr/rppd.sym} 2100 60 0 0 {name=RDQ0 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 30 0 1 {name=lXRDQ0_0 lab=DT_18}
C {lab_pin.sym} 2100 90 0 1 {name=lXRDQ0_1 lab=VBD}
C {sg13g2_pr/rppd.sym} 2100 180 0 0 {name=RDQ1 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 150 0 1 {name=lXRDQ1_0 lab=DT_18}
C {lab_pin.sym} 2100 210 0 1 {name=lXRDQ1_1 lab=VBD}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=RDQ2 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 1 {name=lXRDQ2_0 lab=DT_18}
C {lab_pin.sym} 2100 330 0 1 {name=lXRDQ2_1 lab=VBD}
C {sg13g2_pr/rppd.sym} 2100 420 0 0 {name=RDQ3 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 390 0 1 {name=lXRDQ3_0 lab=DT_18}
C {lab_pin.sym} 2100 450 0 1 {name=lXRDQ3_1 lab=VBD}
C {sg13g2_pr/rppd.sym} 2100 540 0 0 {name=RDB0 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 510 0 1 {name=lXRDB0_0 lab=VBD}
C {lab_pin.sym} 2100 570 0 1 {name=lXRDB0_1 lab=DB_1}
T {60 units, 18 uA} 2160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 660 0 0 {name=RDB1 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 630 0 1 {name=lXRDB1_0 lab=DB_1}
C {lab_pin.sym} 2100 690 0 1 {name=lXRDB1_1 lab=DB_2}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=RDB2 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 750 0 1 {name=lXRDB2_0 lab=DB_2}
C {lab_pin.sym} 2100 810 0 1 {name=lXRDB2_1 lab=DB_3}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=RDB3 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 1 {name=lXRDB3_0 lab=DB_3}
C {lab_pin.sym} 2100 930 0 1 {name=lXRDB3_1 lab=DB_4}
C {sg13g2_pr/rppd.sym} 2100 1020 0 0 {name=RDB4 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 990 0 1 {name=lXRDB4_0 lab=DB_4}
C {lab_pin.sym} 2100 1050 0 1 {name=lXRDB4_1 lab=DB_5}
C {sg13g2_pr/rppd.sym} 2100 1140 0 0 {name=RDB5 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1110 0 1 {name=lXRDB5_0 lab=DB_5}
C {lab_pin.sym} 2100 1170 0 1 {name=lXRDB5_1 lab=DB_6}
C {sg13g2_pr/rppd.sym} 2100 1260 0 0 {name=RDB6 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1230 0 1 {name=lXRDB6_0 lab=DB_6}
C {lab_pin.sym} 2100 1290 0 1 {name=lXRDB6_1 lab=DB_7}
C {sg13g2_pr/rppd.sym} 2100 1380 0 0 {name=RDB7 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1350 0 1 {name=lXRDB7_0 lab=DB_7}
C {lab_pin.sym} 2100 1410 0 1 {name=lXRDB7_1 lab=DB_8}
C {sg13g2_pr/rppd.sym} 2520 60 0 0 {name=RDB8 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 30 0 1 {name=lXRDB8_0 lab=DB_8}
C {lab_pin.sym} 2520 90 0 1 {name=lXRDB8_1 lab=DB_9}
C {sg13g2_pr/rppd.sym} 2520 180 0 0 {name=RDB9 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 150 0 1 {name=lXRDB9_0 lab=DB_9}
C {lab_pin.sym} 2520 210 0 1 {name=lXRDB9_1 lab=DB_10}
C {sg13g2_pr/rppd.sym} 2520 300 0 0 {name=RDB10 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 270 0 1 {name=lXRDB10_0 lab=DB_10}
C {lab_pin.sym} 2520 330 0 1 {name=lXRDB10_1 lab=DB_11}
C {sg13g2_pr/rppd.sym} 2520 420 0 0 {name=RDB11 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 390 0 1 {name=lXRDB11_0 lab=DB_11}
C {lab_pin.sym} 2520 450 0 1 {name=lXRDB11_1 lab=DB_12}
C {sg13g2_pr/rppd.sym} 2520 540 0 0 {name=RDB12 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 510 0 1 {name=lXRDB12_0 lab=DB_12}
C {lab_pin.sym} 2520 570 0 1 {name=lXRDB12_1 lab=DB_13}
C {sg13g2_pr/rppd.sym} 2520 660 0 0 {name=RDB13 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 630 0 1 {name=lXRDB13_0 lab=DB_13}
C {lab_pin.sym} 2520 690 0 1 {name=lXRDB13_1 lab=DB_14}
C {sg13g2_pr/rppd.sym} 2520 780 0 0 {name=RDB14 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 750 0 1 {name=lXRDB14_0 lab=DB_14}
C {lab_pin.sym} 2520 810 0 1 {name=lXRDB14_1 lab=DB_15}
C {sg13g2_pr/rppd.sym} 2520 900 0 0 {name=RDB15 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 870 0 1 {name=lXRDB15_0 lab=DB_15}
C {lab_pin.sym} 2520 930 0 1 {name=lXRDB15_1 lab=DB_16}
C {sg13g2_pr/rppd.sym} 2520 1020 0 0 {name=RDB16 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 990 0 1 {name=lXRDB16_0 lab=DB_16}
C {lab_pin.sym} 2520 1050 0 1 {name=lXRDB16_1 lab=DB_17}
C {sg13g2_pr/rppd.sym} 2520 1140 0 0 {name=RDB17 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1110 0 1 {name=lXRDB17_0 lab=DB_17}
C {lab_pin.sym} 2520 1170 0 1 {name=lXRDB17_1 lab=DB_18}
C {sg13g2_pr/rppd.sym} 2520 1260 0 0 {name=RDB18 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1230 0 1 {name=lXRDB18_0 lab=DB_18}
C {lab_pin.sym} 2520 1290 0 1 {name=lXRDB18_1 lab=DB_19}
C {sg13g2_pr/rppd.sym} 2520 1380 0 0 {name=RDB19 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1350 0 1 {name=lXRDB19_0 lab=DB_19}
C {lab_pin.sym} 2520 1410 0 1 {name=lXRDB19_1 lab=DB_20}
C {sg13g2_pr/rppd.sym} 2940 60 0 0 {name=RDB20 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 30 0 1 {name=lXRDB20_0 lab=DB_20}
C {lab_pin.sym} 2940 90 0 1 {name=lXRDB20_1 lab=DB_21}
C {sg13g2_pr/rppd.sym} 2940 180 0 0 {name=RDB21 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 150 0 1 {name=lXRDB21_0 lab=DB_21}
C {lab_pin.sym} 2940 210 0 1 {name=lXRDB21_1 lab=DB_22}
C {sg13g2_pr/rppd.sym} 2940 300 0 0 {name=RDB22 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 270 0 1 {name=lXRDB22_0 lab=DB_22}
C {lab_pin.sym} 2940 330 0 1 {name=lXRDB22_1 lab=DB_23}
C {sg13g2_pr/rppd.sym} 2940 420 0 0 {name=RDB23 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 390 0 1 {name=lXRDB23_0 lab=DB_23}
C {lab_pin.sym} 2940 450 0 1 {name=lXRDB23_1 lab=DB_24}
C {sg13g2_pr/rppd.sym} 2940 540 0 0 {name=RDB24 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 510 0 1 {name=lXRDB24_0 lab=DB_24}
C {lab_pin.sym} 2940 570 0 1 {name=lXRDB24_1 lab=DB_25}
C {sg13g2_pr/rppd.sym} 2940 660 0 0 {name=RDB25 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 630 0 1 {name=lXRDB25_0 lab=DB_25}
C {lab_pin.sym} 2940 690 0 1 {name=lXRDB25_1 lab=DB_26}
C {sg13g2_pr/rppd.sym} 2940 780 0 0 {name=RDB26 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 750 0 1 {name=lXRDB26_0 lab=DB_26}
C {lab_pin.sym} 2940 810 0 1 {name=lXRDB26_1 lab=DB_27}
C {sg13g2_pr/rppd.sym} 2940 900 0 0 {name=RDB27 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 870 0 1 {name=lXRDB27_0 lab=DB_27}
C {lab_pin.sym} 2940 930 0 1 {name=lXRDB27_1 lab=DB_28}
C {sg13g2_pr/rppd.sym} 2940 1020 0 0 {name=RDB28 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 990 0 1 {name=lXRDB28_0 lab=DB_28}
C {lab_pin.sym} 2940 1050 0 1 {name=lXRDB28_1 lab=DB_29}
C {sg13g2_pr/rppd.sym} 2940 1140 0 0 {name=RDB29 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1110 0 1 {name=lXRDB29_0 lab=DB_29}
C {lab_pin.sym} 2940 1170 0 1 {name=lXRDB29_1 lab=DB_30}
C {sg13g2_pr/rppd.sym} 2940 1260 0 0 {name=RDB30 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1230 0 1 {name=lXRDB30_0 lab=DB_30}
C {lab_pin.sym} 2940 1290 0 1 {name=lXRDB30_1 lab=DB_31}
C {sg13g2_pr/rppd.sym} 2940 1380 0 0 {name=RDB31 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1350 0 1 {name=lXRDB31_0 lab=DB_31}
C {lab_pin.sym} 2940 1410 0 1 {name=lXRDB31_1 lab=DB_32}
C {sg13g2_pr/rppd.sym} 3360 60 0 0 {name=RDB32 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 30 0 1 {name=lXRDB32_0 lab=DB_32}
C {lab_pin.sym} 3360 90 0 1 {name=lXRDB32_1 lab=DB_33}
C {sg13g2_pr/rppd.sym} 3360 180 0 0 {name=RDB33 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 150 0 1 {name=lXRDB33_0 lab=DB_33}
C {lab_pin.sym} 3360 210 0 1 {name=lXRDB33_1 lab=DB_34}
C {sg13g2_pr/rppd.sym} 3360 300 0 0 {name=RDB34 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 270 0 1 {name=lXRDB34_0 lab=DB_34}
C {lab_pin.sym} 3360 330 0 1 {name=lXRDB34_1 lab=DB_35}
C {sg13g2_pr/rppd.sym} 3360 420 0 0 {name=RDB35 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 390 0 1 {name=lXRDB35_0 lab=DB_35}
C {lab_pin.sym} 3360 450 0 1 {name=lXRDB35_1 lab=DB_36}
C {sg13g2_pr/rppd.sym} 3360 540 0 0 {name=RDB36 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 510 0 1 {name=lXRDB36_0 lab=DB_36}
C {lab_pin.sym} 3360 570 0 1 {name=lXRDB36_1 lab=DB_37}
C {sg13g2_pr/rppd.sym} 3360 660 0 0 {name=RDB37 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 630 0 1 {name=lXRDB37_0 lab=DB_37}
C {lab_pin.sym} 3360 690 0 1 {name=lXRDB37_1 lab=DB_38}
C {sg13g2_pr/rppd.sym} 3360 780 0 0 {name=RDB38 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 750 0 1 {name=lXRDB38_0 lab=DB_38}
C {lab_pin.sym} 3360 810 0 1 {name=lXRDB38_1 lab=DB_39}
C {sg13g2_pr/rppd.sym} 3360 900 0 0 {name=RDB39 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 870 0 1 {name=lXRDB39_0 lab=DB_39}
C {lab_pin.sym} 3360 930 0 1 {name=lXRDB39_1 lab=DB_40}
C {sg13g2_pr/rppd.sym} 3360 1020 0 0 {name=RDB40 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 990 0 1 {name=lXRDB40_0 lab=DB_40}
C {lab_pin.sym} 3360 1050 0 1 {name=lXRDB40_1 lab=DB_41}
C {sg13g2_pr/rppd.sym} 3360 1140 0 0 {name=RDB41 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 1110 0 1 {name=lXRDB41_0 lab=DB_41}
C {lab_pin.sym} 3360 1170 0 1 {name=lXRDB41_1 lab=DB_42}
C {sg13g2_pr/rppd.sym} 3360 1260 0 0 {name=RDB42 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 1230 0 1 {name=lXRDB42_0 lab=DB_42}
C {lab_pin.sym} 3360 1290 0 1 {name=lXRDB42_1 lab=DB_43}
C {sg13g2_pr/rppd.sym} 3360 1380 0 0 {name=RDB43 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 1350 0 1 {name=lXRDB43_0 lab=DB_43}
C {lab_pin.sym} 3360 1410 0 1 {name=lXRDB43_1 lab=DB_44}
C {sg13g2_pr/rppd.sym} 3780 60 0 0 {name=RDB44 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 30 0 1 {name=lXRDB44_0 lab=DB_44}
C {lab_pin.sym} 3780 90 0 1 {name=lXRDB44_1 lab=DB_45}
C {sg13g2_pr/rppd.sym} 3780 180 0 0 {name=RDB45 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 150 0 1 {name=lXRDB45_0 lab=DB_45}
C {lab_pin.sym} 3780 210 0 1 {name=lXRDB45_1 lab=DB_46}
C {sg13g2_pr/rppd.sym} 3780 300 0 0 {name=RDB46 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 270 0 1 {name=lXRDB46_0 lab=DB_46}
C {lab_pin.sym} 3780 330 0 1 {name=lXRDB46_1 lab=DB_47}
C {sg13g2_pr/rppd.sym} 3780 420 0 0 {name=RDB47 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 390 0 1 {name=lXRDB47_0 lab=DB_47}
C {lab_pin.sym} 3780 450 0 1 {name=lXRDB47_1 lab=DB_48}
C {sg13g2_pr/rppd.sym} 3780 540 0 0 {name=RDB48 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 510 0 1 {name=lXRDB48_0 lab=DB_48}
C {lab_pin.sym} 3780 570 0 1 {name=lXRDB48_1 lab=DB_49}
C {sg13g2_pr/rppd.sym} 3780 660 0 0 {name=RDB49 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 630 0 1 {name=lXRDB49_0 lab=DB_49}
C {lab_pin.sym} 3780 690 0 1 {name=lXRDB49_1 lab=DB_50}
C {sg13g2_pr/rppd.sym} 3780 780 0 0 {name=RDB50 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 750 0 1 {name=lXRDB50_0 lab=DB_50}
C {lab_pin.sym} 3780 810 0 1 {name=lXRDB50_1 lab=DB_51}
C {sg13g2_pr/rppd.sym} 3780 900 0 0 {name=RDB51 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 870 0 1 {name=lXRDB51_0 lab=DB_51}
C {lab_pin.sym} 3780 930 0 1 {name=lXRDB51_1 lab=DB_52}
C {sg13g2_pr/rppd.sym} 3780 1020 0 0 {name=RDB52 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 990 0 1 {name=lXRDB52_0 lab=DB_52}
C {lab_pin.sym} 3780 1050 0 1 {name=lXRDB52_1 lab=DB_53}
C {sg13g2_pr/rppd.sym} 3780 1140 0 0 {name=RDB53 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 1110 0 1 {name=lXRDB53_0 lab=DB_53}
C {lab_pin.sym} 3780 1170 0 1 {name=lXRDB53_1 lab=DB_54}
C {sg13g2_pr/rppd.sym} 3780 1260 0 0 {name=RDB54 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 1230 0 1 {name=lXRDB54_0 lab=DB_54}
C {lab_pin.sym} 3780 1290 0 1 {name=lXRDB54_1 lab=DB_55}
C {sg13g2_pr/rppd.sym} 3780 1380 0 0 {name=RDB55 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 1350 0 1 {name=lXRDB55_0 lab=DB_55}
C {lab_pin.sym} 3780 1410 0 1 {name=lXRDB55_1 lab=DB_56}
C {sg13g2_pr/rppd.sym} 4200 60 0 0 {name=RDB56 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 30 0 1 {name=lXRDB56_0 lab=DB_56}
C {lab_pin.sym} 4200 90 0 1 {name=lXRDB56_1 lab=DB_57}
C {sg13g2_pr/rppd.sym} 4200 180 0 0 {name=RDB57 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 150 0 1 {name=lXRDB57_0 lab=DB_57}
C {lab_pin.sym} 4200 210 0 1 {name=lXRDB57_1 lab=DB_58}
C {sg13g2_pr/rppd.sym} 4200 300 0 0 {name=RDB58 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 270 0 1 {name=lXRDB58_0 lab=DB_58}
C {lab_pin.sym} 4200 330 0 1 {name=lXRDB58_1 lab=DB_59}
C {sg13g2_pr/rppd.sym} 4200 420 0 0 {name=RDB59 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 390 0 1 {name=lXRDB59_0 lab=DB_59}
C {lab_pin.sym} 4200 450 0 1 {name=lXRDB59_1 lab=VSS}
T {wire loads} 4620 -40 0 0 0.3 0.3 {}
C {capa.sym} 4620 60 0 0 {name=Cw_vbg value=40f m=1}
C {lab_pin.sym} 4620 30 0 1 {name=lCw_vbg_0 lab=VBG}
C {lab_pin.sym} 4620 90 0 1 {name=lCw_vbg_1 lab=VSS}
C {capa.sym} 4620 180 0 0 {name=Cw_vbd value=40f m=1}
C {lab_pin.sym} 4620 150 0 1 {name=lCw_vbd_0 lab=VBD}
C {lab_pin.sym} 4620 210 0 1 {name=lCw_vbd_1 lab=VSS}
C {capa.sym} 4620 300 0 0 {name=Cw_n2 value=30f m=1}
C {lab_pin.sym} 4620 270 0 1 {name=lCw_n2_0 lab=N2}
C {lab_pin.sym} 4620 330 0 1 {name=lCw_n2_1 lab=VSS}
