# Delquar logic constraints
#
# Both clocks come from deser_clk: clock250 (ck250) is the lines' word clock
# and clock (ck125) the logic's. ck125 is ck250 divided by a register, so
# its edges fall on rising edges of ck250, one register delay late.

current_design delquar_logic

# Clocks
create_clock -name clock -period 8.0 [get_ports clock]
create_clock -name clock250 -period 4.0 [get_ports clock250]

# Divider delay from ck250 to ck125
# An estimate for sg13_lv registers from ff to ss; the deser bench reads
# the lines' delays from ck125, so the lines launch this much after ck250.
set_clock_latency -source -min 0.05 [get_clocks clock]
set_clock_latency -source -max 0.25 [get_clocks clock]

# Jitter of deser_clk
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate of 5% on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clock clock250}]
set_load 0.010 [all_outputs]

# Lines from the deser18 trees, measured from ck125
source $::env(DELQUAR_INPUT_DELAYS)

# Register port and reset, 125 MHz host side
# A fifth of the period on each side, as the host's own registers leave it.
set host_inputs [get_ports {address* write_data* write_enable reset_n}]
set_input_delay -clock clock -max 1.6 $host_inputs
set_input_delay -clock clock -min 0.0 $host_inputs

# Codes to the analogue blocks and the register read port
set_output_delay -clock clock -max 1.6 [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]
