* Core start-up, sinks from the mirror gate line while VBG is low and holds the cascode gate up
.subckt bgr_startup VDDA VSS VBG PG VCASN

* VBG sense
XMSP SU VSS VDDA VDDA sg13_hv_pmos w=1u l=60u ng=1 ; about 0.5 uA pull-up, only while VBG is low it wins
XMSD SU VBG VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; releases near VBG 0.7 V

* kicker
XMSK PG SU VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; tens of uA into the gate line, off once SU falls

* cascode gate pull-up
XMSV VCASN VSS VDDA VDDA sg13_hv_pmos w=0.3u l=50u ng=1 ; 0.6 uA, a fifth of MNB's current; lifts VCASN when the mirror is off and VBG high

* wire loads
Cw_su SU VSS 10f
.ends
