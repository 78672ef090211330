v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_PTAT ladder switches} 0 -140 0 0 0.4 0.4 {}
T {typed out by tools/spice2sch.py from xschem/src/bgr_trim_sw.spice, edit the source} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VSS}
C {iopin.sym} -300 20 0 0 {name=p1 lab=L0}
C {iopin.sym} -300 40 0 0 {name=p2 lab=L1}
C {iopin.sym} -300 60 0 0 {name=p3 lab=L2}
C {iopin.sym} -300 80 0 0 {name=p4 lab=L3}
C {iopin.sym} -300 100 0 0 {name=p5 lab=L4}
C {iopin.sym} -300 120 0 0 {name=p6 lab=L5}
C {iopin.sym} -300 140 0 0 {name=p7 lab=L6}
C {iopin.sym} -300 160 0 0 {name=p8 lab=L7}
C {iopin.sym} -300 180 0 0 {name=p9 lab=L8}
C {iopin.sym} -300 200 0 0 {name=p10 lab=L9}
C {iopin.sym} -300 220 0 0 {name=p11 lab=L10}
C {iopin.sym} -300 240 0 0 {name=p12 lab=G0}
C {iopin.sym} -300 260 0 0 {name=p13 lab=G1}
C {iopin.sym} -300 280 0 0 {name=p14 lab=G2}
C {iopin.sym} -300 300 0 0 {name=p15 lab=G3}
C {iopin.sym} -300 320 0 0 {name=p16 lab=G4}
C {iopin.sym} -300 340 0 0 {name=p17 lab=G5}
C {iopin.sym} -300 360 0 0 {name=p18 lab=G6}
C {iopin.sym} -300 380 0 0 {name=p19 lab=G7}
C {iopin.sym} -300 400 0 0 {name=p20 lab=G8}
C {iopin.sym} -300 420 0 0 {name=p21 lab=G9}
C {iopin.sym} -300 440 0 0 {name=p22 lab=G10}
T {16-LSB segments} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MS0 w=60u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=lXMS0_0 lab=L0}
C {lab_pin.sym} -20 60 0 0 {name=lXMS0_1 lab=G0}
C {lab_pin.sym} 20 90 0 1 {name=lXMS0_2 lab=L1}
C {lab_pin.sym} 20 60 0 1 {name=lXMS0_3 lab=VSS}
T {23 Ohm, 0.77 LSB at 27 C} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MS1 w=60u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 150 0 1 {name=lXMS1_0 lab=L1}
C {lab_pin.sym} -20 180 0 0 {name=lXMS1_1 lab=G1}
C {lab_pin.sym} 20 210 0 1 {name=lXMS1_2 lab=L2}
C {lab_pin.sym} 20 180 0 1 {name=lXMS1_3 lab=VSS}
T {same as MS0} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MS2 w=60u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 1 {name=lXMS2_0 lab=L2}
C {lab_pin.sym} -20 300 0 0 {name=lXMS2_1 lab=G2}
C {lab_pin.sym} 20 330 0 1 {name=lXMS2_2 lab=L3}
C {lab_pin.sym} 20 300 0 1 {name=lXMS2_3 lab=VSS}
T {same as MS0} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MS3 w=60u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 390 0 1 {name=lXMS3_0 lab=L3}
C {lab_pin.sym} -20 420 0 0 {name=lXMS3_1 lab=G3}
C {lab_pin.sym} 20 450 0 1 {name=lXMS3_2 lab=L4}
C {lab_pin.sym} 20 420 0 1 {name=lXMS3_3 lab=VSS}
T {same as MS0} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MS4 w=60u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 510 0 1 {name=lXMS4_0 lab=L4}
C {lab_pin.sym} -20 540 0 0 {name=lXMS4_1 lab=G4}
C {lab_pin.sym} 20 570 0 1 {name=lXMS4_2 lab=L5}
C {lab_pin.sym} 20 540 0 1 {name=lXMS4_3 lab=VSS}
T {same as MS0} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MS5 w=60u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 630 0 1 {name=lXMS5_0 lab=L5}
C {lab_pin.sym} -20 660 0 0 {name=lXMS5_1 lab=G5}
C {lab_pin.sym} 20 690 0 1 {name=lXMS5_2 lab=L6}
C {lab_pin.sym} 20 660 0 1 {name=lXMS5_3 lab=VSS}
T {same as MS0} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MS6 w=60u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 750 0 1 {name=lXMS6_0 lab=L6}
C {lab_pin.sym} -20 780 0 0 {name=lXMS6_1 lab=G6}
C {lab_pin.sym} 20 810 0 1 {name=lXMS6_2 lab=L7}
C {lab_pin.sym} 20 780 0 1 {name=lXMS6_3 lab=VSS}
T {same as MS0} 60 770 0 0 0.2 0.2 {}
T {binary segments} 420 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 0 {name=MS7 w=250u l=0.45u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X as=4.9e-11 ad=4.9e-11 ps=0.0002698 pd=0.0002698 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=lXMS7_0 lab=L7}
C {lab_pin.sym} 400 60 0 0 {name=lXMS7_1 lab=G7}
C {lab_pin.sym} 440 90 0 1 {name=lXMS7_2 lab=L8}
C {lab_pin.sym} 440 60 0 1 {name=lXMS7_3 lab=VSS}
T {5.6 Ohm, 0.185 LSB at 27 C} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 180 0 0 {name=MS8 w=250u l=0.45u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X as=4.9e-11 ad=4.9e-11 ps=0.0002698 pd=0.0002698 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 150 0 1 {name=lXMS8_0 lab=L8}
C {lab_pin.sym} 400 180 0 0 {name=lXMS8_1 lab=G8}
C {lab_pin.sym} 440 210 0 1 {name=lXMS8_2 lab=L9}
C {lab_pin.sym} 440 180 0 1 {name=lXMS8_3 lab=VSS}
T {same as MS7} 480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=MS9 w=250u l=0.45u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X as=4.9e-11 ad=4.9e-11 ps=0.0002698 pd=0.0002698 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 270 0 1 {name=lXMS9_0 lab=L9}
C {lab_pin.sym} 400 300 0 0 {name=lXMS9_1 lab=G9}
C {lab_pin.sym} 440 330 0 1 {name=lXMS9_2 lab=L10}
C {lab_pin.sym} 440 300 0 1 {name=lXMS9_3 lab=VSS}
T {same as MS7} 480 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 0 {name=MS10 w=250u l=0.45u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X as=4.9e-11 ad=4.9e-11 ps=0.0002698 pd=0.0002698 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 390 0 1 {name=lXMS10_0 lab=L10}
C {lab_pin.sym} 400 420 0 0 {name=lXMS10_1 lab=G10}
C {lab_pin.sym} 440 450 0 1 {name=lXMS10_2 lab=VSS}
C {lab_pin.sym} 440 420 0 1 {name=lXMS10_3 lab=VSS}
T {same as MS7} 480 410 0 0 0.2 0.2 {}
T {wire loads} 840 -40 0 0 0.3 0.3 {}
C {capa.sym} 840 60 0 0 {name=Cw_l0 value=20f m=1}
C {lab_pin.sym} 840 30 0 1 {name=lCw_l0_0 lab=L0}
C {lab_pin.sym} 840 90 0 1 {name=lCw_l0_1 lab=VSS}
C {capa.sym} 840 180 0 0 {name=Cw_g0 value=15f m=1}
C {lab_pin.sym} 840 150 0 1 {name=lCw_g0_0 lab=G0}
C {lab_pin.sym} 840 210 0 1 {name=lCw_g0_1 lab=VSS}
C {capa.sym} 840 300 0 0 {name=Cw_g10 value=15f m=1}
C {lab_pin.sym} 840 270 0 1 {name=lCw_g10_0 lab=G10}
C {lab_pin.sym} 840 330 0 1 {name=lCw_g10_1 lab=VSS}
