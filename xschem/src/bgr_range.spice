* Output range divider and break-before-make tap switch
.subckt bgr_range VDDA VSS VBG VIN SEL SEL_B

* 2:1 divider
XRH0 VBG H1 VSS rppd w=1.5u l=55u b=0 ; 16 units a half, 1320 um2, 150 kOhm
XRH1 H1 H2 VSS rppd w=1.5u l=55u b=0
XRH2 H2 H3 VSS rppd w=1.5u l=55u b=0
XRH3 H3 H4 VSS rppd w=1.5u l=55u b=0
XRH4 H4 H5 VSS rppd w=1.5u l=55u b=0
XRH5 H5 H6 VSS rppd w=1.5u l=55u b=0
XRH6 H6 H7 VSS rppd w=1.5u l=55u b=0
XRH7 H7 H8 VSS rppd w=1.5u l=55u b=0
XRH8 H8 H9 VSS rppd w=1.5u l=55u b=0
XRH9 H9 H10 VSS rppd w=1.5u l=55u b=0
XRH10 H10 H11 VSS rppd w=1.5u l=55u b=0
XRH11 H11 H12 VSS rppd w=1.5u l=55u b=0
XRH12 H12 H13 VSS rppd w=1.5u l=55u b=0
XRH13 H13 H14 VSS rppd w=1.5u l=55u b=0
XRH14 H14 H15 VSS rppd w=1.5u l=55u b=0
XRH15 H15 TAP VSS rppd w=1.5u l=55u b=0
XRL0 TAP T1 VSS rppd w=1.5u l=55u b=0 ; matches the upper half
XRL1 T1 T2 VSS rppd w=1.5u l=55u b=0
XRL2 T2 T3 VSS rppd w=1.5u l=55u b=0
XRL3 T3 T4 VSS rppd w=1.5u l=55u b=0
XRL4 T4 T5 VSS rppd w=1.5u l=55u b=0
XRL5 T5 T6 VSS rppd w=1.5u l=55u b=0
XRL6 T6 T7 VSS rppd w=1.5u l=55u b=0
XRL7 T7 T8 VSS rppd w=1.5u l=55u b=0
XRL8 T8 T9 VSS rppd w=1.5u l=55u b=0
XRL9 T9 T10 VSS rppd w=1.5u l=55u b=0
XRL10 T10 T11 VSS rppd w=1.5u l=55u b=0
XRL11 T11 T12 VSS rppd w=1.5u l=55u b=0
XRL12 T12 T13 VSS rppd w=1.5u l=55u b=0
XRL13 T13 T14 VSS rppd w=1.5u l=55u b=0
XRL14 T14 T15 VSS rppd w=1.5u l=55u b=0
XRL15 T15 VSS VSS rppd w=1.5u l=55u b=0

* gate drivers, slow to turn on and fast to turn off
XMPH GH SEL VDDA VDDA sg13_hv_pmos w=1u l=20u ng=1 ; weak, about 20 ns to turn the switch on
XMNH GH SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; strong, about 1 ns to turn it off
XMPL GL SEL_B VDDA VDDA sg13_hv_pmos w=1u l=20u ng=1 ; as MPH
XMNL GL SEL_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; as MNH

* tap switches
XMSH VBG GH VIN VSS sg13_hv_nmos w=2u l=1u ng=1 ; passes VBG, the follower input draws no current
XMSL TAP GL VIN VSS sg13_hv_nmos w=2u l=1u ng=1 ; passes the 0.6 V tap

* wire loads
Cw_gh GH VSS 20f
Cw_gl GL VSS 20f
Cw_vin VIN VSS 30f
.ends
