v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded-cascode follower with a source-follower output and a sink boost The sink boost keeps MN5 conducting when VREF has to fall faster than MN6 alone can pull it. Once MN7, a replica finger of MN5, carries less than MP10's current, MN11 sinks 200 times the difference.} 0 -140 0 0 0.4 0.4 {}
T {typed out by tools/spice2sch.py from xschem/src/bgr_ota.spice, edit the source} 0 -100 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VIN}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VFB}
C {iopin.sym} -300 80 0 0 {name=p4 lab=VREF}
C {iopin.sym} -300 100 0 0 {name=p5 lab=VBP}
C {iopin.sym} -300 120 0 0 {name=p6 lab=VBPC}
C {iopin.sym} -300 140 0 0 {name=p7 lab=VBN}
C {iopin.sym} -300 160 0 0 {name=p8 lab=VBNC}
T {tail and input pair} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MP0 w=20u l=8u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=4.4e-12 ad=4.4e-12 ps=2.62e-05 pd=2.62e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=lXMP0_0 lab=TAIL}
C {lab_pin.sym} -20 60 0 0 {name=lXMP0_1 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=lXMP0_2 lab=VDDA}
C {lab_pin.sym} 20 60 0 1 {name=lXMP0_3 lab=VDDA}
T {five bias units, 10 uA} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MP1 w=320u l=4u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=6.68e-11 ad=6.08e-11 ps=0.0003667 pd=0.0003261 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 210 0 1 {name=lXMP1_0 lab=F1}
C {lab_pin.sym} -20 180 0 0 {name=lXMP1_1 lab=VIN}
C {lab_pin.sym} 20 150 0 1 {name=lXMP1_2 lab=TAIL}
C {lab_pin.sym} 20 180 0 1 {name=lXMP1_3 lab=TAIL}
T {1280 um2 for 0.3 mV sigma, gm/Id near 18} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP2 w=320u l=4u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=6.68e-11 ad=6.08e-11 ps=0.0003667 pd=0.0003261 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 330 0 1 {name=lXMP2_0 lab=F2}
C {lab_pin.sym} -20 300 0 0 {name=lXMP2_1 lab=VFB}
C {lab_pin.sym} 20 270 0 1 {name=lXMP2_2 lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=lXMP2_3 lab=TAIL}
T {own well on TAIL, so VDDA does not couple into VIN} 60 290 0 0 0.2 0.2 {}
T {folding sinks} 420 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 0 {name=MN1 w=35u l=28u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=7.7e-12 ad=6.65e-12 ps=4.64e-05 pd=3.88e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 30 0 1 {name=lXMN1_0 lab=F1}
C {lab_pin.sym} 400 60 0 0 {name=lXMN1_1 lab=VBN}
C {lab_pin.sym} 440 90 0 1 {name=lXMN1_2 lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=lXMN1_3 lab=VSS}
T {10 uA, gm/Id near 4 for offset and noise} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 180 0 0 {name=MN2 w=35u l=28u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=7.7e-12 ad=6.65e-12 ps=4.64e-05 pd=3.88e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 150 0 1 {name=lXMN2_0 lab=F2}
C {lab_pin.sym} 400 180 0 0 {name=lXMN2_1 lab=VBN}
C {lab_pin.sym} 440 210 0 1 {name=lXMN2_2 lab=VSS}
C {lab_pin.sym} 440 180 0 1 {name=lXMN2_3 lab=VSS}
T {matches XMN1} 480 170 0 0 0.2 0.2 {}
T {NMOS cascodes} 840 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 60 0 0 {name=MN3 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 30 0 1 {name=lXMN3_0 lab=D}
C {lab_pin.sym} 820 60 0 0 {name=lXMN3_1 lab=VBNC}
C {lab_pin.sym} 860 90 0 1 {name=lXMN3_2 lab=F1}
C {lab_pin.sym} 860 60 0 1 {name=lXMN3_3 lab=VSS}
T {5 uA, folding pole far above the unity-gain frequency} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 180 0 0 {name=MN4 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 150 0 1 {name=lXMN4_0 lab=X}
C {lab_pin.sym} 820 180 0 0 {name=lXMN4_1 lab=VBNC}
C {lab_pin.sym} 860 210 0 1 {name=lXMN4_2 lab=F2}
C {lab_pin.sym} 860 180 0 1 {name=lXMN4_3 lab=VSS}
T {matches XMN3} 900 170 0 0 0.2 0.2 {}
T {PMOS loads} 1260 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 60 0 0 {name=MP4 w=16u l=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 90 0 1 {name=lXMP4_0 lab=P1}
C {lab_pin.sym} 1240 60 0 0 {name=lXMP4_1 lab=D}
C {lab_pin.sym} 1280 30 0 1 {name=lXMP4_2 lab=VDDA}
C {lab_pin.sym} 1280 60 0 1 {name=lXMP4_3 lab=VDDA}
T {5 uA, gm/Id near 3 for offset and noise} 1320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 180 0 0 {name=MP5 w=16u l=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 210 0 1 {name=lXMP5_0 lab=P2}
C {lab_pin.sym} 1240 180 0 0 {name=lXMP5_1 lab=D}
C {lab_pin.sym} 1280 150 0 1 {name=lXMP5_2 lab=VDDA}
C {lab_pin.sym} 1280 180 0 1 {name=lXMP5_3 lab=VDDA}
T {matches XMP4} 1320 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=MP6 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 330 0 1 {name=lXMP6_0 lab=D}
C {lab_pin.sym} 1240 300 0 0 {name=lXMP6_1 lab=VBPC}
C {lab_pin.sym} 1280 270 0 1 {name=lXMP6_2 lab=P1}
C {lab_pin.sym} 1280 300 0 1 {name=lXMP6_3 lab=VDDA}
T {5 uA} 1320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 420 0 0 {name=MP7 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 450 0 1 {name=lXMP7_0 lab=X}
C {lab_pin.sym} 1240 420 0 0 {name=lXMP7_1 lab=VBPC}
C {lab_pin.sym} 1280 390 0 1 {name=lXMP7_2 lab=P2}
C {lab_pin.sym} 1280 420 0 1 {name=lXMP7_3 lab=VDDA}
T {matches XMP6} 1320 410 0 0 0.2 0.2 {}
T {input filter} 1680 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1680 60 0 0 {name=C6 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 30 0 1 {name=lXC6_0 lab=VIN}
C {lab_pin.sym} 1680 90 0 1 {name=lXC6_1 lab=VSS}
T {holds VIN against the tail swing through 80 kOhm} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 180 0 0 {name=C7 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 150 0 1 {name=lXC7_0 lab=VIN}
C {lab_pin.sym} 1680 210 0 1 {name=lXC7_1 lab=VSS}
T {compensation} 2100 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2100 60 0 0 {name=C1 model=cap_cmim w=70u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=lXC1_0 lab=X}
C {lab_pin.sym} 2100 90 0 1 {name=lXC1_1 lab=VSS}
T {35 pF in all, unity gain near 300 kHz} 2160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 180 0 0 {name=C2 model=cap_cmim w=70u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 150 0 1 {name=lXC2_0 lab=X}
C {lab_pin.sym} 2100 210 0 1 {name=lXC2_1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=C3 model=cap_cmim w=70u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=lXC3_0 lab=X}
C {lab_pin.sym} 2100 330 0 1 {name=lXC3_1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 420 0 0 {name=C4 model=cap_cmim w=70u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=lXC4_0 lab=X}
C {lab_pin.sym} 2100 450 0 1 {name=lXC4_1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 540 0 0 {name=C5 model=cap_cmim w=70u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 510 0 1 {name=lXC5_0 lab=X}
C {lab_pin.sym} 2100 570 0 1 {name=lXC5_1 lab=VSS}
T {output stage} 2520 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 60 0 0 {name=MN5 w=400u l=1u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X as=7.9e-11 ad=7.6e-11 ps=0.0004358 pd=0.0004152 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 30 0 1 {name=lXMN5_0 lab=VDDA}
C {lab_pin.sym} 2500 60 0 0 {name=lXMN5_1 lab=X}
C {lab_pin.sym} 2540 90 0 1 {name=lXMN5_2 lab=VREF}
C {lab_pin.sym} 2540 60 0 1 {name=lXMN5_3 lab=VSS}
T {weak inversion, output pole near 900 kHz into 100 pF} 2580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 180 0 0 {name=MN6 w=13.2u l=7u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=3.168e-12 ad=2.508e-12 ps=2.048e-05 pd=1.548e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 150 0 1 {name=lXMN6_0 lab=VREF}
C {lab_pin.sym} 2500 180 0 0 {name=lXMN6_1 lab=VBN}
C {lab_pin.sym} 2540 210 0 1 {name=lXMN6_2 lab=VSS}
C {lab_pin.sym} 2540 180 0 1 {name=lXMN6_3 lab=VSS}
T {15 uA, short so VBN charges fast} 2580 170 0 0 0.2 0.2 {}
T {sink boost} 2940 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 60 0 0 {name=MN7 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 30 0 1 {name=lXMN7_0 lab=SENSE}
C {lab_pin.sym} 2920 60 0 0 {name=lXMN7_1 lab=X}
C {lab_pin.sym} 2960 90 0 1 {name=lXMN7_2 lab=VREF}
C {lab_pin.sym} 2960 60 0 1 {name=lXMN7_3 lab=VSS}
T {one finger of MN5 with a drain of its own, so MN5's stays on VDDA} 3000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 180 0 0 {name=MP8 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 210 0 1 {name=lXMP8_0 lab=SENSE}
C {lab_pin.sym} 2920 180 0 0 {name=lXMP8_1 lab=SENSE}
C {lab_pin.sym} 2960 150 0 1 {name=lXMP8_2 lab=VDDA}
C {lab_pin.sym} 2960 180 0 1 {name=lXMP8_3 lab=VDDA}
T {0.4 uA} 3000 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 300 0 0 {name=MP9 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 330 0 1 {name=lXMP9_0 lab=COPY}
C {lab_pin.sym} 2920 300 0 0 {name=lXMP9_1 lab=SENSE}
C {lab_pin.sym} 2960 270 0 1 {name=lXMP9_2 lab=VDDA}
C {lab_pin.sym} 2960 300 0 1 {name=lXMP9_3 lab=VDDA}
T {matches MP8} 3000 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 420 0 0 {name=MN8 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 390 0 1 {name=lXMN8_0 lab=COPY}
C {lab_pin.sym} 2920 420 0 0 {name=lXMN8_1 lab=COPY}
C {lab_pin.sym} 2960 450 0 1 {name=lXMN8_2 lab=VSS}
C {lab_pin.sym} 2960 420 0 1 {name=lXMN8_3 lab=VSS}
T {matches MN9} 3000 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 540 0 0 {name=MN9 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 510 0 1 {name=lXMN9_0 lab=BOOST}
C {lab_pin.sym} 2920 540 0 0 {name=lXMN9_1 lab=COPY}
C {lab_pin.sym} 2960 570 0 1 {name=lXMN9_2 lab=VSS}
C {lab_pin.sym} 2960 540 0 1 {name=lXMN9_3 lab=VSS}
T {holds BOOST near VSS while the copy exceeds MP10} 3000 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 660 0 0 {name=MP10 w=2u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 690 0 1 {name=lXMP10_0 lab=BOOST}
C {lab_pin.sym} 2920 660 0 0 {name=lXMP10_1 lab=VBP}
C {lab_pin.sym} 2960 630 0 1 {name=lXMP10_2 lab=VDDA}
C {lab_pin.sym} 2960 660 0 1 {name=lXMP10_3 lab=VDDA}
T {0.23 uA, the boost starts near 60 % of MN5's current} 3000 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 780 0 0 {name=MN10 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 750 0 1 {name=lXMN10_0 lab=BOOST}
C {lab_pin.sym} 2920 780 0 0 {name=lXMN10_1 lab=BOOST}
C {lab_pin.sym} 2960 810 0 1 {name=lXMN10_2 lab=VSS}
C {lab_pin.sym} 2960 780 0 1 {name=lXMN10_3 lab=VSS}
T {small and short, so BOOST stays fast} 3000 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 900 0 0 {name=MN11 w=100u l=0.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 870 0 1 {name=lXMN11_0 lab=VREF}
C {lab_pin.sym} 2920 900 0 0 {name=lXMN11_1 lab=BOOST}
C {lab_pin.sym} 2960 930 0 1 {name=lXMN11_2 lab=VSS}
C {lab_pin.sym} 2960 900 0 1 {name=lXMN11_3 lab=VSS}
T {200 times MN10} 3000 890 0 0 0.2 0.2 {}
T {wire loads} 3360 -40 0 0 0.3 0.3 {}
C {capa.sym} 3360 60 0 0 {name=Cw_TAIL value=20f m=1}
C {lab_pin.sym} 3360 30 0 1 {name=lCw_TAIL_0 lab=TAIL}
C {lab_pin.sym} 3360 90 0 1 {name=lCw_TAIL_1 lab=VSS}
C {capa.sym} 3360 180 0 0 {name=Cw_F1 value=20f m=1}
C {lab_pin.sym} 3360 150 0 1 {name=lCw_F1_0 lab=F1}
C {lab_pin.sym} 3360 210 0 1 {name=lCw_F1_1 lab=VSS}
C {capa.sym} 3360 300 0 0 {name=Cw_F2 value=20f m=1}
C {lab_pin.sym} 3360 270 0 1 {name=lCw_F2_0 lab=F2}
C {lab_pin.sym} 3360 330 0 1 {name=lCw_F2_1 lab=VSS}
C {capa.sym} 3360 420 0 0 {name=Cw_D value=20f m=1}
C {lab_pin.sym} 3360 390 0 1 {name=lCw_D_0 lab=D}
C {lab_pin.sym} 3360 450 0 1 {name=lCw_D_1 lab=VSS}
C {capa.sym} 3360 540 0 0 {name=Cw_X value=20f m=1}
C {lab_pin.sym} 3360 510 0 1 {name=lCw_X_0 lab=X}
C {lab_pin.sym} 3360 570 0 1 {name=lCw_X_1 lab=VSS}
C {capa.sym} 3360 660 0 0 {name=Cw_VREF value=50f m=1}
C {lab_pin.sym} 3360 630 0 1 {name=lCw_VREF_0 lab=VREF}
C {lab_pin.sym} 3360 690 0 1 {name=lCw_VREF_1 lab=VSS}
C {capa.sym} 3360 780 0 0 {name=Cw_SENSE value=10f m=1}
C {lab_pin.sym} 3360 750 0 1 {name=lCw_SENSE_0 lab=SENSE}
C {lab_pin.sym} 3360 810 0 1 {name=lCw_SENSE_1 lab=VSS}
C {capa.sym} 3360 900 0 0 {name=Cw_COPY value=10f m=1}
C {lab_pin.sym} 3360 870 0 1 {name=lCw_COPY_0 lab=COPY}
C {lab_pin.sym} 3360 930 0 1 {name=lCw_COPY_1 lab=VSS}
C {capa.sym} 3360 1020 0 0 {name=Cw_BOOST value=10f m=1}
C {lab_pin.sym} 3360 990 0 1 {name=lCw_BOOST_0 lab=BOOST}
C {lab_pin.sym} 3360 1050 0 1 {name=lCw_BOOST_1 lab=VSS}
