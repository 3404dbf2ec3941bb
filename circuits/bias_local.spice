* Local bias reference
* Until the current-mode bias lands, each block's line is the bias block's own
* line through this link.
.subckt bias_local in line vcc gnd
Xlink in line gnd rppd w=20u l=0.5u                          $ a few ohm
.ends bias_local
