v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 units a half,
1320 um2, 150 kOhm} -360 -90 0 0 0.2 0.2 {}
T {matches the upper half} -360 130 0 0 0.2 0.2 {}
T {weak, about 20 ns
to turn the switch on} 480 -220 0 0 0.2 0.2 {}
T {strong, about 1 ns
to turn it off} 480 150 0 0 0.2 0.2 {}
T {as MPH} 1030 -220 0 0 0.2 0.2 {}
T {as MNH} 1030 150 0 0 0.2 0.2 {}
T {passes VBG, the follower
input draws no current} 1530 -150 0 0 0.2 0.2 {}
T {passes the 0.6 V tap} 1240 180 0 0 0.2 0.2 {}
T {bgr_range: output range divider and break-before-make tap switch} -500 -380 0 0 0.4 0.4 {}
T {SEL high passes VBG (1.200 V) to VIN, SEL_B high passes the 0.600 V tap. Each driver turns its switch off fast and on slowly.} -500 -330 0 0 0.25 0.25 {}
N 970 -250 1010 -250 {}
N 1090 300 1640 300 {}
N -500 -110 -500 -90 {}
N -500 -30 -500 -10 {}
N -500 110 -500 130 {}
N -500 190 -500 210 {}
N 420 -250 420 -180 {}
N 420 -150 460 -150 {}
N 460 -250 460 -150 {}
N 420 130 420 300 {}
N 420 100 460 100 {}
N 460 100 460 300 {}
N 340 -150 380 -150 {}
N 340 -150 340 -20 {}
N 340 -20 340 100 {}
N 340 100 380 100 {}
N 240 -20 340 -20 {}
N 420 -120 420 -20 {}
N 420 -20 420 70 {}
N 420 -20 540 -20 {}
N 540 -20 580 -20 {}
N 540 -20 540 70 {}
N 540 130 540 300 {}
N 970 -250 970 -180 {}
N 970 -150 1010 -150 {}
N 1010 -250 1010 -150 {}
N 970 130 970 300 {}
N 970 100 1010 100 {}
N 1010 100 1010 300 {}
N 890 -150 930 -150 {}
N 890 -150 890 -20 {}
N 890 -20 890 100 {}
N 890 100 930 100 {}
N 790 -20 890 -20 {}
N 970 -120 970 -20 {}
N 970 -20 970 70 {}
N 970 -20 1090 -20 {}
N 1090 -20 1130 -20 {}
N 1090 -20 1090 70 {}
N 1090 130 1090 300 {}
N 1340 -120 1380 -120 {}
N 1340 120 1380 120 {}
N 1420 -200 1420 -150 {}
N 1420 60 1420 90 {}
N 1420 -120 1460 -120 {}
N 1420 120 1460 120 {}
N 1420 -90 1420 0 {}
N 1420 0 1540 0 {}
N 1540 0 1640 0 {}
N 1640 0 1760 0 {}
N 1420 150 1420 200 {}
N 1420 200 1540 200 {}
N 1540 0 1540 200 {}
N 1640 0 1640 70 {}
N 1640 130 1640 300 {}
N 100 -250 420 -250 {}
N 420 -250 460 -250 {}
N 100 300 420 300 {}
N 420 300 460 300 {}
N 460 300 540 300 {}
N 460 -250 970 -250 {}
N 540 300 970 300 {}
N 970 300 1010 300 {}
N 1010 300 1090 300 {}
C {iopin.sym} 100 -250 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 100 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1420 -200 0 0 {name=p13 lab=VBG}
C {iopin.sym} 1760 0 0 0 {name=p17 lab=VIN}
C {iopin.sym} 240 -20 0 1 {name=p7 lab=SEL}
C {iopin.sym} 790 -20 0 1 {name=p9 lab=SEL_B}
C {sg13g2_pr/rppd.sym} -500 -60 0 0 {name=RH[0:15] w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -500 160 0 0 {name=RL[0:15] w=1.5u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -110 0 1 {name=l3 sig_type=std_logic lab=VBG,H[1:15]}
C {lab_pin.sym} -500 -10 0 1 {name=l4 sig_type=std_logic lab=H[1:15],TAP}
C {lab_pin.sym} -500 110 0 1 {name=l5 sig_type=std_logic lab=TAP,T[1:15]}
C {lab_pin.sym} -500 210 0 1 {name=l6 sig_type=std_logic lab=T[1:15],VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=MPH w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MNH w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -20 0 1 {name=l8 sig_type=std_logic lab=GH}
C {capa.sym} 540 100 0 0 {name=Cw_gh value=20f m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -150 0 0 {name=MPL w=1u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 100 0 0 {name=MNL w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1130 -20 0 1 {name=l10 sig_type=std_logic lab=GL}
C {capa.sym} 1090 100 0 0 {name=Cw_gl value=20f m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -120 0 0 {name=MSH w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 120 0 0 {name=MSL w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 -120 0 0 {name=l11 sig_type=std_logic lab=GH}
C {lab_pin.sym} 1340 120 0 0 {name=l12 sig_type=std_logic lab=GL}
C {lab_pin.sym} 1420 60 0 1 {name=l14 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1460 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {capa.sym} 1640 100 0 0 {name=Cw_vin value=30f m=1}
C {title.sym} -500 420 0 0 {name=l0 author="Baitrim"}
