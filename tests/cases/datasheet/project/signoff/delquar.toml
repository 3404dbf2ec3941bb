# Delquar sign-off configuration, a small test copy
include = "signoff/delquar.limits.toml"

[library]
cells = ["iir"]
schematic = "circuits/{cell}.spice"

[[spec]]
name = "front_end_current"
about = "The front end's vcc current in the lane at the typical corner"
figure = "lane.vcc_current_ma"
min = 78.84
max = 96.36
unit = "mA"
corners = ["tt"]

[[spec]]
name = "model_burst_agreement"
about = "Model against transistors on a PRBS7 burst | RMS difference over the swing"
figure = "blocks.burst_error_pct"
max = 3
unit = "%"
