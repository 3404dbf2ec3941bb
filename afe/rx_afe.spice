* Receiver analog front end
.subckt rx_afe padp padn ckinp ckinn
+ q0p q0n q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n q6p q6n ckdp ckdn
+ en cal ff4 ff3 ff2 ff1 ff0 fb4 fb3 fb2 fb1 fb0 trim3 trim2 trim1 trim0
+ dac0_7 dac0_6 dac0_5 dac0_4 dac0_3 dac0_2 dac0_1 dac0_0
+ dac1_7 dac1_6 dac1_5 dac1_4 dac1_3 dac1_2 dac1_1 dac1_0
+ dac2_7 dac2_6 dac2_5 dac2_4 dac2_3 dac2_2 dac2_1 dac2_0
+ dac3_7 dac3_6 dac3_5 dac3_4 dac3_3 dac3_2 dac3_1 dac3_0
+ dac4_7 dac4_6 dac4_5 dac4_4 dac4_3 dac4_2 dac4_1 dac4_0
+ dac5_7 dac5_6 dac5_5 dac5_4 dac5_3 dac5_2 dac5_1 dac5_0
+ dac6_7 dac6_6 dac6_5 dac6_4 dac6_3 dac6_2 dac6_1 dac6_0
+ vcc vddl gnd

* bias and rail
xbias en ibclk ib vcc vddl gnd bias
xdecap vcc gnd decap

* termination and equaliser
xterm padp padn vcm en vcc gnd rx_term
xiir padp padn vcm yp yn tapp tapn ff4 ff3 ff2 ff1 ff0 fb4 fb3 fb2 fb1 fb0 cal ib vcc vddl gnd iir
xdelay tapp tapn yp yn trim3 trim2 trim1 trim0 ib vcc vddl gnd iir_delay

* slicer buffers, one a phase
xsbuf0 yp yn s0p s0n ib vcc gnd sbuf
xsbuf1 yp yn s1p s1n ib vcc gnd sbuf

* clock tree
xclock ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ckdp ckdn ib ibclk vcc gnd clk_buf

* slicers
* data, phase 0, lower threshold
xslicer0 s0p s0n ck0p ck0n q0p q0n dac0_7 dac0_6 dac0_5 dac0_4 dac0_3 dac0_2 dac0_1 dac0_0 ib vcc vddl gnd slicer
* data, phase 0, middle threshold
xslicer1 s0p s0n ck0p ck0n q1p q1n dac1_7 dac1_6 dac1_5 dac1_4 dac1_3 dac1_2 dac1_1 dac1_0 ib vcc vddl gnd slicer
* data, phase 0, upper threshold
xslicer2 s0p s0n ck1p ck1n q2p q2n dac2_7 dac2_6 dac2_5 dac2_4 dac2_3 dac2_2 dac2_1 dac2_0 ib vcc vddl gnd slicer
* data, phase 1, lower threshold
xslicer3 s1p s1n ck2n ck2p q3p q3n dac3_7 dac3_6 dac3_5 dac3_4 dac3_3 dac3_2 dac3_1 dac3_0 ib vcc vddl gnd slicer
* data, phase 1, middle threshold
xslicer4 s1p s1n ck2n ck2p q4p q4n dac4_7 dac4_6 dac4_5 dac4_4 dac4_3 dac4_2 dac4_1 dac4_0 ib vcc vddl gnd slicer
* data, phase 1, upper threshold
xslicer5 s1p s1n ck3n ck3p q5p q5n dac5_7 dac5_6 dac5_5 dac5_4 dac5_3 dac5_2 dac5_1 dac5_0 ib vcc vddl gnd slicer
* error, phase 0
xslicer6 s0p s0n ck1p ck1n q6p q6n dac6_7 dac6_6 dac6_5 dac6_4 dac6_3 dac6_2 dac6_1 dac6_0 ib vcc vddl gnd slicer

* wire loads between cells
* One estimate a route, at 0.2 fF/um a line, so that extracting a drawn cell
* replaces only its own wires (design review R33).
Cw_y_buffers_p yp gnd 20f $ summer to both slicer buffers, 100 um
Cw_y_buffers_n yn gnd 20f $ summer to both slicer buffers, 100 um
Cw_y_feedback_p yp gnd 10f $ summer back to the main pair and feedback slices, 50 um
Cw_y_feedback_n yn gnd 10f $ summer back to the main pair and feedback slices, 50 um
Cw_tap_p tapp gnd 8f $ tap node, iir slices to the first delay stage, 40 um
Cw_tap_n tapn gnd 8f $ tap node, iir slices to the first delay stage, 40 um
Cw_s0p s0p gnd 30f $ phase-0 slicer row, four slicers, 150 um
Cw_s0n s0n gnd 30f $ phase-0 slicer row, four slicers, 150 um
Cw_s1p s1p gnd 24f $ phase-1 slicer row, three slicers, 120 um
Cw_s1n s1n gnd 24f $ phase-1 slicer row, three slicers, 120 um
Cw_ck0p ck0p gnd 24f $ clock spur along the slicer row, 120 um
Cw_ck0n ck0n gnd 24f $ clock spur along the slicer row, 120 um
Cw_ck1p ck1p gnd 24f $ clock spur along the slicer row, 120 um
Cw_ck1n ck1n gnd 24f $ clock spur along the slicer row, 120 um
Cw_ck2p ck2p gnd 24f $ clock spur along the slicer row, 120 um
Cw_ck2n ck2n gnd 24f $ clock spur along the slicer row, 120 um
Cw_ck3p ck3p gnd 12f $ clock spur to one slicer, 60 um
Cw_ck3n ck3n gnd 12f $ clock spur to one slicer, 60 um
.ends rx_afe
