# Input delays of the deser18 lines
#
# Delays of the 250 Mb/s lines from the rising edge of ck125 at the logic's
# ports: the least (ff) as -min, the greatest (ss) as -max.
# These values are an estimate, made before deser18 and the deser bench
# existed, from the tree's planned output stage: one sg13_lv register on
# ck250 for each output, about 0.05 ns from clock to output at ff and 0.6 ns
# at ss with its wire and one cell input, plus ck250's buffering to 25 trees,
# less ck125's divider delay. The deser18 cell's own scratch decks, one tree
# on deser_clk with 24 clock loads (schematic, outside CI), read 0.136 ns at
# ff and 0 C to 0.460 ns at ss and 100 C, inside this window. The deser
# bench's deser.output_delay_min_ns at ff and deser.output_delay_max_ns at ss
# replace them once its operating point solves.

set lines [get_ports {data_lines* error_lines*}]
set_input_delay -clock clock -max 1.00 $lines
set_input_delay -clock clock -min 0.00 $lines
