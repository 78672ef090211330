* follower bias from the core PTAT current
.subckt bgr_bias VDDA VSS IPTAT VBP VBPC VBN VBNC
* PTAT input
XMP0 IPTAT IPTAT VDDA VDDA sg13_hv_pmos w=10u l=4u ng=2 ; 2.5 units for the 4.7 uA of Q3, so each unit runs at 1.9 uA
XMP1 VBN IPTAT VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 ; one unit, 2 uA
XMP2 VBNC IPTAT VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 ; one unit, 2 uA

* sink reference
XMN1 VBN VBN VSS VSS sg13_hv_nmos w=7u l=28u ng=2 ; same finger and length as the folding sinks

* NMOS cascode gate
XMN2 VBNC VBNC VSS VSS sg13_hv_nmos w=1.6u l=20u ng=1 ; twice the sink density, folding nodes 0.15 V above the sinks' saturation

* PMOS source reference
XMN3 VBP VBN VSS VSS sg13_hv_nmos w=1.75u l=7u ng=1 ; 2 uA
XMP3 VBP VBP VDDA VDDA sg13_hv_pmos w=4u l=8u ng=1 ; tail unit

* PMOS cascode gate
XMN4 VBPC VBN VSS VSS sg13_hv_nmos w=1.75u l=7u ng=1 ; 2 uA
XMP4 VBPC VBPC VDDA VDDA sg13_hv_pmos w=2u l=11u ng=1 ; loads keep 0.1 V over saturation at 3.0 V and -40 C

* wire loads
Cw_IPTAT IPTAT VSS 20f
Cw_VBP VBP VSS 20f
Cw_VBPC VBPC VSS 20f
Cw_VBN VBN VSS 20f
Cw_VBNC VBNC VSS 20f
.ends
