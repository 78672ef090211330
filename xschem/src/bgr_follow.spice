* Brokaw loop output: follower, dominant pole, damping, cascode gate drop and base divider
* typed out by tools/gen_bgr_core.py, edit the script
.subckt bgr_follow VDDA VSS N2 VBG VBD PG PC

* follower and dominant pole
XMNO VDDA N2 VBG VSS sg13_hv_nmos w=40u l=1u ng=4 ; 20 uA, VGS near 0.95 V leaves headroom for the mirror
XCS1 N2 VSS cap_cmim w=60u l=60u ; 5.4 pF dominant pole
XRD N2 ND VSS rppd w=1u l=60u b=0 ; 16 kOhm zero
XCD ND VBG cap_cmim w=20u l=20u ; 0.6 pF damping

* mirror cascode gates
XRB PG PC VSS rppd w=1u l=122u b=0 ; 32 kOhm drops 0.3 V at 9.5 uA for the cascode gates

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

* wire loads
Cw_vbg VBG VSS 40f
Cw_vbd VBD VSS 40f
Cw_n2 N2 VSS 30f
.ends
