* Brokaw core: npn array, R, R_PTAT with its ladder, cascoded mirror and collector cascodes
* typed out by tools/gen_bgr_core.py, edit the script
* Self-heating is off in the npn instances: at a few uA it is below 0.1 K, and
* with it on the temperature sweeps stall at -40 C.
* This cell is drawn (layout/bgr_core.py); the extraction brings its wire loads.
.subckt bgr_core VDDA VSS VBG VB PG PC N2 VCASN IPTAT L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10

* npn pair and third branch
XQ1_0 C1 VB E1 VSS npn13G2 Nx=1 selft=0 ; 32 units, 8:1 against Q2
XQ1_1 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_2 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_3 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_4 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_5 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_6 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_7 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_8 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_9 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_10 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_11 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_12 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_13 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_14 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_15 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_16 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_17 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_18 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_19 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_20 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_21 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_22 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_23 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_24 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_25 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_26 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_27 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_28 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_29 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_30 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1_31 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ2_0 C2 VB X VSS npn13G2 Nx=1 selft=0 ; 4 units
XQ2_1 C2 VB X VSS npn13G2 Nx=1 selft=0
XQ2_2 C2 VB X VSS npn13G2 Nx=1 selft=0
XQ2_3 C2 VB X VSS npn13G2 Nx=1 selft=0
XQ3_0 C3 VB X VSS npn13G2 Nx=1 selft=0 ; half of Q2, 4.7 uA for the bias
XQ3_1 C3 VB X VSS npn13G2 Nx=1 selft=0

* R
XRR0 E1 R_1 VSS rppd w=2u l=7.2u b=0 ; 6 units, 5.8 kOhm
XRR1 R_1 R_2 VSS rppd w=2u l=7.2u b=0
XRR2 R_2 R_3 VSS rppd w=2u l=7.2u b=0
XRR3 R_3 R_4 VSS rppd w=2u l=7.2u b=0
XRR4 R_4 R_5 VSS rppd w=2u l=7.2u b=0
XRR5 R_5 X VSS rppd w=2u l=7.2u b=0

* R_PTAT fixed part
XRP0 X P_1 VSS rppd w=2u l=7.2u b=0 ; 13.25 units, with the ladder 14.8 kOhm at code 64
XRP1 P_1 P_2 VSS rppd w=2u l=7.2u b=0
XRP2 P_2 P_3 VSS rppd w=2u l=7.2u b=0
XRP3 P_3 P_4 VSS rppd w=2u l=7.2u b=0
XRP4 P_4 P_5 VSS rppd w=2u l=7.2u b=0
XRP5 P_5 P_6 VSS rppd w=2u l=7.2u b=0
XRP6 P_6 P_7 VSS rppd w=2u l=7.2u b=0
XRP7 P_7 P_8 VSS rppd w=2u l=7.2u b=0
XRP8 P_8 P_9 VSS rppd w=2u l=7.2u b=0
XRP9 P_9 P_10 VSS rppd w=2u l=7.2u b=0
XRP10 P_10 P_11 VSS rppd w=2u l=7.2u b=0
XRP11 P_11 P_12 VSS rppd w=2u l=7.2u b=0
XRP12 P_12 PQ VSS rppd w=2u l=7.2u b=0
XRPQ0 PQ L0 VSS rppd w=2u l=7.2u b=0
XRPQ1 PQ L0 VSS rppd w=2u l=7.2u b=0
XRPQ2 PQ L0 VSS rppd w=2u l=7.2u b=0
XRPQ3 PQ L0 VSS rppd w=2u l=7.2u b=0

* trim ladder
XRMSB00 L0 L1 VSS rppd w=2u l=7.2u b=0 ; 16 LSB
XRMSB01 L0 L1 VSS rppd w=2u l=7.2u b=0
XRMSB10 L1 L2 VSS rppd w=2u l=7.2u b=0 ; 16 LSB
XRMSB11 L1 L2 VSS rppd w=2u l=7.2u b=0
XRMSB20 L2 L3 VSS rppd w=2u l=7.2u b=0 ; 16 LSB
XRMSB21 L2 L3 VSS rppd w=2u l=7.2u b=0
XRMSB30 L3 L4 VSS rppd w=2u l=7.2u b=0 ; 16 LSB
XRMSB31 L3 L4 VSS rppd w=2u l=7.2u b=0
XRMSB40 L4 L5 VSS rppd w=2u l=7.2u b=0 ; 16 LSB
XRMSB41 L4 L5 VSS rppd w=2u l=7.2u b=0
XRMSB50 L5 L6 VSS rppd w=2u l=7.2u b=0 ; 16 LSB
XRMSB51 L5 L6 VSS rppd w=2u l=7.2u b=0
XRMSB60 L6 L7 VSS rppd w=2u l=7.2u b=0 ; 16 LSB
XRMSB61 L6 L7 VSS rppd w=2u l=7.2u b=0
XRBIT30 L7 L8 VSS rppd w=2u l=7.2u b=0 ; 8 LSB
XRBIT31 L7 L8 VSS rppd w=2u l=7.2u b=0
XRBIT32 L7 L8 VSS rppd w=2u l=7.2u b=0
XRBIT33 L7 L8 VSS rppd w=2u l=7.2u b=0
XRBIT20 L8 L9 VSS rppd w=2u l=7.2u b=0 ; 4 LSB
XRBIT21 L8 L9 VSS rppd w=2u l=7.2u b=0
XRBIT22 L8 L9 VSS rppd w=2u l=7.2u b=0
XRBIT23 L8 L9 VSS rppd w=2u l=7.2u b=0
XRBIT24 L8 L9 VSS rppd w=2u l=7.2u b=0
XRBIT25 L8 L9 VSS rppd w=2u l=7.2u b=0
XRBIT26 L8 L9 VSS rppd w=2u l=7.2u b=0
XRBIT27 L8 L9 VSS rppd w=2u l=7.2u b=0
XRBIT10 L9 L10 VSS rppd w=2u l=7.2u b=0 ; 2 LSB
XRBIT11 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT12 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT13 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT14 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT15 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT16 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT17 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT18 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT19 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT110 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT111 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT112 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT113 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT114 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT115 L9 L10 VSS rppd w=2u l=7.2u b=0
XRBIT00 L10 VSS VSS rppd w=2u l=7.2u b=0 ; 1 LSB
XRBIT01 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT02 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT03 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT04 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT05 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT06 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT07 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT08 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT09 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT010 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT011 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT012 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT013 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT014 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT015 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT016 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT017 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT018 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT019 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT020 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT021 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT022 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT023 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT024 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT025 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT026 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT027 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT028 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT029 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT030 L10 VSS VSS rppd w=2u l=7.2u b=0
XRBIT031 L10 VSS VSS rppd w=2u l=7.2u b=0

* cascoded PMOS mirror
XMP1 M1 PG VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9 ; 540 um2 for 0.2% match, 0.15 V overdrive at 9.5 uA
XMP1C PG PC M1 VDDA sg13_hv_pmos w=90u l=2u ng=9 ; low VSG keeps MP1 saturated
XMP2 M2 PG VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9 ; matches MP1
XMP2C N2 PC M2 VDDA sg13_hv_pmos w=90u l=2u ng=9 ; matches MP1C
XMP4 M4 PG VDDA VDDA sg13_hv_pmos w=30u l=6u ng=3 ; one third of the branch for the cascode bias
XMP4C VCASN PC M4 VDDA sg13_hv_pmos w=30u l=2u ng=3 ; matches MP4

* collector cascodes
XMNB VCASN VCASN VBG VSS sg13_hv_nmos w=4u l=2u ng=1 ; same current density as MN1 to MN3, so collectors sit at VBG
XMN1 PC VCASN C1 VSS sg13_hv_nmos w=12u l=2u ng=2 ; holds VCE1 near 0.8 V at any VDDA
XMN2 N2 VCASN C2 VSS sg13_hv_nmos w=12u l=2u ng=2 ; matches MN1, so VCE2 equals VCE1
XMN3 IPTAT VCASN C3 VSS sg13_hv_nmos w=6u l=2u ng=1 ; passes the Q3 current to the bias
.ends
