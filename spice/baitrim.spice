* Baitrim top level
* baitrim_open is the whole circuit with the follower's feedback input (VFB) and the
* Brokaw loop's base node (VB against the divider tap VBD) brought out, so that the
* loop-gain benches can open either loop. baitrim closes both.

.subckt baitrim VDDA VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF
Xopen VDDA VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF VREF VB VB
+ baitrim_open
.ends

.subckt baitrim_open VDDA VDDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N
+ VREF VFB VBD VB

* logic and supply detector
Xdet VDDA VDDD VSS FRC POR_N bgr_vddd_detect
Xctrl TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N POR_N
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 BN0 BN1 BN2 BN3 RNG VDDD VSS bgr_ctrl

* level shifters
* A ladder switch shorts its segment, so its gate takes the inverted output. The reset
* pattern is code 64 on the 0.6 V range: TH0 to TH3 and RNG force high, the rest low.
Xls0 VDDA VDDD VSS TH0 TH0_A G0 VSS FRC bgr_ls
Xls1 VDDA VDDD VSS TH1 TH1_A G1 VSS FRC bgr_ls
Xls2 VDDA VDDD VSS TH2 TH2_A G2 VSS FRC bgr_ls
Xls3 VDDA VDDD VSS TH3 TH3_A G3 VSS FRC bgr_ls
Xls4 VDDA VDDD VSS TH4 TH4_A G4 FRC VSS bgr_ls
Xls5 VDDA VDDD VSS TH5 TH5_A G5 FRC VSS bgr_ls
Xls6 VDDA VDDD VSS TH6 TH6_A G6 FRC VSS bgr_ls
Xls7 VDDA VDDD VSS BN3 BN3_A G7 FRC VSS bgr_ls
Xls8 VDDA VDDD VSS BN2 BN2_A G8 FRC VSS bgr_ls
Xls9 VDDA VDDD VSS BN1 BN1_A G9 FRC VSS bgr_ls
Xls10 VDDA VDDD VSS BN0 BN0_A G10 FRC VSS bgr_ls
Xls11 VDDA VDDD VSS RNG SEL SEL_B VSS FRC bgr_ls

* reference
Xcore VDDA VSS VBG VB PG PC N2 VCASN IPTAT G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 bgr_core
Xfol VDDA VSS N2 VBG VBD PG PC bgr_follow
Xsu VDDA VSS VBG PG VCASN bgr_startup
Xrange VDDA VSS VBG VIN SEL SEL_B bgr_range

* buffer
Xbias VDDA VSS IPTAT VBP VBPC VBN VBNC bgr_bias
Xota VDDA VSS VIN VFB VREF VBP VBPC VBN VBNC bgr_ota

* wiring between the blocks, estimated at 0.1 fF per um of minimum-width metal
Cw_FRC FRC VSS 40f ; runs along the row of twelve shifters, about 400 um
Cw_POR_N POR_N VSS 20f ; detector to the latches, about 200 um
Cw_G0 G0 VSS 15f ; each switch gate line, shifter row to ladder, about 150 um
Cw_G1 G1 VSS 15f
Cw_G2 G2 VSS 15f
Cw_G3 G3 VSS 15f
Cw_G4 G4 VSS 15f
Cw_G5 G5 VSS 15f
Cw_G6 G6 VSS 15f
Cw_G7 G7 VSS 15f
Cw_G8 G8 VSS 15f
Cw_G9 G9 VSS 15f
Cw_G10 G10 VSS 15f
Cw_SEL SEL VSS 15f ; range select pair, shifter row to range divider
Cw_SEL_B SEL_B VSS 15f
Cw_IPTAT IPTAT VSS 10f ; core to bias, about 100 um
Cw_VIN VIN VSS 10f ; range divider to buffer input
Cw_VREF VREF VSS 20f ; buffer output to the pin, about 200 um
.ends
