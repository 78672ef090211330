* Supply detector: forces the shifters while VDDD is low, resets the latches until both supplies are up
.subckt bgr_vddd_detect VDDA VDDD VSS FRC POR_N
* VDDD sense
XMIN DET VDDD VSS VSS sg13_hv_nmos w=1.5u l=2u ng=1 ; sinks 1.2 uA at 0.64 V fast_hot, 0.84 V slow_cold
XMLD DET VSS VDDA VDDA sg13_hv_pmos w=0.3u l=50u ng=1 ; 0.6 uA at tt, ss and ff, 0.94 uA at sf
* hysteresis
XMLH HYS VSS VDDA VDDA sg13_hv_pmos w=0.3u l=50u ng=1 ; doubles the load until release, 60 to 80 mV
XMSH DET FRC_B HYS VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1
* FRC buffer
XMP1 FRC_B DET VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1
XMN1 FRC_B DET VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMP2 FRC FRC_B VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 ; 0.2 pF of force gates
XMN2 FRC FRC_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* VDDA sense on VDDD
XMP5 VAL VDDA VDDD VDDD sg13_hv_pmos w=0.3u l=20u ng=1 ; weak, high only while VDDA is below about 0.7 V
XMN5 VAL VDDA VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* POR_N at VDDD level, low while either supply is missing
XMP6 POR_P VAL VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 ; in series with MP3, twice its width
XMP3 POR_N FRC POR_P VDDD sg13_hv_pmos w=2u l=0.45u ng=1
XMN3 POR_N FRC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN4 POR_N VAL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* wiring
Cw_DET DET VSS 2f
Cw_FRC_B FRC_B VSS 2f
Cw_POR_N POR_N VSS 5f
Cw_VAL VAL VSS 2f
.ends
