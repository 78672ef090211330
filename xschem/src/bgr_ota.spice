* folded-cascode follower with a source-follower output and a sink boost
* The sink boost keeps MN5 conducting when VREF has to fall faster than MN6 alone can pull it.
* Once MN7, a replica finger of MN5, carries less than MP10's current, MN11 sinks 200 times the difference.
.subckt bgr_ota VDDA VSS VIN VFB VREF VBP VBPC VBN VBNC
* tail and input pair
XMP0 TAIL VBP VDDA VDDA sg13_hv_pmos w=20u l=8u ng=5 ; five bias units, 10 uA
XMP1 F1 VIN TAIL TAIL sg13_hv_pmos w=320u l=4u ng=16 ; 1280 um2 for 0.3 mV sigma, gm/Id near 18
XMP2 F2 VFB TAIL TAIL sg13_hv_pmos w=320u l=4u ng=16 ; own well on TAIL, so VDDA does not couple into VIN

* folding sinks
XMN1 F1 VBN VSS VSS sg13_hv_nmos w=35u l=28u ng=10 ; 10 uA, gm/Id near 4 for offset and noise
XMN2 F2 VBN VSS VSS sg13_hv_nmos w=35u l=28u ng=10 ; matches XMN1

* NMOS cascodes
XMN3 D VBNC F1 VSS sg13_hv_nmos w=20u l=1u ng=2 ; 5 uA, folding pole far above the unity-gain frequency
XMN4 X VBNC F2 VSS sg13_hv_nmos w=20u l=1u ng=2 ; matches XMN3

* PMOS loads
XMP4 P1 D VDDA VDDA sg13_hv_pmos w=16u l=16u ng=2 ; 5 uA, gm/Id near 3 for offset and noise
XMP5 P2 D VDDA VDDA sg13_hv_pmos w=16u l=16u ng=2 ; matches XMP4
XMP6 D VBPC P1 VDDA sg13_hv_pmos w=20u l=1u ng=2 ; 5 uA
XMP7 X VBPC P2 VDDA sg13_hv_pmos w=20u l=1u ng=2 ; matches XMP6

* input filter
XC6 VIN VSS cap_cmim w=70u l=70u ; holds VIN against the tail swing through 80 kOhm
XC7 VIN VSS cap_cmim w=70u l=70u

* compensation
XC1 X VSS cap_cmim w=70u l=67u ; 35 pF in all, unity gain near 300 kHz
XC2 X VSS cap_cmim w=70u l=67u
XC3 X VSS cap_cmim w=70u l=67u
XC4 X VSS cap_cmim w=70u l=67u
XC5 X VSS cap_cmim w=70u l=67u

* output stage
XMN5 VDDA X VREF VSS sg13_hv_nmos w=400u l=1u ng=40 ; weak inversion, output pole near 900 kHz into 100 pF
XMN6 VREF VBN VSS VSS sg13_hv_nmos w=13.2u l=7u ng=6 ; 15 uA, short so VBN charges fast

* sink boost
XMN7 SENSE X VREF VSS sg13_hv_nmos w=10u l=1u ng=1 ; one finger of MN5 with a drain of its own, so MN5's stays on VDDA
XMP8 SENSE SENSE VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 ; 0.4 uA
XMP9 COPY SENSE VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 ; matches MP8
XMN8 COPY COPY VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; matches MN9
XMN9 BOOST COPY VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ; holds BOOST near VSS while the copy exceeds MP10
XMP10 BOOST VBP VDDA VDDA sg13_hv_pmos w=2u l=40u ng=1 ; 0.23 uA, the boost starts near 60 % of MN5's current
XMN10 BOOST BOOST VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; small and short, so BOOST stays fast
XMN11 VREF BOOST VSS VSS sg13_hv_nmos w=100u l=0.5u ng=10 ; 200 times MN10

* wire loads
Cw_TAIL TAIL VSS 20f
Cw_F1 F1 VSS 20f
Cw_F2 F2 VSS 20f
Cw_D D VSS 20f
Cw_X X VSS 20f
Cw_VREF VREF VSS 50f
Cw_SENSE SENSE VSS 10f
Cw_COPY COPY VSS 10f
Cw_BOOST BOOST VSS 10f
.ends
