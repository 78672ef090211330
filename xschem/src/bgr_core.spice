* Brokaw core with NMOS collector cascodes, R_PTAT ladder and base divider
* typed out by tools/gen_bgr_core.py, edit the script
* Self-heating is off in the npn instances: at a few uA it is below 0.1 K, and
* with it on the temperature sweeps stall at -40 C.
.subckt bgr_core VDDA VSS VBG VBD VB PG IPTAT L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10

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
XRR0 E1 R_1 VSS rppd w=2u l=7.2u b=0 ; 6 units, 8.8 kOhm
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

* base divider
XRDT0a VBG DT_1 VSS rppd w=2u l=7.2u b=0 ; 9.25 units as pairs and a quad, puts the drift peak mid-range after trim
XRDT0b VBG DT_1 VSS rppd w=2u l=7.2u b=0
XRDT1a DT_1 DT_2 VSS rppd w=2u l=7.2u b=0
XRDT1b DT_1 DT_2 VSS rppd w=2u l=7.2u b=0
XRDT2a DT_2 DT_3 VSS rppd w=2u l=7.2u b=0
XRDT2b DT_2 DT_3 VSS rppd w=2u l=7.2u b=0
XRDT3a DT_3 DT_4 VSS rppd w=2u l=7.2u b=0
XRDT3b DT_3 DT_4 VSS rppd w=2u l=7.2u b=0
XRDT4a DT_4 DT_5 VSS rppd w=2u l=7.2u b=0
XRDT4b DT_4 DT_5 VSS rppd w=2u l=7.2u b=0
XRDT5a DT_5 DT_6 VSS rppd w=2u l=7.2u b=0
XRDT5b DT_5 DT_6 VSS rppd w=2u l=7.2u b=0
XRDT6a DT_6 DT_7 VSS rppd w=2u l=7.2u b=0
XRDT6b DT_6 DT_7 VSS rppd w=2u l=7.2u b=0
XRDT7a DT_7 DT_8 VSS rppd w=2u l=7.2u b=0
XRDT7b DT_7 DT_8 VSS rppd w=2u l=7.2u b=0
XRDT8a DT_8 DT_9 VSS rppd w=2u l=7.2u b=0
XRDT8b DT_8 DT_9 VSS rppd w=2u l=7.2u b=0
XRDT9a DT_9 DT_10 VSS rppd w=2u l=7.2u b=0
XRDT9b DT_9 DT_10 VSS rppd w=2u l=7.2u b=0
XRDT10a DT_10 DT_11 VSS rppd w=2u l=7.2u b=0
XRDT10b DT_10 DT_11 VSS rppd w=2u l=7.2u b=0
XRDT11a DT_11 DT_12 VSS rppd w=2u l=7.2u b=0
XRDT11b DT_11 DT_12 VSS rppd w=2u l=7.2u b=0
XRDT12a DT_12 DT_13 VSS rppd w=2u l=7.2u b=0
XRDT12b DT_12 DT_13 VSS rppd w=2u l=7.2u b=0
XRDT13a DT_13 DT_14 VSS rppd w=2u l=7.2u b=0
XRDT13b DT_13 DT_14 VSS rppd w=2u l=7.2u b=0
XRDT14a DT_14 DT_15 VSS rppd w=2u l=7.2u b=0
XRDT14b DT_14 DT_15 VSS rppd w=2u l=7.2u b=0
XRDT15a DT_15 DT_16 VSS rppd w=2u l=7.2u b=0
XRDT15b DT_15 DT_16 VSS rppd w=2u l=7.2u b=0
XRDT16a DT_16 DT_17 VSS rppd w=2u l=7.2u b=0
XRDT16b DT_16 DT_17 VSS rppd w=2u l=7.2u b=0
XRDT17a DT_17 DT_18 VSS rppd w=2u l=7.2u b=0
XRDT17b DT_17 DT_18 VSS rppd w=2u l=7.2u b=0
XRDQ0 DT_18 VBD VSS rppd w=2u l=7.2u b=0
XRDQ1 DT_18 VBD VSS rppd w=2u l=7.2u b=0
XRDQ2 DT_18 VBD VSS rppd w=2u l=7.2u b=0
XRDQ3 DT_18 VBD VSS rppd w=2u l=7.2u b=0
XRDB0 VBD DB_1 VSS rppd w=2u l=7.2u b=0 ; 60 units, 18 uA
XRDB1 DB_1 DB_2 VSS rppd w=2u l=7.2u b=0
XRDB2 DB_2 DB_3 VSS rppd w=2u l=7.2u b=0
XRDB3 DB_3 DB_4 VSS rppd w=2u l=7.2u b=0
XRDB4 DB_4 DB_5 VSS rppd w=2u l=7.2u b=0
XRDB5 DB_5 DB_6 VSS rppd w=2u l=7.2u b=0
XRDB6 DB_6 DB_7 VSS rppd w=2u l=7.2u b=0
XRDB7 DB_7 DB_8 VSS rppd w=2u l=7.2u b=0
XRDB8 DB_8 DB_9 VSS rppd w=2u l=7.2u b=0
XRDB9 DB_9 DB_10 VSS rppd w=2u l=7.2u b=0
XRDB10 DB_10 DB_11 VSS rppd w=2u l=7.2u b=0
XRDB11 DB_11 DB_12 VSS rppd w=2u l=7.2u b=0
XRDB12 DB_12 DB_13 VSS rppd w=2u l=7.2u b=0
XRDB13 DB_13 DB_14 VSS rppd w=2u l=7.2u b=0
XRDB14 DB_14 DB_15 VSS rppd w=2u l=7.2u b=0
XRDB15 DB_15 DB_16 VSS rppd w=2u l=7.2u b=0
XRDB16 DB_16 DB_17 VSS rppd w=2u l=7.2u b=0
XRDB17 DB_17 DB_18 VSS rppd w=2u l=7.2u b=0
XRDB18 DB_18 DB_19 VSS rppd w=2u l=7.2u b=0
XRDB19 DB_19 DB_20 VSS rppd w=2u l=7.2u b=0
XRDB20 DB_20 DB_21 VSS rppd w=2u l=7.2u b=0
XRDB21 DB_21 DB_22 VSS rppd w=2u l=7.2u b=0
XRDB22 DB_22 DB_23 VSS rppd w=2u l=7.2u b=0
XRDB23 DB_23 DB_24 VSS rppd w=2u l=7.2u b=0
XRDB24 DB_24 DB_25 VSS rppd w=2u l=7.2u b=0
XRDB25 DB_25 DB_26 VSS rppd w=2u l=7.2u b=0
XRDB26 DB_26 DB_27 VSS rppd w=2u l=7.2u b=0
XRDB27 DB_27 DB_28 VSS rppd w=2u l=7.2u b=0
XRDB28 DB_28 DB_29 VSS rppd w=2u l=7.2u b=0
XRDB29 DB_29 DB_30 VSS rppd w=2u l=7.2u b=0
XRDB30 DB_30 DB_31 VSS rppd w=2u l=7.2u b=0
XRDB31 DB_31 DB_32 VSS rppd w=2u l=7.2u b=0
XRDB32 DB_32 DB_33 VSS rppd w=2u l=7.2u b=0
XRDB33 DB_33 DB_34 VSS rppd w=2u l=7.2u b=0
XRDB34 DB_34 DB_35 VSS rppd w=2u l=7.2u b=0
XRDB35 DB_35 DB_36 VSS rppd w=2u l=7.2u b=0
XRDB36 DB_36 DB_37 VSS rppd w=2u l=7.2u b=0
XRDB37 DB_37 DB_38 VSS rppd w=2u l=7.2u b=0
XRDB38 DB_38 DB_39 VSS rppd w=2u l=7.2u b=0
XRDB39 DB_39 DB_40 VSS rppd w=2u l=7.2u b=0
XRDB40 DB_40 DB_41 VSS rppd w=2u l=7.2u b=0
XRDB41 DB_41 DB_42 VSS rppd w=2u l=7.2u b=0
XRDB42 DB_42 DB_43 VSS rppd w=2u l=7.2u b=0
XRDB43 DB_43 DB_44 VSS rppd w=2u l=7.2u b=0
XRDB44 DB_44 DB_45 VSS rppd w=2u l=7.2u b=0
XRDB45 DB_45 DB_46 VSS rppd w=2u l=7.2u b=0
XRDB46 DB_46 DB_47 VSS rppd w=2u l=7.2u b=0
XRDB47 DB_47 DB_48 VSS rppd w=2u l=7.2u b=0
XRDB48 DB_48 DB_49 VSS rppd w=2u l=7.2u b=0
XRDB49 DB_49 DB_50 VSS rppd w=2u l=7.2u b=0
XRDB50 DB_50 DB_51 VSS rppd w=2u l=7.2u b=0
XRDB51 DB_51 DB_52 VSS rppd w=2u l=7.2u b=0
XRDB52 DB_52 DB_53 VSS rppd w=2u l=7.2u b=0
XRDB53 DB_53 DB_54 VSS rppd w=2u l=7.2u b=0
XRDB54 DB_54 DB_55 VSS rppd w=2u l=7.2u b=0
XRDB55 DB_55 DB_56 VSS rppd w=2u l=7.2u b=0
XRDB56 DB_56 DB_57 VSS rppd w=2u l=7.2u b=0
XRDB57 DB_57 DB_58 VSS rppd w=2u l=7.2u b=0
XRDB58 DB_58 DB_59 VSS rppd w=2u l=7.2u b=0
XRDB59 DB_59 VSS VSS rppd w=2u l=7.2u b=0

* cascoded PMOS mirror
XMP1 M1 PG VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9 ; 540 um2 for 0.2% match, 0.15 V overdrive at 9.5 uA
XMP1C PG PC M1 VDDA sg13_hv_pmos w=90u l=2u ng=9 ; low VSG keeps MP1 saturated
XMP2 M2 PG VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9 ; matches MP1
XMP2C N2 PC M2 VDDA sg13_hv_pmos w=90u l=2u ng=9 ; matches MP1C
XMP4 M4 PG VDDA VDDA sg13_hv_pmos w=30u l=6u ng=3 ; one third of the branch for the cascode bias
XMP4C VCASN PC M4 VDDA sg13_hv_pmos w=30u l=2u ng=3 ; matches MP4
XRB PG PC VSS rppd w=1u l=122u b=0 ; 32 kOhm drops 0.3 V at 9.5 uA for the cascode gates

* collector cascodes
XMNB VCASN VCASN VBG VSS sg13_hv_nmos w=4u l=2u ng=1 ; same current density as MN1 to MN3, so collectors sit at VBG
XMN1 PC VCASN C1 VSS sg13_hv_nmos w=12u l=2u ng=2 ; holds VCE1 near 0.8 V at any VDDA
XMN2 N2 VCASN C2 VSS sg13_hv_nmos w=12u l=2u ng=2 ; matches MN1, so VCE2 equals VCE1
XMN3 IPTAT VCASN C3 VSS sg13_hv_nmos w=6u l=2u ng=1 ; passes the Q3 current to the bias

* output follower and dominant pole
XMNO VDDA N2 VBG VSS sg13_hv_nmos w=40u l=1u ng=4 ; 20 uA, VGS near 0.95 V leaves headroom for the mirror
XCS1 N2 VSS cap_cmim w=60u l=60u ; 5.4 pF dominant pole
XRD N2 ND VSS rppd w=1u l=60u b=0 ; 16 kOhm zero
XCD ND VBG cap_cmim w=20u l=20u ; 0.6 pF damping

* wire loads
Cw_pg PG VSS 30f
Cw_vbg VBG VSS 40f
Cw_vb VB VSS 40f
Cw_x X VSS 30f
.ends
