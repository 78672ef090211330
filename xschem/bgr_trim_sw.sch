v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -420 320 -380 320 {}
N -380 320 -270 320 {}
N -270 320 -160 320 {}
N -420 200 -380 200 {}
N -380 200 -380 230 {}
N -380 290 -380 320 {}
N -310 200 -270 200 {}
N -270 200 -270 230 {}
N -270 290 -270 320 {}
N -200 200 -160 200 {}
N -160 200 -160 230 {}
N -160 290 -160 320 {}
N 120 -60 120 -30 {}
N 100 -60 120 -60 {}
N 40 0 80 0 {}
N 120 30 120 60 {}
N 100 60 120 60 {}
N 120 0 200 0 {}
N 720 -60 720 -30 {}
N 700 -60 720 -60 {}
N 640 0 680 0 {}
N 720 30 720 60 {}
N 700 60 720 60 {}
N 720 0 800 0 {}
C {iopin.sym} -420 320 0 1 {name=p0 lab=VSS}
C {iopin.sym} -420 200 0 1 {name=p1 lab=L0}
C {iopin.sym} -420 -190 0 1 {name=p2 lab=L1}
C {iopin.sym} -420 -160 0 1 {name=p3 lab=L2}
C {iopin.sym} -420 -130 0 1 {name=p4 lab=L3}
C {iopin.sym} -420 -100 0 1 {name=p5 lab=L4}
C {iopin.sym} -420 -70 0 1 {name=p6 lab=L5}
C {iopin.sym} -420 -40 0 1 {name=p7 lab=L6}
C {iopin.sym} -420 -10 0 1 {name=p8 lab=L7}
C {iopin.sym} -420 20 0 1 {name=p9 lab=L8}
C {iopin.sym} -420 50 0 1 {name=p10 lab=L9}
C {iopin.sym} -420 80 0 1 {name=p11 lab=L10}
C {iopin.sym} -310 200 0 1 {name=p12 lab=G0}
C {iopin.sym} -220 -190 0 1 {name=p13 lab=G1}
C {iopin.sym} -220 -160 0 1 {name=p14 lab=G2}
C {iopin.sym} -220 -130 0 1 {name=p15 lab=G3}
C {iopin.sym} -220 -100 0 1 {name=p16 lab=G4}
C {iopin.sym} -220 -70 0 1 {name=p17 lab=G5}
C {iopin.sym} -220 -40 0 1 {name=p18 lab=G6}
C {iopin.sym} -220 -10 0 1 {name=p19 lab=G7}
C {iopin.sym} -220 20 0 1 {name=p20 lab=G8}
C {iopin.sym} -220 50 0 1 {name=p21 lab=G9}
C {iopin.sym} -200 200 0 1 {name=p22 lab=G10}
T {bgr_trim_sw: R_PTAT ladder switches} -480 -380 0 0 0.6 0.6 {}
T {Each switch shorts one ladder segment when its gate line is at VDDA. The ladder sits near ground, so the gates get full drive.} -480 -330 0 0 0.3 0.3 {}
T {ladder nodes} -480 -260 0 0 0.3 0.3 {}
T {gate lines} -280 -260 0 0 0.3 0.3 {}
C {capa.sym} -380 260 0 0 {name=Cw_l0 value=20f m=1}
C {capa.sym} -270 260 0 0 {name=Cw_g0 value=15f m=1}
C {capa.sym} -160 260 0 0 {name=Cw_g10 value=15f m=1}
T {estimated wire loads until the cell has a layout} -480 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MS[0:6] w=60u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 100 -60 0 0 {name=l1 sig_type=std_logic lab=L0,L1,L2,L3,L4,L5,L6}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=G0,G1,G2,G3,G4,G5,G6}
C {lab_pin.sym} 100 60 0 0 {name=l3 sig_type=std_logic lab=L1,L2,L3,L4,L5,L6,L7}
C {lab_pin.sym} 200 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MS0 to MS6, 16-LSB segments:} -120 120 0 0 0.25 0.25 {}
T {23 Ohm, 0.77 LSB at 27 C} -120 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MS[7:10] w=250u l=0.45u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X as=4.9e-11 ad=4.9e-11 ps=0.0002698 pd=0.0002698 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -60 0 0 {name=l5 sig_type=std_logic lab=L7,L8,L9,L10}
C {lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=G7,G8,G9,G10}
C {lab_pin.sym} 700 60 0 0 {name=l7 sig_type=std_logic lab=L8,L9,L10,VSS}
C {lab_pin.sym} 800 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MS7 to MS10, 8, 4, 2 and 1 LSB:} 480 120 0 0 0.25 0.25 {}
T {5.6 Ohm, 0.185 LSB at 27 C} 480 145 0 0 0.25 0.25 {}
C {devices/title.sym} -480 520 0 0 {name=l0 author="Baitrim"}
