v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply detector: forces the shifters while VDDD is low, resets the latches until both supplies are up} 0 -140 0 0 0.4 0.4 {}
T {typed out by tools/spice2sch.py from xschem/src/bgr_vddd_detect.spice, edit the source} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 60 0 0 {name=p3 lab=FRC}
C {iopin.sym} -300 80 0 0 {name=p4 lab=POR_N}
T {VDDD sense} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MIN w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=lXMIN_0 lab=DET}
C {lab_pin.sym} -20 60 0 0 {name=lXMIN_1 lab=VDDD}
C {lab_pin.sym} 20 90 0 1 {name=lXMIN_2 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=lXMIN_3 lab=VSS}
T {sinks 1.2 uA at 0.64 V fast_hot, 0.84 V slow_cold} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MLD w=0.3u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 210 0 1 {name=lXMLD_0 lab=DET}
C {lab_pin.sym} -20 180 0 0 {name=lXMLD_1 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=lXMLD_2 lab=VDDA}
C {lab_pin.sym} 20 180 0 1 {name=lXMLD_3 lab=VDDA}
T {0.6 uA at tt, ss and ff, 0.94 uA at sf} 60 170 0 0 0.2 0.2 {}
T {hysteresis} 420 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 60 0 0 {name=MLH w=0.3u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 90 0 1 {name=lXMLH_0 lab=HYS}
C {lab_pin.sym} 400 60 0 0 {name=lXMLH_1 lab=VSS}
C {lab_pin.sym} 440 30 0 1 {name=lXMLH_2 lab=VDDA}
C {lab_pin.sym} 440 60 0 1 {name=lXMLH_3 lab=VDDA}
T {doubles the load until release, 60 to 80 mV} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 180 0 0 {name=MSH w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 210 0 1 {name=lXMSH_0 lab=DET}
C {lab_pin.sym} 400 180 0 0 {name=lXMSH_1 lab=FRC_B}
C {lab_pin.sym} 440 150 0 1 {name=lXMSH_2 lab=HYS}
C {lab_pin.sym} 440 180 0 1 {name=lXMSH_3 lab=VDDA}
T {FRC buffer} 840 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 60 0 0 {name=MP1 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 90 0 1 {name=lXMP1_0 lab=FRC_B}
C {lab_pin.sym} 820 60 0 0 {name=lXMP1_1 lab=DET}
C {lab_pin.sym} 860 30 0 1 {name=lXMP1_2 lab=VDDA}
C {lab_pin.sym} 860 60 0 1 {name=lXMP1_3 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 180 0 0 {name=MN1 w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 150 0 1 {name=lXMN1_0 lab=FRC_B}
C {lab_pin.sym} 820 180 0 0 {name=lXMN1_1 lab=DET}
C {lab_pin.sym} 860 210 0 1 {name=lXMN1_2 lab=VSS}
C {lab_pin.sym} 860 180 0 1 {name=lXMN1_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=MP2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 330 0 1 {name=lXMP2_0 lab=FRC}
C {lab_pin.sym} 820 300 0 0 {name=lXMP2_1 lab=FRC_B}
C {lab_pin.sym} 860 270 0 1 {name=lXMP2_2 lab=VDDA}
C {lab_pin.sym} 860 300 0 1 {name=lXMP2_3 lab=VDDA}
T {0.2 pF of force gates} 900 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 420 0 0 {name=MN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 390 0 1 {name=lXMN2_0 lab=FRC}
C {lab_pin.sym} 820 420 0 0 {name=lXMN2_1 lab=FRC_B}
C {lab_pin.sym} 860 450 0 1 {name=lXMN2_2 lab=VSS}
C {lab_pin.sym} 860 420 0 1 {name=lXMN2_3 lab=VSS}
T {VDDA sense on VDDD} 1260 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 60 0 0 {name=MP5 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 90 0 1 {name=lXMP5_0 lab=VAL}
C {lab_pin.sym} 1240 60 0 0 {name=lXMP5_1 lab=VDDA}
C {lab_pin.sym} 1280 30 0 1 {name=lXMP5_2 lab=VDDD}
C {lab_pin.sym} 1280 60 0 1 {name=lXMP5_3 lab=VDDD}
T {weak, high only while VDDA is below about 0.7 V} 1320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 180 0 0 {name=MN5 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 150 0 1 {name=lXMN5_0 lab=VAL}
C {lab_pin.sym} 1240 180 0 0 {name=lXMN5_1 lab=VDDA}
C {lab_pin.sym} 1280 210 0 1 {name=lXMN5_2 lab=VSS}
C {lab_pin.sym} 1280 180 0 1 {name=lXMN5_3 lab=VSS}
T {POR_N at VDDD level, low while either supply is missing} 1680 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 60 0 0 {name=MP6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 90 0 1 {name=lXMP6_0 lab=POR_P}
C {lab_pin.sym} 1660 60 0 0 {name=lXMP6_1 lab=VAL}
C {lab_pin.sym} 1700 30 0 1 {name=lXMP6_2 lab=VDDD}
C {lab_pin.sym} 1700 60 0 1 {name=lXMP6_3 lab=VDDD}
T {in series with MP3, twice its width} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 180 0 0 {name=MP3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 210 0 1 {name=lXMP3_0 lab=POR_N}
C {lab_pin.sym} 1660 180 0 0 {name=lXMP3_1 lab=FRC}
C {lab_pin.sym} 1700 150 0 1 {name=lXMP3_2 lab=POR_P}
C {lab_pin.sym} 1700 180 0 1 {name=lXMP3_3 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=MN3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 270 0 1 {name=lXMN3_0 lab=POR_N}
C {lab_pin.sym} 1660 300 0 0 {name=lXMN3_1 lab=FRC}
C {lab_pin.sym} 1700 330 0 1 {name=lXMN3_2 lab=VSS}
C {lab_pin.sym} 1700 300 0 1 {name=lXMN3_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 420 0 0 {name=MN4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 390 0 1 {name=lXMN4_0 lab=POR_N}
C {lab_pin.sym} 1660 420 0 0 {name=lXMN4_1 lab=VAL}
C {lab_pin.sym} 1700 450 0 1 {name=lXMN4_2 lab=VSS}
C {lab_pin.sym} 1700 420 0 1 {name=lXMN4_3 lab=VSS}
T {wiring} 2100 -40 0 0 0.3 0.3 {}
C {capa.sym} 2100 60 0 0 {name=Cw_DET value=2f m=1}
C {lab_pin.sym} 2100 30 0 1 {name=lCw_DET_0 lab=DET}
C {lab_pin.sym} 2100 90 0 1 {name=lCw_DET_1 lab=VSS}
C {capa.sym} 2100 180 0 0 {name=Cw_FRC_B value=2f m=1}
C {lab_pin.sym} 2100 150 0 1 {name=lCw_FRC_B_0 lab=FRC_B}
C {lab_pin.sym} 2100 210 0 1 {name=lCw_FRC_B_1 lab=VSS}
C {capa.sym} 2100 300 0 0 {name=Cw_POR_N value=5f m=1}
C {lab_pin.sym} 2100 270 0 1 {name=lCw_POR_N_0 lab=POR_N}
C {lab_pin.sym} 2100 330 0 1 {name=lCw_POR_N_1 lab=VSS}
C {capa.sym} 2100 420 0 0 {name=Cw_VAL value=2f m=1}
C {lab_pin.sym} 2100 390 0 1 {name=lCw_VAL_0 lab=VAL}
C {lab_pin.sym} 2100 450 0 1 {name=lCw_VAL_1 lab=VSS}
