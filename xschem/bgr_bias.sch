v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower bias from the core PTAT current} 0 -140 0 0 0.4 0.4 {}
T {typed out by tools/spice2sch.py from xschem/src/bgr_bias.spice, edit the source} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=IPTAT}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VBP}
C {iopin.sym} -300 80 0 0 {name=p4 lab=VBPC}
C {iopin.sym} -300 100 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 120 0 0 {name=p6 lab=VBNC}
T {PTAT input} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MP0 w=10u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=lXMP0_0 lab=IPTAT}
C {lab_pin.sym} -20 60 0 0 {name=lXMP0_1 lab=IPTAT}
C {lab_pin.sym} 20 30 0 1 {name=lXMP0_2 lab=VDDA}
C {lab_pin.sym} 20 60 0 1 {name=lXMP0_3 lab=VDDA}
T {2.5 units for the 4.7 uA of Q3, so each unit runs at 1.9 uA} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MP1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 210 0 1 {name=lXMP1_0 lab=VBN}
C {lab_pin.sym} -20 180 0 0 {name=lXMP1_1 lab=IPTAT}
C {lab_pin.sym} 20 150 0 1 {name=lXMP1_2 lab=VDDA}
C {lab_pin.sym} 20 180 0 1 {name=lXMP1_3 lab=VDDA}
T {one unit, 2 uA} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP2 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 0 1 {name=lXMP2_0 lab=VBNC}
C {lab_pin.sym} -20 300 0 0 {name=lXMP2_1 lab=IPTAT}
C {lab_pin.sym} 20 270 0 1 {name=lXMP2_2 lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=lXMP2_3 lab=VDDA}
T {one unit, 2 uA} 60 290 0 0 0.2 0.2 {}
T {sink reference} 420 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 0 {name=MN1 w=7u l=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=2.38e-12 ad=1.33e-12 ps=1.536e-05 pd=7.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=lXMN1_0 lab=VBN}
C {lab_pin.sym} 400 60 0 0 {name=lXMN1_1 lab=VBN}
C {lab_pin.sym} 440 90 0 1 {name=lXMN1_2 lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=lXMN1_3 lab=VSS}
T {same finger and length as the folding sinks} 480 50 0 0 0.2 0.2 {}
T {NMOS cascode gate} 840 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 60 0 0 {name=MN2 w=1.6u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 30 0 1 {name=lXMN2_0 lab=VBNC}
C {lab_pin.sym} 820 60 0 0 {name=lXMN2_1 lab=VBNC}
C {lab_pin.sym} 860 90 0 1 {name=lXMN2_2 lab=VSS}
C {lab_pin.sym} 860 60 0 1 {name=lXMN2_3 lab=VSS}
T {twice the sink density, folding nodes 0.15 V above the sinks' saturation} 900 50 0 0 0.2 0.2 {}
T {PMOS source reference} 1260 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 60 0 0 {name=MN3 w=1.75u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.95e-13 ad=5.95e-13 ps=4.18e-06 pd=4.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 30 0 1 {name=lXMN3_0 lab=VBP}
C {lab_pin.sym} 1240 60 0 0 {name=lXMN3_1 lab=VBN}
C {lab_pin.sym} 1280 90 0 1 {name=lXMN3_2 lab=VSS}
C {lab_pin.sym} 1280 60 0 1 {name=lXMN3_3 lab=VSS}
T {2 uA} 1320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 180 0 0 {name=MP3 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 210 0 1 {name=lXMP3_0 lab=VBP}
C {lab_pin.sym} 1240 180 0 0 {name=lXMP3_1 lab=VBP}
C {lab_pin.sym} 1280 150 0 1 {name=lXMP3_2 lab=VDDA}
C {lab_pin.sym} 1280 180 0 1 {name=lXMP3_3 lab=VDDA}
T {tail unit} 1320 170 0 0 0.2 0.2 {}
T {PMOS cascode gate} 1680 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 60 0 0 {name=MN4 w=1.75u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.95e-13 ad=5.95e-13 ps=4.18e-06 pd=4.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 30 0 1 {name=lXMN4_0 lab=VBPC}
C {lab_pin.sym} 1660 60 0 0 {name=lXMN4_1 lab=VBN}
C {lab_pin.sym} 1700 90 0 1 {name=lXMN4_2 lab=VSS}
C {lab_pin.sym} 1700 60 0 1 {name=lXMN4_3 lab=VSS}
T {2 uA} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 180 0 0 {name=MP4 w=2u l=11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 210 0 1 {name=lXMP4_0 lab=VBPC}
C {lab_pin.sym} 1660 180 0 0 {name=lXMP4_1 lab=VBPC}
C {lab_pin.sym} 1700 150 0 1 {name=lXMP4_2 lab=VDDA}
C {lab_pin.sym} 1700 180 0 1 {name=lXMP4_3 lab=VDDA}
T {loads keep 0.1 V over saturation at 3.0 V and -40 C} 1740 170 0 0 0.2 0.2 {}
T {wire loads} 2100 -40 0 0 0.3 0.3 {}
C {capa.sym} 2100 60 0 0 {name=Cw_IPTAT value=20f m=1}
C {lab_pin.sym} 2100 30 0 1 {name=lCw_IPTAT_0 lab=IPTAT}
C {lab_pin.sym} 2100 90 0 1 {name=lCw_IPTAT_1 lab=VSS}
C {capa.sym} 2100 180 0 0 {name=Cw_VBP value=20f m=1}
C {lab_pin.sym} 2100 150 0 1 {name=lCw_VBP_0 lab=VBP}
C {lab_pin.sym} 2100 210 0 1 {name=lCw_VBP_1 lab=VSS}
C {capa.sym} 2100 300 0 0 {name=Cw_VBPC value=20f m=1}
C {lab_pin.sym} 2100 270 0 1 {name=lCw_VBPC_0 lab=VBPC}
C {lab_pin.sym} 2100 330 0 1 {name=lCw_VBPC_1 lab=VSS}
C {capa.sym} 2100 420 0 0 {name=Cw_VBN value=20f m=1}
C {lab_pin.sym} 2100 390 0 1 {name=lCw_VBN_0 lab=VBN}
C {lab_pin.sym} 2100 450 0 1 {name=lCw_VBN_1 lab=VSS}
C {capa.sym} 2100 540 0 0 {name=Cw_VBNC value=20f m=1}
C {lab_pin.sym} 2100 510 0 1 {name=lCw_VBNC_0 lab=VBNC}
C {lab_pin.sym} 2100 570 0 1 {name=lCw_VBNC_1 lab=VSS}
