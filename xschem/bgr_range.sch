v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output range divider and break-before-make tap switch} 0 -140 0 0 0.4 0.4 {}
T {typed out by tools/spice2sch.py from xschem/src/bgr_range.spice, edit the source} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VBG}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VIN}
C {iopin.sym} -300 80 0 0 {name=p4 lab=SEL}
C {iopin.sym} -300 100 0 0 {name=p5 lab=SEL_B}
T {2:1 divider} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=RH0 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 1 {name=lXRH0_0 lab=VBG}
C {lab_pin.sym} 0 90 0 1 {name=lXRH0_1 lab=H1}
T {16 units a half, 1320 um2, 150 kOhm} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RH1 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 150 0 1 {name=lXRH1_0 lab=H1}
C {lab_pin.sym} 0 210 0 1 {name=lXRH1_1 lab=H2}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RH2 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=lXRH2_0 lab=H2}
C {lab_pin.sym} 0 330 0 1 {name=lXRH2_1 lab=H3}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RH3 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 1 {name=lXRH3_0 lab=H3}
C {lab_pin.sym} 0 450 0 1 {name=lXRH3_1 lab=H4}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=RH4 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 510 0 1 {name=lXRH4_0 lab=H4}
C {lab_pin.sym} 0 570 0 1 {name=lXRH4_1 lab=H5}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RH5 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 1 {name=lXRH5_0 lab=H5}
C {lab_pin.sym} 0 690 0 1 {name=lXRH5_1 lab=H6}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RH6 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=lXRH6_0 lab=H6}
C {lab_pin.sym} 0 810 0 1 {name=lXRH6_1 lab=H7}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RH7 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=lXRH7_0 lab=H7}
C {lab_pin.sym} 0 930 0 1 {name=lXRH7_1 lab=H8}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=RH8 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 990 0 1 {name=lXRH8_0 lab=H8}
C {lab_pin.sym} 0 1050 0 1 {name=lXRH8_1 lab=H9}
C {sg13g2_pr/rppd.sym} 0 1140 0 0 {name=RH9 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1110 0 1 {name=lXRH9_0 lab=H9}
C {lab_pin.sym} 0 1170 0 1 {name=lXRH9_1 lab=H10}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=RH10 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1230 0 1 {name=lXRH10_0 lab=H10}
C {lab_pin.sym} 0 1290 0 1 {name=lXRH10_1 lab=H11}
C {sg13g2_pr/rppd.sym} 0 1380 0 0 {name=RH11 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1350 0 1 {name=lXRH11_0 lab=H11}
C {lab_pin.sym} 0 1410 0 1 {name=lXRH11_1 lab=H12}
C {sg13g2_pr/rppd.sym} 420 60 0 0 {name=RH12 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 30 0 1 {name=lXRH12_0 lab=H12}
C {lab_pin.sym} 420 90 0 1 {name=lXRH12_1 lab=H13}
C {sg13g2_pr/rppd.sym} 420 180 0 0 {name=RH13 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 150 0 1 {name=lXRH13_0 lab=H13}
C {lab_pin.sym} 420 210 0 1 {name=lXRH13_1 lab=H14}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=RH14 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 0 1 {name=lXRH14_0 lab=H14}
C {lab_pin.sym} 420 330 0 1 {name=lXRH14_1 lab=H15}
C {sg13g2_pr/rppd.sym} 420 420 0 0 {name=RH15 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 390 0 1 {name=lXRH15_0 lab=H15}
C {lab_pin.sym} 420 450 0 1 {name=lXRH15_1 lab=TAP}
C {sg13g2_pr/rppd.sym} 420 540 0 0 {name=RL0 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 510 0 1 {name=lXRL0_0 lab=TAP}
C {lab_pin.sym} 420 570 0 1 {name=lXRL0_1 lab=T1}
T {matches the upper half} 480 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 660 0 0 {name=RL1 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 630 0 1 {name=lXRL1_0 lab=T1}
C {lab_pin.sym} 420 690 0 1 {name=lXRL1_1 lab=T2}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=RL2 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 750 0 1 {name=lXRL2_0 lab=T2}
C {lab_pin.sym} 420 810 0 1 {name=lXRL2_1 lab=T3}
C {sg13g2_pr/rppd.sym} 420 900 0 0 {name=RL3 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 870 0 1 {name=lXRL3_0 lab=T3}
C {lab_pin.sym} 420 930 0 1 {name=lXRL3_1 lab=T4}
C {sg13g2_pr/rppd.sym} 420 1020 0 0 {name=RL4 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 990 0 1 {name=lXRL4_0 lab=T4}
C {lab_pin.sym} 420 1050 0 1 {name=lXRL4_1 lab=T5}
C {sg13g2_pr/rppd.sym} 420 1140 0 0 {name=RL5 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1110 0 1 {name=lXRL5_0 lab=T5}
C {lab_pin.sym} 420 1170 0 1 {name=lXRL5_1 lab=T6}
C {sg13g2_pr/rppd.sym} 420 1260 0 0 {name=RL6 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1230 0 1 {name=lXRL6_0 lab=T6}
C {lab_pin.sym} 420 1290 0 1 {name=lXRL6_1 lab=T7}
C {sg13g2_pr/rppd.sym} 420 1380 0 0 {name=RL7 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1350 0 1 {name=lXRL7_0 lab=T7}
C {lab_pin.sym} 420 1410 0 1 {name=lXRL7_1 lab=T8}
C {sg13g2_pr/rppd.sym} 840 60 0 0 {name=RL8 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 30 0 1 {name=lXRL8_0 lab=T8}
C {lab_pin.sym} 840 90 0 1 {name=lXRL8_1 lab=T9}
C {sg13g2_pr/rppd.sym} 840 180 0 0 {name=RL9 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 150 0 1 {name=lXRL9_0 lab=T9}
C {lab_pin.sym} 840 210 0 1 {name=lXRL9_1 lab=T10}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=RL10 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 270 0 1 {name=lXRL10_0 lab=T10}
C {lab_pin.sym} 840 330 0 1 {name=lXRL10_1 lab=T11}
C {sg13g2_pr/rppd.sym} 840 420 0 0 {name=RL11 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 390 0 1 {name=lXRL11_0 lab=T11}
C {lab_pin.sym} 840 450 0 1 {name=lXRL11_1 lab=T12}
C {sg13g2_pr/rppd.sym} 840 540 0 0 {name=RL12 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 510 0 1 {name=lXRL12_0 lab=T12}
C {lab_pin.sym} 840 570 0 1 {name=lXRL12_1 lab=T13}
C {sg13g2_pr/rppd.sym} 840 660 0 0 {name=RL13 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 630 0 1 {name=lXRL13_0 lab=T13}
C {lab_pin.sym} 840 690 0 1 {name=lXRL13_1 lab=T14}
C {sg13g2_pr/rppd.sym} 840 780 0 0 {name=RL14 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 750 0 1 {name=lXRL14_0 lab=T14}
C {lab_pin.sym} 840 810 0 1 {name=lXRL14_1 lab=T15}
C {sg13g2_pr/rppd.sym} 840 900 0 0 {name=RL15 w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 870 0 1 {name=lXRL15_0 lab=T15}
C {lab_pin.sym} 840 930 0 1 {name=lXRL15_1 lab=VSS}
T {gate drivers, slow to turn on and fast to turn off} 1260 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 60 0 0 {name=MPH w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 90 0 1 {name=lXMPH_0 lab=GH}
C {lab_pin.sym} 1240 60 0 0 {name=lXMPH_1 lab=SEL}
C {lab_pin.sym} 1280 30 0 1 {name=lXMPH_2 lab=VDDA}
C {lab_pin.sym} 1280 60 0 1 {name=lXMPH_3 lab=VDDA}
T {weak, about 20 ns to turn the switch on} 1320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 180 0 0 {name=MNH w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 150 0 1 {name=lXMNH_0 lab=GH}
C {lab_pin.sym} 1240 180 0 0 {name=lXMNH_1 lab=SEL}
C {lab_pin.sym} 1280 210 0 1 {name=lXMNH_2 lab=VSS}
C {lab_pin.sym} 1280 180 0 1 {name=lXMNH_3 lab=VSS}
T {strong, about 1 ns to turn it off} 1320 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=MPL w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 330 0 1 {name=lXMPL_0 lab=GL}
C {lab_pin.sym} 1240 300 0 0 {name=lXMPL_1 lab=SEL_B}
C {lab_pin.sym} 1280 270 0 1 {name=lXMPL_2 lab=VDDA}
C {lab_pin.sym} 1280 300 0 1 {name=lXMPL_3 lab=VDDA}
T {as MPH} 1320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 420 0 0 {name=MNL w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 390 0 1 {name=lXMNL_0 lab=GL}
C {lab_pin.sym} 1240 420 0 0 {name=lXMNL_1 lab=SEL_B}
C {lab_pin.sym} 1280 450 0 1 {name=lXMNL_2 lab=VSS}
C {lab_pin.sym} 1280 420 0 1 {name=lXMNL_3 lab=VSS}
T {as MNH} 1320 410 0 0 0.2 0.2 {}
T {tap switches} 1680 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 60 0 0 {name=MSH w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 30 0 1 {name=lXMSH_0 lab=VBG}
C {lab_pin.sym} 1660 60 0 0 {name=lXMSH_1 lab=GH}
C {lab_pin.sym} 1700 90 0 1 {name=lXMSH_2 lab=VIN}
C {lab_pin.sym} 1700 60 0 1 {name=lXMSH_3 lab=VSS}
T {passes VBG, the follower input draws no current} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 180 0 0 {name=MSL w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 150 0 1 {name=lXMSL_0 lab=TAP}
C {lab_pin.sym} 1660 180 0 0 {name=lXMSL_1 lab=GL}
C {lab_pin.sym} 1700 210 0 1 {name=lXMSL_2 lab=VIN}
C {lab_pin.sym} 1700 180 0 1 {name=lXMSL_3 lab=VSS}
T {passes the 0.6 V tap} 1740 170 0 0 0.2 0.2 {}
T {wire loads} 2100 -40 0 0 0.3 0.3 {}
C {capa.sym} 2100 60 0 0 {name=Cw_gh value=20f m=1}
C {lab_pin.sym} 2100 30 0 1 {name=lCw_gh_0 lab=GH}
C {lab_pin.sym} 2100 90 0 1 {name=lCw_gh_1 lab=VSS}
C {capa.sym} 2100 180 0 0 {name=Cw_gl value=20f m=1}
C {lab_pin.sym} 2100 150 0 1 {name=lCw_gl_0 lab=GL}
C {lab_pin.sym} 2100 210 0 1 {name=lCw_gl_1 lab=VSS}
C {capa.sym} 2100 300 0 0 {name=Cw_vin value=30f m=1}
C {lab_pin.sym} 2100 270 0 1 {name=lCw_vin_0 lab=VIN}
C {lab_pin.sym} 2100 330 0 1 {name=lCw_vin_1 lab=VSS}
