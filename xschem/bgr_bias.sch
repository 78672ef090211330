v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire loads} 1490 -20 0 0 0.3 0.3 {}
T {2.5 units for the 4.7 uA
of Q3, so each unit
runs at 1.9 uA} 280 -250 0 0 0.2 0.2 {}
T {one unit, 2 uA} 540 -250 0 0 0.2 0.2 {}
T {one unit, 2 uA} 800 -250 0 0 0.2 0.2 {}
T {tail unit} 1060 -250 0 0 0.2 0.2 {}
T {loads keep 0.1 V over
saturation at 3.0 V
and -40 C} 1320 -250 0 0 0.2 0.2 {}
T {same finger and length
as the folding sinks} 540 220 0 0 0.2 0.2 {}
T {twice the sink density,
folding nodes 0.15 V above
the sinks' saturation} 800 220 0 0 0.2 0.2 {}
T {2 uA} 1060 220 0 0 0.2 0.2 {}
T {2 uA} 1320 220 0 0 0.2 0.2 {}
T {bgr_bias: follower bias from the core PTAT current} 40 -420 0 0 0.4 0.4 {}
T {MP0 takes the collector current of Q3. Its copies set the sink, cascode and tail references of bgr_ota.} 40 -370 0 0 0.25 0.25 {}
N 220 -280 220 -130 {}
N 220 -100 260 -100 {}
N 260 -280 260 -100 {}
N 220 -70 220 -40 {}
N 160 -100 180 -100 {}
N 160 -100 160 -40 {}
N 160 -40 220 -40 {}
N 220 -40 420 -40 {}
N 420 -40 680 -40 {}
N 40 -40 160 -40 {}
N 480 -280 480 -130 {}
N 480 -100 520 -100 {}
N 520 -280 520 -100 {}
N 420 -100 440 -100 {}
N 420 -100 420 -40 {}
N 740 -280 740 -130 {}
N 740 -100 780 -100 {}
N 780 -280 780 -100 {}
N 680 -100 700 -100 {}
N 680 -100 680 -40 {}
N 480 190 480 320 {}
N 480 160 520 160 {}
N 520 160 520 320 {}
N 420 160 440 160 {}
N 420 70 420 160 {}
N 420 70 480 70 {}
N 480 -70 480 0 {}
N 480 0 480 70 {}
N 480 70 480 130 {}
N 480 0 560 0 {}
N 740 190 740 320 {}
N 740 160 780 160 {}
N 780 160 780 320 {}
N 680 160 700 160 {}
N 680 70 680 160 {}
N 680 70 740 70 {}
N 740 -70 740 0 {}
N 740 0 740 70 {}
N 740 70 740 130 {}
N 740 0 820 0 {}
N 1000 -280 1000 -130 {}
N 1000 -100 1040 -100 {}
N 1040 -280 1040 -100 {}
N 940 -100 960 -100 {}
N 940 -100 940 -40 {}
N 940 -40 1000 -40 {}
N 1000 190 1000 320 {}
N 1000 160 1040 160 {}
N 1040 160 1040 320 {}
N 1000 -70 1000 -40 {}
N 1000 -40 1000 0 {}
N 1000 0 1000 130 {}
N 1000 0 1080 0 {}
N 940 160 960 160 {}
N 1260 -280 1260 -130 {}
N 1260 -100 1300 -100 {}
N 1300 -280 1300 -100 {}
N 1200 -100 1220 -100 {}
N 1200 -100 1200 -40 {}
N 1200 -40 1260 -40 {}
N 1260 190 1260 320 {}
N 1260 160 1300 160 {}
N 1300 160 1300 320 {}
N 1260 -70 1260 -40 {}
N 1260 -40 1260 0 {}
N 1260 0 1260 130 {}
N 1260 0 1340 0 {}
N 1200 160 1220 160 {}
N 1260 -280 1300 -280 {}
N 1500 40 1500 70 {}
N 1500 130 1500 320 {}
N 1600 40 1600 70 {}
N 1600 130 1600 320 {}
N 1700 40 1700 70 {}
N 1700 130 1700 320 {}
N 1800 40 1800 70 {}
N 1800 130 1800 320 {}
N 1900 40 1900 70 {}
N 1900 130 1900 320 {}
N 1800 320 1900 320 {}
N 40 -280 220 -280 {}
N 220 -280 260 -280 {}
N 260 -280 480 -280 {}
N 480 -280 520 -280 {}
N 520 -280 740 -280 {}
N 740 -280 780 -280 {}
N 40 320 480 320 {}
N 480 320 520 320 {}
N 520 320 740 320 {}
N 740 320 780 320 {}
N 780 -280 1000 -280 {}
N 1000 -280 1040 -280 {}
N 780 320 1000 320 {}
N 1000 320 1040 320 {}
N 1040 -280 1260 -280 {}
N 1040 320 1260 320 {}
N 1260 320 1300 320 {}
N 1300 320 1500 320 {}
N 1500 320 1600 320 {}
N 1600 320 1700 320 {}
N 1700 320 1800 320 {}
C {iopin.sym} 40 -280 0 1 {name=p8 lab=VDDA}
C {iopin.sym} 40 320 0 1 {name=p14 lab=VSS}
C {iopin.sym} 40 -40 0 1 {name=p1 lab=IPTAT}
C {iopin.sym} 1080 0 0 0 {name=p4 lab=VBP}
C {iopin.sym} 1340 0 0 0 {name=p6 lab=VBPC}
C {iopin.sym} 560 0 0 0 {name=p2 lab=VBN}
C {iopin.sym} 820 0 0 0 {name=p3 lab=VBNC}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP0 w=10u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -100 0 0 {name=MP1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -100 0 0 {name=MP2 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 160 0 0 {name=MN1 w=7u l=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=2.38e-12 ad=1.33e-12 ps=1.536e-05 pd=7.76e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 160 0 0 {name=MN2 w=1.6u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -100 0 0 {name=MP3 w=4u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 160 0 0 {name=MN3 w=1.75u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.95e-13 ad=5.95e-13 ps=4.18e-06 pd=4.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 940 160 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -100 0 0 {name=MP4 w=2u l=11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 160 0 0 {name=MN4 w=1.75u l=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.95e-13 ad=5.95e-13 ps=4.18e-06 pd=4.18e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 160 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {capa.sym} 1500 100 0 0 {name=Cw_IPTAT value=20f m=1}
C {lab_pin.sym} 1500 40 0 1 {name=l9 sig_type=std_logic lab=IPTAT}
C {capa.sym} 1600 100 0 0 {name=Cw_VBP value=20f m=1}
C {lab_pin.sym} 1600 40 0 1 {name=l10 sig_type=std_logic lab=VBP}
C {capa.sym} 1700 100 0 0 {name=Cw_VBPC value=20f m=1}
C {lab_pin.sym} 1700 40 0 1 {name=l11 sig_type=std_logic lab=VBPC}
C {capa.sym} 1800 100 0 0 {name=Cw_VBN value=20f m=1}
C {lab_pin.sym} 1800 40 0 1 {name=l12 sig_type=std_logic lab=VBN}
C {capa.sym} 1900 100 0 0 {name=Cw_VBNC value=20f m=1}
C {lab_pin.sym} 1900 40 0 1 {name=l13 sig_type=std_logic lab=VBNC}
C {title.sym} 40 440 0 0 {name=l0 author="Baitrim"}
