* R_PTAT ladder switches
.subckt bgr_trim_sw VSS L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10

* 16-LSB segments
XMS0 L0 G0 L1 VSS sg13_hv_nmos w=60u l=0.45u ng=6 ; 23 Ohm, 0.77 LSB at 27 C
XMS1 L1 G1 L2 VSS sg13_hv_nmos w=60u l=0.45u ng=6 ; same as MS0
XMS2 L2 G2 L3 VSS sg13_hv_nmos w=60u l=0.45u ng=6 ; same as MS0
XMS3 L3 G3 L4 VSS sg13_hv_nmos w=60u l=0.45u ng=6 ; same as MS0
XMS4 L4 G4 L5 VSS sg13_hv_nmos w=60u l=0.45u ng=6 ; same as MS0
XMS5 L5 G5 L6 VSS sg13_hv_nmos w=60u l=0.45u ng=6 ; same as MS0
XMS6 L6 G6 L7 VSS sg13_hv_nmos w=60u l=0.45u ng=6 ; same as MS0

* binary segments
XMS7 L7 G7 L8 VSS sg13_hv_nmos w=250u l=0.45u ng=25 ; 5.6 Ohm, 0.185 LSB at 27 C
XMS8 L8 G8 L9 VSS sg13_hv_nmos w=250u l=0.45u ng=25 ; same as MS7
XMS9 L9 G9 L10 VSS sg13_hv_nmos w=250u l=0.45u ng=25 ; same as MS7
XMS10 L10 G10 VSS VSS sg13_hv_nmos w=250u l=0.45u ng=25 ; same as MS7

* wire loads
Cw_l0 L0 VSS 20f
Cw_g0 G0 VSS 15f
Cw_g10 G10 VSS 15f
.ends
