v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5 uA, gm/Id near 3
for offset and noise} 590 -335 0 0 0.2 0.2 {}
T {5 uA} 590 -215 0 0 0.2 0.2 {}
T {5 uA, folding pole far
above the unity-gain
frequency} 590 35 0 0 0.2 0.2 {}
T {10 uA, gm/Id near 4
for offset and noise} 590 185 0 0 0.2 0.2 {}
T {matches MP4} 1150 -335 0 0 0.2 0.2 {}
T {matches MP6} 1150 -215 0 0 0.2 0.2 {}
T {matches MN3} 1150 35 0 0 0.2 0.2 {}
T {matches MN1} 1150 185 0 0 0.2 0.2 {}
T {five bias units, 10 uA} 960 -375 0 0 0.2 0.2 {}
T {MP1, MP2: 1280 um2
for 0.3 mV sigma,
gm/Id near 18. Own
well on TAIL, so VDDA
does not couple
into VIN} 845 -110 0 0 0.18 0.18 {}
T {holds VIN against the
tail swing through 80 kOhm} 170 -85 0 0 0.2 0.2 {}
T {35 pF in all, unity
gain near 300 kHz} 1612 50 0 0 0.2 0.2 {}
T {weak inversion, output pole
near 900 kHz into 100 pF} 1770 -260 0 0 0.2 0.2 {}
T {15 uA, short so
VBN charges fast} 1790 250 0 0 0.2 0.2 {}
T {200 times MN10} 2020 250 0 0 0.2 0.2 {}
T {one finger of MN5
with a drain of its
own, so MN5's
stays on VDDA} 2330 -5 0 0 0.2 0.2 {}
T {0.4 uA} 2335 -255 0 0 0.2 0.2 {}
T {matches MP8} 2535 -255 0 0 0.2 0.2 {}
T {0.23 uA, the boost starts
near 60 % of MN5's current} 2735 -255 0 0 0.2 0.2 {}
T {matches MN9} 2560 255 0 0 0.2 0.2 {}
T {holds BOOST near
VSS while the copy
exceeds MP10} 2760 255 0 0 0.2 0.2 {}
T {small and short,
so BOOST stays fast} 2960 255 0 0 0.2 0.2 {}
T {wire loads} 3190 -20 0 0 0.3 0.3 {}
T {bgr_ota: folded-cascode follower with a source-follower output and a sink boost} 0 -600 0 0 0.4 0.4 {}
T {The sink boost keeps MN5 conducting when VREF has to fall faster than MN6 alone can pull it. Once MN7, a replica finger of MN5,
carries less than MP10's current, MN11 sinks 200 times the difference.} 0 -550 0 0 0.25 0.25 {}
N 0 -100 150 -100 {}
N 150 -100 150 -30 {}
N 150 30 150 320 {}
N 420 -420 420 -350 {}
N 420 -320 460 -320 {}
N 460 -420 460 -320 {}
N 420 -290 420 -230 {}
N 420 -200 520 -200 {}
N 420 -170 420 -100 {}
N 420 -100 420 30 {}
N 420 60 520 60 {}
N 420 90 420 130 {}
N 420 130 420 170 {}
N 420 230 420 320 {}
N 420 200 460 200 {}
N 460 200 460 320 {}
N 340 -320 380 -320 {}
N 340 -200 380 -200 {}
N 340 60 380 60 {}
N 340 200 380 200 {}
N 1380 -420 1380 -350 {}
N 1340 -320 1380 -320 {}
N 1340 -420 1340 -320 {}
N 1380 -290 1380 -230 {}
N 1280 -200 1380 -200 {}
N 1380 -170 1380 -100 {}
N 1380 -100 1380 30 {}
N 1280 60 1380 60 {}
N 1380 90 1380 130 {}
N 1380 130 1380 170 {}
N 1380 230 1380 320 {}
N 1340 200 1380 200 {}
N 1340 200 1340 320 {}
N 1420 -320 1460 -320 {}
N 1420 -200 1460 -200 {}
N 1420 60 1460 60 {}
N 1420 200 1460 200 {}
N 910 -420 910 -350 {}
N 910 -320 950 -320 {}
N 950 -420 950 -320 {}
N 840 -320 870 -320 {}
N 750 -180 780 -180 {}
N 1040 -180 1070 -180 {}
N 820 -250 820 -210 {}
N 820 -250 850 -250 {}
N 850 -250 910 -250 {}
N 910 -250 970 -250 {}
N 970 -250 1000 -250 {}
N 1000 -250 1000 -210 {}
N 910 -290 910 -250 {}
N 820 -180 850 -180 {}
N 850 -250 850 -180 {}
N 970 -180 1000 -180 {}
N 970 -250 970 -180 {}
N 820 -150 820 130 {}
N 420 130 820 130 {}
N 1000 -150 1000 130 {}
N 1000 130 1380 130 {}
N 420 -100 500 -100 {}
N 1380 -100 1600 -100 {}
N 1600 -100 1700 -100 {}
N 1600 -100 1600 -30 {}
N 1600 30 1600 320 {}
N 1740 -420 1740 -130 {}
N 1740 -100 1830 -100 {}
N 1740 -70 1740 0 {}
N 1740 0 1740 170 {}
N 1740 230 1740 320 {}
N 1740 200 1780 200 {}
N 1780 200 1780 320 {}
N 1660 200 1700 200 {}
N 1740 0 1970 0 {}
N 1970 0 1970 170 {}
N 1970 230 1970 320 {}
N 1970 200 2010 200 {}
N 2010 200 2010 320 {}
N 1890 200 1930 200 {}
N 1970 0 2100 0 {}
N 2240 -100 2280 -100 {}
N 2320 -100 2410 -100 {}
N 2320 -70 2320 -40 {}
N 2320 -200 2320 -130 {}
N 2320 -240 2320 -200 {}
N 2320 -270 2320 -240 {}
N 2260 -300 2280 -300 {}
N 2260 -300 2260 -240 {}
N 2260 -240 2320 -240 {}
N 2320 -200 2450 -200 {}
N 2450 -300 2450 -200 {}
N 2450 -300 2480 -300 {}
N 2320 -420 2320 -330 {}
N 2320 -300 2360 -300 {}
N 2360 -420 2360 -300 {}
N 2520 -420 2520 -330 {}
N 2520 -300 2560 -300 {}
N 2560 -420 2560 -300 {}
N 2720 -420 2720 -330 {}
N 2720 -300 2760 -300 {}
N 2760 -420 2760 -300 {}
N 2520 230 2520 320 {}
N 2520 200 2550 200 {}
N 2550 200 2550 320 {}
N 2720 230 2720 320 {}
N 2720 200 2750 200 {}
N 2750 200 2750 320 {}
N 2920 230 2920 320 {}
N 2920 200 2950 200 {}
N 2950 200 2950 320 {}
N 2520 -270 2520 40 {}
N 2520 40 2520 90 {}
N 2520 90 2520 170 {}
N 2460 200 2480 200 {}
N 2460 90 2460 200 {}
N 2460 90 2520 90 {}
N 2520 40 2660 40 {}
N 2660 40 2660 200 {}
N 2660 200 2680 200 {}
N 2640 -300 2680 -300 {}
N 2720 -270 2720 0 {}
N 2720 0 2720 170 {}
N 2720 0 2920 0 {}
N 2920 0 2920 90 {}
N 2920 90 2920 170 {}
N 2860 200 2880 200 {}
N 2860 90 2860 200 {}
N 2860 90 2920 90 {}
N 3200 40 3200 70 {}
N 3200 130 3200 320 {}
N 3300 40 3300 70 {}
N 3300 130 3300 320 {}
N 3400 40 3400 70 {}
N 3400 130 3400 320 {}
N 3500 40 3500 70 {}
N 3500 130 3500 320 {}
N 3600 40 3600 70 {}
N 3600 130 3600 320 {}
N 3700 40 3700 70 {}
N 3700 130 3700 320 {}
N 3800 40 3800 70 {}
N 3800 130 3800 320 {}
N 3900 40 3900 70 {}
N 3900 130 3900 320 {}
N 4000 40 4000 70 {}
N 4000 130 4000 320 {}
N 2720 -420 2760 -420 {}
N 3900 320 4000 320 {}
N 0 320 150 320 {}
N 0 -420 420 -420 {}
N 420 -420 460 -420 {}
N 150 320 420 320 {}
N 420 320 460 320 {}
N 1340 -420 1380 -420 {}
N 950 -420 1340 -420 {}
N 1340 320 1380 320 {}
N 460 320 1340 320 {}
N 460 -420 910 -420 {}
N 910 -420 950 -420 {}
N 1380 320 1600 320 {}
N 1380 -420 1740 -420 {}
N 1600 320 1740 320 {}
N 1740 320 1780 320 {}
N 1780 320 1970 320 {}
N 1970 320 2010 320 {}
N 1740 -420 2320 -420 {}
N 2320 -420 2360 -420 {}
N 2360 -420 2520 -420 {}
N 2520 -420 2560 -420 {}
N 2560 -420 2720 -420 {}
N 2010 320 2520 320 {}
N 2520 320 2550 320 {}
N 2550 320 2720 320 {}
N 2720 320 2750 320 {}
N 2750 320 2920 320 {}
N 2920 320 2950 320 {}
N 2950 320 3200 320 {}
N 3200 320 3300 320 {}
N 3300 320 3400 320 {}
N 3400 320 3500 320 {}
N 3500 320 3600 320 {}
N 3600 320 3700 320 {}
N 3700 320 3800 320 {}
N 3800 320 3900 320 {}
C {iopin.sym} 0 -420 0 1 {name=p42 lab=VDDA}
C {iopin.sym} 0 320 0 1 {name=p43 lab=VSS}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=VIN}
C {iopin.sym} 1070 -180 0 0 {name=p16 lab=VFB}
C {iopin.sym} 2100 0 0 0 {name=p25 lab=VREF}
C {iopin.sym} 840 -320 0 1 {name=p14 lab=VBP}
C {iopin.sym} 340 -200 0 1 {name=p5 lab=VBPC}
C {iopin.sym} 340 200 0 1 {name=p7 lab=VBN}
C {iopin.sym} 340 60 0 1 {name=p6 lab=VBNC}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C[7:6] model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=MP4 w=16u l=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP6 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN3 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN1 w=35u l=28u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=7.7e-12 ad=6.65e-12 ps=4.64e-05 pd=3.88e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -200 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -320 0 0 {name=l4 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -320 0 1 {name=MP5 w=16u l=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 1 {name=MP7 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 60 0 1 {name=MN4 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 1 {name=MN2 w=35u l=28u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=7.7e-12 ad=6.65e-12 ps=4.64e-05 pd=3.88e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 -200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 60 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -320 0 1 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 1460 -200 0 1 {name=l11 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1460 60 0 1 {name=l12 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1460 200 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 890 -320 0 0 {name=MP0 w=20u l=8u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X as=4.4e-12 ad=4.4e-12 ps=2.62e-05 pd=2.62e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -180 0 0 {name=MP1 w=320u l=4u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=6.68e-11 ad=6.08e-11 ps=0.0003667 pd=0.0003261 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -180 0 1 {name=MP2 w=320u l=4u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X as=6.68e-11 ad=6.08e-11 ps=0.0003667 pd=0.0003261 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 750 -180 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 910 -250 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 560 130 0 1 {name=l18 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1240 130 0 1 {name=l19 sig_type=std_logic lab=F2}
C {lab_pin.sym} 500 -100 0 1 {name=l20 sig_type=std_logic lab=D}
C {lab_pin.sym} 1520 -100 0 1 {name=l21 sig_type=std_logic lab=X}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C[5:1] model=cap_cmim w=70u l=67u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -100 0 0 {name=MN5 w=400u l=1u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X as=7.9e-11 ad=7.6e-11 ps=0.0004358 pd=0.0004152 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 200 0 0 {name=MN6 w=13.2u l=7u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=3.168e-12 ad=2.508e-12 ps=2.048e-05 pd=1.548e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 200 0 0 {name=MN11 w=100u l=0.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1830 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 200 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1890 200 0 0 {name=l24 sig_type=std_logic lab=BOOST}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -100 0 0 {name=MN7 w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -300 0 0 {name=MP8 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=MP9 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=MN8 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 200 0 0 {name=MN9 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -300 0 0 {name=MP10 w=2u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 200 0 0 {name=MN10 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2240 -100 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 2410 -100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -40 0 1 {name=l28 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2360 -200 0 1 {name=l29 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2570 40 0 1 {name=l30 sig_type=std_logic lab=COPY}
C {lab_pin.sym} 2640 -300 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2790 0 0 1 {name=l32 sig_type=std_logic lab=BOOST}
C {capa.sym} 3200 100 0 0 {name=Cw_TAIL value=20f m=1}
C {lab_pin.sym} 3200 40 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {capa.sym} 3300 100 0 0 {name=Cw_F1 value=20f m=1}
C {lab_pin.sym} 3300 40 0 1 {name=l34 sig_type=std_logic lab=F1}
C {capa.sym} 3400 100 0 0 {name=Cw_F2 value=20f m=1}
C {lab_pin.sym} 3400 40 0 1 {name=l35 sig_type=std_logic lab=F2}
C {capa.sym} 3500 100 0 0 {name=Cw_D value=20f m=1}
C {lab_pin.sym} 3500 40 0 1 {name=l36 sig_type=std_logic lab=D}
C {capa.sym} 3600 100 0 0 {name=Cw_X value=20f m=1}
C {lab_pin.sym} 3600 40 0 1 {name=l37 sig_type=std_logic lab=X}
C {capa.sym} 3700 100 0 0 {name=Cw_VREF value=50f m=1}
C {lab_pin.sym} 3700 40 0 1 {name=l38 sig_type=std_logic lab=VREF}
C {capa.sym} 3800 100 0 0 {name=Cw_SENSE value=10f m=1}
C {lab_pin.sym} 3800 40 0 1 {name=l39 sig_type=std_logic lab=SENSE}
C {capa.sym} 3900 100 0 0 {name=Cw_COPY value=10f m=1}
C {lab_pin.sym} 3900 40 0 1 {name=l40 sig_type=std_logic lab=COPY}
C {capa.sym} 4000 100 0 0 {name=Cw_BOOST value=10f m=1}
C {lab_pin.sym} 4000 40 0 1 {name=l41 sig_type=std_logic lab=BOOST}
C {title.sym} 0 440 0 0 {name=l0 author="Baitrim"}
