v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire loads} 1240 -20 0 0 0.3 0.3 {}
T {MP1, MP2: long,
35 uA at 3.6 V, sf -40 C} 620 -290 0 0 0.2 0.2 {}
T {MN1, MN2: 4.5x the
load PMOS at 1.08 V
gate, sf -40 C} 640 230 0 0 0.2 0.2 {}
T {MF0, MF1: VDDA on the
gate, 16x the load PMOS} 260 200 0 0 0.2 0.2 {}
T {bgr_ls: level shifter, VDDD to VDDA, with force pull-downs} 0 -460 0 0 0.4 0.4 {}
T {FRC0 high pulls OUT low and FRC1 high pulls OUT_B low, whatever IN is, while VDDD is missing.} 0 -410 0 0 0.25 0.25 {}
N 170 -260 170 -150 {}
N 170 -120 210 -120 {}
N 210 -260 210 -120 {}
N 170 170 170 320 {}
N 170 140 210 140 {}
N 210 140 210 320 {}
N 100 -120 130 -120 {}
N 100 -120 100 10 {}
N 100 10 100 140 {}
N 100 140 130 140 {}
N 0 10 100 10 {}
N 170 -90 170 10 {}
N 170 10 170 110 {}
N 170 10 260 10 {}
N 170 -260 210 -260 {}
N 580 -320 580 -150 {}
N 540 -120 580 -120 {}
N 540 -320 540 -120 {}
N 820 -320 820 -150 {}
N 820 -120 860 -120 {}
N 860 -320 860 -120 {}
N 420 170 420 320 {}
N 420 140 460 140 {}
N 460 140 460 320 {}
N 580 170 580 320 {}
N 580 140 620 140 {}
N 620 140 620 320 {}
N 820 170 820 320 {}
N 780 140 820 140 {}
N 780 140 780 320 {}
N 980 170 980 320 {}
N 940 140 980 140 {}
N 940 140 940 320 {}
N 580 -90 580 -40 {}
N 580 -40 580 10 {}
N 580 10 580 60 {}
N 580 60 580 110 {}
N 420 60 420 110 {}
N 420 60 580 60 {}
N 820 -90 820 -10 {}
N 820 -10 820 10 {}
N 820 10 820 60 {}
N 820 60 820 110 {}
N 980 60 980 110 {}
N 820 60 980 60 {}
N 580 -40 740 -40 {}
N 740 -120 740 -40 {}
N 740 -120 780 -120 {}
N 660 -10 820 -10 {}
N 660 -120 660 -10 {}
N 620 -120 660 -120 {}
N 480 10 580 10 {}
N 820 10 1100 10 {}
N 520 140 540 140 {}
N 860 140 880 140 {}
N 340 140 380 140 {}
N 1020 140 1060 140 {}
N 820 -320 860 -320 {}
N 1250 40 1250 70 {}
N 1250 130 1250 320 {}
N 1350 40 1350 70 {}
N 1350 130 1350 320 {}
N 1450 40 1450 70 {}
N 1450 130 1450 320 {}
N 1350 320 1450 320 {}
N 0 -260 170 -260 {}
N 0 320 170 320 {}
N 170 320 210 320 {}
N 540 -320 580 -320 {}
N 0 -320 540 -320 {}
N 580 -320 820 -320 {}
N 210 320 420 320 {}
N 420 320 460 320 {}
N 460 320 580 320 {}
N 580 320 620 320 {}
N 780 320 820 320 {}
N 620 320 780 320 {}
N 940 320 980 320 {}
N 820 320 940 320 {}
N 980 320 1250 320 {}
N 1250 320 1350 320 {}
C {iopin.sym} 0 -320 0 1 {name=p10 lab=VDDA}
C {iopin.sym} 0 -260 0 1 {name=p3 lab=VDDD}
C {iopin.sym} 0 320 0 1 {name=p14 lab=VSS}
C {iopin.sym} 0 10 0 1 {name=p1 lab=IN}
C {iopin.sym} 1100 10 0 0 {name=p5 lab=OUT}
C {iopin.sym} 480 10 0 1 {name=p4 lab=OUT_B}
C {iopin.sym} 1060 140 0 0 {name=p9 lab=FRC0}
C {iopin.sym} 340 140 0 1 {name=p8 lab=FRC1}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -120 0 0 {name=MPI w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 140 0 0 {name=MNI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 10 0 1 {name=l2 sig_type=std_logic lab=IN_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 140 0 0 {name=MF1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 140 0 0 {name=MN1 w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -120 0 1 {name=MP1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -120 0 0 {name=MP2 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 140 0 1 {name=MN2 w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 140 0 1 {name=MF0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 140 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 880 140 0 1 {name=l7 sig_type=std_logic lab=IN_B}
C {capa.sym} 1250 100 0 0 {name=Cw_OUT value=5f m=1}
C {lab_pin.sym} 1250 40 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {capa.sym} 1350 100 0 0 {name=Cw_OUT_B value=5f m=1}
C {lab_pin.sym} 1350 40 0 1 {name=l12 sig_type=std_logic lab=OUT_B}
C {capa.sym} 1450 100 0 0 {name=Cw_IN_B value=2f m=1}
C {lab_pin.sym} 1450 40 0 1 {name=l13 sig_type=std_logic lab=IN_B}
C {title.sym} 0 440 0 0 {name=l0 author="Baitrim"}
