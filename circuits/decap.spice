* Rail decoupling
.subckt decap vcc gnd
* The kit's cmim cell is valid up to 8 pF, so 200 pF is 25 cells of
* 73 x 73 um, spread along the slice to keep each ESR path short.
Xcell01 vcc gnd cap_cmim w=73u l=73u                                $ 8 pF each
Xcell02 vcc gnd cap_cmim w=73u l=73u
Xcell03 vcc gnd cap_cmim w=73u l=73u
Xcell04 vcc gnd cap_cmim w=73u l=73u
Xcell05 vcc gnd cap_cmim w=73u l=73u
Xcell06 vcc gnd cap_cmim w=73u l=73u
Xcell07 vcc gnd cap_cmim w=73u l=73u
Xcell08 vcc gnd cap_cmim w=73u l=73u
Xcell09 vcc gnd cap_cmim w=73u l=73u
Xcell10 vcc gnd cap_cmim w=73u l=73u
Xcell11 vcc gnd cap_cmim w=73u l=73u
Xcell12 vcc gnd cap_cmim w=73u l=73u
Xcell13 vcc gnd cap_cmim w=73u l=73u
Xcell14 vcc gnd cap_cmim w=73u l=73u
Xcell15 vcc gnd cap_cmim w=73u l=73u
Xcell16 vcc gnd cap_cmim w=73u l=73u
Xcell17 vcc gnd cap_cmim w=73u l=73u
Xcell18 vcc gnd cap_cmim w=73u l=73u
Xcell19 vcc gnd cap_cmim w=73u l=73u
Xcell20 vcc gnd cap_cmim w=73u l=73u
Xcell21 vcc gnd cap_cmim w=73u l=73u
Xcell22 vcc gnd cap_cmim w=73u l=73u
Xcell23 vcc gnd cap_cmim w=73u l=73u
Xcell24 vcc gnd cap_cmim w=73u l=73u
Xcell25 vcc gnd cap_cmim w=73u l=73u
.ends decap
