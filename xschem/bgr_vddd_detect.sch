v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire loads} 2040 -20 0 0 0.3 0.3 {}
T {bgr_vddd_detect: supply detector} 0 -600 0 0 0.4 0.4 {}
T {FRC is high while VDDD is low and forces the shifters to the reset pattern. POR_N holds the latches in reset until both supplies are up.} 0 -550 0 0 0.25 0.25 {}
T {VDDD sense} 160 -500 0 0 0.3 0.3 {}
T {hysteresis} 400 -500 0 0 0.3 0.3 {}
T {FRC buffer} 620 -500 0 0 0.3 0.3 {}
T {VDDA sense on VDDD} 1220 -500 0 0 0.3 0.3 {}
T {POR_N} 1520 -500 0 0 0.3 0.3 {}
T {0.6 uA at tt, ss and ff,
0.94 uA at sf} 240 -240 0 0 0.2 0.2 {}
T {sinks 1.2 uA at 0.64 V fast_hot,
0.84 V slow_cold} 240 160 0 0 0.2 0.2 {}
T {doubles the load until
release, 60 to 80 mV} 500 -330 0 0 0.2 0.2 {}
T {0.2 pF of
force gates} 890 -240 0 0 0.2 0.2 {}
T {weak, high only while
VDDA is below about 0.7 V} 1340 -240 0 0 0.2 0.2 {}
T {in series with MP3,
twice its width} 1630 -330 0 0 0.2 0.2 {}
N 220 -440 220 -330 {}
N 220 -300 260 -300 {}
N 260 -440 260 -300 {}
N 140 -300 180 -300 {}
N 220 130 220 300 {}
N 220 100 260 100 {}
N 260 100 260 300 {}
N 140 100 180 100 {}
N 220 -270 220 -100 {}
N 220 -100 220 70 {}
N 440 -440 440 -330 {}
N 440 -300 480 -300 {}
N 480 -440 480 -300 {}
N 360 -300 400 -300 {}
N 440 -270 440 -200 {}
N 440 -170 480 -170 {}
N 360 -170 400 -170 {}
N 440 -140 440 -100 {}
N 220 -100 440 -100 {}
N 440 -100 600 -100 {}
N 670 -440 670 -330 {}
N 670 -300 710 -300 {}
N 710 -440 710 -300 {}
N 670 130 670 300 {}
N 670 100 710 100 {}
N 710 100 710 300 {}
N 600 -300 630 -300 {}
N 600 -300 600 -100 {}
N 600 -100 600 100 {}
N 600 100 630 100 {}
N 670 -270 670 -100 {}
N 670 -100 670 70 {}
N 670 -100 800 -100 {}
N 870 -440 870 -330 {}
N 870 -300 910 -300 {}
N 910 -440 910 -300 {}
N 870 130 870 300 {}
N 870 100 910 100 {}
N 910 100 910 300 {}
N 800 -300 830 -300 {}
N 800 -300 800 -100 {}
N 800 -100 800 100 {}
N 800 100 830 100 {}
N 870 -270 870 -100 {}
N 870 -100 870 70 {}
N 870 -100 1000 -100 {}
N 870 -440 910 -440 {}
N 1320 -400 1320 -330 {}
N 1320 -300 1360 -300 {}
N 1360 -400 1360 -300 {}
N 1320 130 1320 300 {}
N 1320 100 1360 100 {}
N 1360 100 1360 300 {}
N 1250 -300 1280 -300 {}
N 1250 -300 1250 -100 {}
N 1250 -100 1250 100 {}
N 1250 100 1280 100 {}
N 1320 -270 1320 -100 {}
N 1320 -100 1320 70 {}
N 1200 -100 1250 -100 {}
N 1320 -100 1420 -100 {}
N 1420 -300 1420 -100 {}
N 1420 -300 1530 -300 {}
N 1570 -400 1570 -330 {}
N 1570 -300 1610 -300 {}
N 1610 -400 1610 -300 {}
N 1570 -270 1570 -200 {}
N 1570 -170 1610 -170 {}
N 1570 130 1570 300 {}
N 1570 100 1610 100 {}
N 1610 100 1610 300 {}
N 1770 130 1770 300 {}
N 1770 100 1810 100 {}
N 1810 100 1810 300 {}
N 1500 -170 1530 -170 {}
N 1500 -170 1500 100 {}
N 1500 100 1530 100 {}
N 1570 -140 1570 0 {}
N 1570 0 1570 70 {}
N 1570 0 1770 0 {}
N 1770 0 1770 70 {}
N 1770 0 1880 0 {}
N 1690 100 1730 100 {}
N 1570 -400 1610 -400 {}
N 2050 40 2050 70 {}
N 2050 130 2050 300 {}
N 2150 40 2150 70 {}
N 2150 130 2150 300 {}
N 2250 40 2250 70 {}
N 2250 130 2250 300 {}
N 2350 40 2350 70 {}
N 2350 130 2350 300 {}
N 2250 300 2350 300 {}
N 0 -440 220 -440 {}
N 220 -440 260 -440 {}
N 0 300 220 300 {}
N 220 300 260 300 {}
N 260 -440 440 -440 {}
N 440 -440 480 -440 {}
N 480 -440 670 -440 {}
N 670 -440 710 -440 {}
N 260 300 670 300 {}
N 670 300 710 300 {}
N 710 -440 870 -440 {}
N 710 300 870 300 {}
N 870 300 910 300 {}
N 1200 -400 1320 -400 {}
N 1320 -400 1360 -400 {}
N 910 300 1320 300 {}
N 1320 300 1360 300 {}
N 1360 -400 1570 -400 {}
N 1360 300 1570 300 {}
N 1570 300 1610 300 {}
N 1610 300 1770 300 {}
N 1770 300 1810 300 {}
N 1810 300 2050 300 {}
N 2050 300 2150 300 {}
N 2150 300 2250 300 {}
C {iopin.sym} 0 -440 0 1 {name=p9 lab=VDDA}
C {iopin.sym} 1200 -400 0 1 {name=p16 lab=VDDD}
C {iopin.sym} 0 300 0 1 {name=p21 lab=VSS}
C {iopin.sym} 1000 -100 0 0 {name=p8 lab=FRC}
C {iopin.sym} 1880 0 0 0 {name=p14 lab=POR_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MLD w=0.3u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 -300 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MIN w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 100 0 0 {name=l2 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -300 0 0 {name=MLH w=0.3u l=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -170 0 0 {name=MSH w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 -170 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 360 -170 0 0 {name=l5 sig_type=std_logic lab=FRC_B}
C {lab_pin.sym} 300 -100 0 1 {name=l6 sig_type=std_logic lab=DET}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -300 0 0 {name=MP1 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 100 0 0 {name=MN1 w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -100 0 1 {name=l7 sig_type=std_logic lab=FRC_B}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -300 0 0 {name=MP2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 100 0 0 {name=MN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MP5 w=0.3u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MN5 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 -100 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 -100 0 1 {name=l11 sig_type=std_logic lab=VAL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -300 0 0 {name=MP6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -170 0 0 {name=MP3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1610 -170 0 1 {name=l12 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 100 0 0 {name=MN3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 100 0 0 {name=MN4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 -170 0 0 {name=l13 sig_type=std_logic lab=FRC}
C {lab_pin.sym} 1690 100 0 0 {name=l15 sig_type=std_logic lab=VAL}
C {capa.sym} 2050 100 0 0 {name=Cw_DET value=2f m=1}
C {lab_pin.sym} 2050 40 0 1 {name=l17 sig_type=std_logic lab=DET}
C {capa.sym} 2150 100 0 0 {name=Cw_FRC_B value=2f m=1}
C {lab_pin.sym} 2150 40 0 1 {name=l18 sig_type=std_logic lab=FRC_B}
C {capa.sym} 2250 100 0 0 {name=Cw_POR_N value=5f m=1}
C {lab_pin.sym} 2250 40 0 1 {name=l19 sig_type=std_logic lab=POR_N}
C {capa.sym} 2350 100 0 0 {name=Cw_VAL value=2f m=1}
C {lab_pin.sym} 2350 40 0 1 {name=l20 sig_type=std_logic lab=VAL}
C {title.sym} 0 420 0 0 {name=l0 author="Baitrim"}
