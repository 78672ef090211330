v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core start-up, sinks from the mirror gate line while VBG is low and holds the cascode gate up} 0 -140 0 0 0.4 0.4 {}
T {typed out by tools/spice2sch.py from xschem/src/bgr_startup.spice, edit the source} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VBG}
C {iopin.sym} -300 60 0 0 {name=p3 lab=PG}
C {iopin.sym} -300 80 0 0 {name=p4 lab=VCASN}
T {VBG sense} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MSP w=1u l=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=lXMSP_0 lab=SU}
C {lab_pin.sym} -20 60 0 0 {name=lXMSP_1 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=lXMSP_2 lab=VDDA}
C {lab_pin.sym} 20 60 0 1 {name=lXMSP_3 lab=VDDA}
T {about 0.5 uA pull-up, only while VBG is low it wins} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MSD w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 150 0 1 {name=lXMSD_0 lab=SU}
C {lab_pin.sym} -20 180 0 0 {name=lXMSD_1 lab=VBG}
C {lab_pin.sym} 20 210 0 1 {name=lXMSD_2 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=lXMSD_3 lab=VSS}
T {releases near VBG 0.7 V} 60 170 0 0 0.2 0.2 {}
T {kicker} 420 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 0 {name=MSK w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=lXMSK_0 lab=PG}
C {lab_pin.sym} 400 60 0 0 {name=lXMSK_1 lab=SU}
C {lab_pin.sym} 440 90 0 1 {name=lXMSK_2 lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=lXMSK_3 lab=VSS}
T {tens of uA into the gate line, off once SU falls} 480 50 0 0 0.2 0.2 {}
T {cascode gate pull-up} 840 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 60 0 0 {name=MSV w=0.3u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 90 0 1 {name=lXMSV_0 lab=VCASN}
C {lab_pin.sym} 820 60 0 0 {name=lXMSV_1 lab=VSS}
C {lab_pin.sym} 860 30 0 1 {name=lXMSV_2 lab=VDDA}
C {lab_pin.sym} 860 60 0 1 {name=lXMSV_3 lab=VDDA}
T {0.6 uA, a fifth of MNB's current; lifts VCASN when the mirror is off and VBG high} 900 50 0 0 0.2 0.2 {}
T {wire loads} 1260 -40 0 0 0.3 0.3 {}
C {capa.sym} 1260 60 0 0 {name=Cw_su value=10f m=1}
C {lab_pin.sym} 1260 30 0 1 {name=lCw_su_0 lab=SU}
C {lab_pin.sym} 1260 90 0 1 {name=lCw_su_1 lab=VSS}
