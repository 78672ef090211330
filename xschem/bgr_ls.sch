v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level shifter, VDDD to VDDA, with force pull-downs} 0 -140 0 0 0.4 0.4 {}
T {typed out by tools/spice2sch.py from xschem/src/bgr_ls.spice, edit the source} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 60 0 0 {name=p3 lab=IN}
C {iopin.sym} -300 80 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 100 0 0 {name=p5 lab=OUT_B}
C {iopin.sym} -300 120 0 0 {name=p6 lab=FRC0}
C {iopin.sym} -300 140 0 0 {name=p7 lab=FRC1}
T {input inverter} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPI w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=lXMPI_0 lab=IN_B}
C {lab_pin.sym} -20 60 0 0 {name=lXMPI_1 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=lXMPI_2 lab=VDDD}
C {lab_pin.sym} 20 60 0 1 {name=lXMPI_3 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 150 0 1 {name=lXMNI_0 lab=IN_B}
C {lab_pin.sym} -20 180 0 0 {name=lXMNI_1 lab=IN}
C {lab_pin.sym} 20 210 0 1 {name=lXMNI_2 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=lXMNI_3 lab=VSS}
T {pull-downs} 420 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 0 {name=MN1 w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=lXMN1_0 lab=OUT_B}
C {lab_pin.sym} 400 60 0 0 {name=lXMN1_1 lab=IN}
C {lab_pin.sym} 440 90 0 1 {name=lXMN1_2 lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=lXMN1_3 lab=VSS}
T {4.5x the load PMOS at 1.08 V gate, sf -40 C} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 180 0 0 {name=MN2 w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 150 0 1 {name=lXMN2_0 lab=OUT}
C {lab_pin.sym} 400 180 0 0 {name=lXMN2_1 lab=IN_B}
C {lab_pin.sym} 440 210 0 1 {name=lXMN2_2 lab=VSS}
C {lab_pin.sym} 440 180 0 1 {name=lXMN2_3 lab=VSS}
T {4.5x the load PMOS at 1.08 V gate, sf -40 C} 480 170 0 0 0.2 0.2 {}
T {cross-coupled load} 840 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 60 0 0 {name=MP1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 90 0 1 {name=lXMP1_0 lab=OUT_B}
C {lab_pin.sym} 820 60 0 0 {name=lXMP1_1 lab=OUT}
C {lab_pin.sym} 860 30 0 1 {name=lXMP1_2 lab=VDDA}
C {lab_pin.sym} 860 60 0 1 {name=lXMP1_3 lab=VDDA}
T {long, 35 uA at 3.6 V, sf -40 C} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 180 0 0 {name=MP2 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 210 0 1 {name=lXMP2_0 lab=OUT}
C {lab_pin.sym} 820 180 0 0 {name=lXMP2_1 lab=OUT_B}
C {lab_pin.sym} 860 150 0 1 {name=lXMP2_2 lab=VDDA}
C {lab_pin.sym} 860 180 0 1 {name=lXMP2_3 lab=VDDA}
T {long, 35 uA at 3.6 V, sf -40 C} 900 170 0 0 0.2 0.2 {}
T {force pull-downs} 1260 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 60 0 0 {name=MF0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 30 0 1 {name=lXMF0_0 lab=OUT}
C {lab_pin.sym} 1240 60 0 0 {name=lXMF0_1 lab=FRC0}
C {lab_pin.sym} 1280 90 0 1 {name=lXMF0_2 lab=VSS}
C {lab_pin.sym} 1280 60 0 1 {name=lXMF0_3 lab=VSS}
T {VDDA on the gate, 16x the load PMOS} 1320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 180 0 0 {name=MF1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 150 0 1 {name=lXMF1_0 lab=OUT_B}
C {lab_pin.sym} 1240 180 0 0 {name=lXMF1_1 lab=FRC1}
C {lab_pin.sym} 1280 210 0 1 {name=lXMF1_2 lab=VSS}
C {lab_pin.sym} 1280 180 0 1 {name=lXMF1_3 lab=VSS}
T {VDDA on the gate, 16x the load PMOS} 1320 170 0 0 0.2 0.2 {}
T {wiring} 1680 -40 0 0 0.3 0.3 {}
C {capa.sym} 1680 60 0 0 {name=Cw_OUT value=5f m=1}
C {lab_pin.sym} 1680 30 0 1 {name=lCw_OUT_0 lab=OUT}
C {lab_pin.sym} 1680 90 0 1 {name=lCw_OUT_1 lab=VSS}
C {capa.sym} 1680 180 0 0 {name=Cw_OUT_B value=5f m=1}
C {lab_pin.sym} 1680 150 0 1 {name=lCw_OUT_B_0 lab=OUT_B}
C {lab_pin.sym} 1680 210 0 1 {name=lCw_OUT_B_1 lab=VSS}
C {capa.sym} 1680 300 0 0 {name=Cw_IN_B value=2f m=1}
C {lab_pin.sym} 1680 270 0 1 {name=lCw_IN_B_0 lab=IN_B}
C {lab_pin.sym} 1680 330 0 1 {name=lCw_IN_B_1 lab=VSS}
