* Wire loads between cells, a case for the front end's reader
.subckt afe_case yp yn tapp tapn s0p s0n gnd
xdelay tapp tapn yp yn gnd delay_case
Cw_y_buffers_p yp gnd 20f $ summer to both slicer buffers, 100 um
Cw_y_buffers_n yn gnd 20f $ summer to both slicer buffers, 100 um
Cw_y_feedback_p yp gnd 10f $ summer back to the taps, 50 um
Cw_y_feedback_n yn gnd 10f $ summer back to the taps, 50 um
Cw_tap_p tapp gnd 8f $ tap node, 40 um
Cw_tap_n tapn gnd 8f $ tap node, 40 um
Cw_s0p s0p gnd 30f $ slicer row, 150 um
Cw_s0n s0n gnd 30f $ slicer row, 150 um
.ends afe_case
