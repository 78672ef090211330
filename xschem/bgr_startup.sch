v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bgr_startup: core start-up} 0 -330 0 0 0.4 0.4 {}
T {MSK sinks from the mirror gate line PG while VBG is low. MSV holds the cascode gate VCASN up.} 0 -280 0 0 0.25 0.25 {}
T {about 0.5 uA pull-up,
it wins only while VBG is low} 290 -130 0 0 0.2 0.2 {}
T {releases near
VBG 0.7 V} 290 90 0 0 0.2 0.2 {}
T {tens of uA into the gate line,
off once SU falls} 600 60 0 0 0.2 0.2 {}
T {0.6 uA, a fifth of MNB's current,
lifts VCASN when the mirror
is off and VBG is high} 760 30 0 0 0.2 0.2 {}
N 780 -200 820 -200 {}
N 540 200 580 200 {}
N 220 -200 220 -130 {}
N 220 -100 260 -100 {}
N 260 -200 260 -100 {}
N 220 130 220 200 {}
N 220 100 260 100 {}
N 260 100 260 200 {}
N 140 -100 180 -100 {}
N 0 100 180 100 {}
N 220 -70 220 0 {}
N 220 0 220 70 {}
N 220 0 420 0 {}
N 420 0 500 0 {}
N 420 0 420 70 {}
N 420 130 420 200 {}
N 540 30 540 200 {}
N 540 0 580 0 {}
N 580 0 580 200 {}
N 540 -60 540 -30 {}
N 540 -60 680 -60 {}
N 780 -200 780 -130 {}
N 780 -100 820 -100 {}
N 820 -200 820 -100 {}
N 700 -100 740 -100 {}
N 780 -70 780 0 {}
N 780 0 900 0 {}
N 0 -200 220 -200 {}
N 220 -200 260 -200 {}
N 0 200 220 200 {}
N 220 200 260 200 {}
N 260 200 420 200 {}
N 420 200 540 200 {}
N 260 -200 780 -200 {}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MSP w=1u l=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MSD w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {iopin.sym} 0 100 0 1 {name=p4 lab=VBG}
C {capa.sym} 420 100 0 0 {name=Cw_su value=10f m=1}
C {lab_pin.sym} 420 0 0 1 {name=l5 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MSK w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {iopin.sym} 680 -60 0 0 {name=p6 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -100 0 0 {name=MSV w=0.3u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -100 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {iopin.sym} 900 0 0 0 {name=p8 lab=VCASN}
C {title.sym} 0 320 0 0 {name=l0 author="Baitrim"}
