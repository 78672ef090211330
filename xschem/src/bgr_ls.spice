* level shifter, VDDD to VDDA, with force pull-downs
.subckt bgr_ls VDDA VDDD VSS IN OUT OUT_B FRC0 FRC1
* input inverter
XMPI IN_B IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNI IN_B IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* pull-downs
XMN1 OUT_B IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; 4.5x the load PMOS at 1.08 V gate, sf -40 C
XMN2 OUT IN_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; 4.5x the load PMOS at 1.08 V gate, sf -40 C
* cross-coupled load
XMP1 OUT_B OUT VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 ; long, 35 uA at 3.6 V, sf -40 C
XMP2 OUT OUT_B VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 ; long, 35 uA at 3.6 V, sf -40 C
* force pull-downs
XMF0 OUT FRC0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; VDDA on the gate, 16x the load PMOS
XMF1 OUT_B FRC1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; VDDA on the gate, 16x the load PMOS
* wiring
Cw_OUT OUT VSS 5f
Cw_OUT_B OUT_B VSS 5f
Cw_IN_B IN_B VSS 2f
.ends
