# Delquar receiver slice: a small test copy of the specification's rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 2.375
temp = 100

[[corner]]
name = "ff"
process = "ff"
vdd = 2.625
temp = 0

[[spec]]
name = "iir_peaking"
about = "Equaliser peaking at 8 GHz over DC, both taps at full code"
figure = "blocks.peaking_db"
min = 12
unit = "dB"

[[spec]]
name = "wake"
about = "Wake from idle with kept codes to error-free data, model with transistor bias settling"
figure = "blocks.wake_ns"
max = 1000
unit = "ns"

[[spec]]
name = "idle_power"
about = "Idle power as a share of active power"
figure = "blocks.idle_power_pct"
max = 10
unit = "%"
stretch = true

[[spec]]
name = "headroom"
about = "Smallest Vce less 0.3 V of any npn13G2 carrying bias current, at the operating point"
figure = "oppoint.headroom_mv"
min = 0
unit = "mV"
at = {temp = [0, 100]}

[[spec]]
name = "slicer_offset"
about = "Residual slicer offset after trim, worst slicer of each sample"
figure = "offset.residual_mv"
max = 6
unit = "mV"
samples = 3
corners = ["tt"]
