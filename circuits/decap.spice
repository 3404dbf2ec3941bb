* Rail decoupling
.subckt decap vcc gnd
* The kit's cmim cell is valid up to 8 pF, so 200 pF is 25 cells of
* 73 x 73 um, spread along the slice to keep each ESR path short.
XC01 vcc gnd cap_cmim w=73u l=73u                                $ 8 pF each
XC02 vcc gnd cap_cmim w=73u l=73u
XC03 vcc gnd cap_cmim w=73u l=73u
XC04 vcc gnd cap_cmim w=73u l=73u
XC05 vcc gnd cap_cmim w=73u l=73u
XC06 vcc gnd cap_cmim w=73u l=73u
XC07 vcc gnd cap_cmim w=73u l=73u
XC08 vcc gnd cap_cmim w=73u l=73u
XC09 vcc gnd cap_cmim w=73u l=73u
XC10 vcc gnd cap_cmim w=73u l=73u
XC11 vcc gnd cap_cmim w=73u l=73u
XC12 vcc gnd cap_cmim w=73u l=73u
XC13 vcc gnd cap_cmim w=73u l=73u
XC14 vcc gnd cap_cmim w=73u l=73u
XC15 vcc gnd cap_cmim w=73u l=73u
XC16 vcc gnd cap_cmim w=73u l=73u
XC17 vcc gnd cap_cmim w=73u l=73u
XC18 vcc gnd cap_cmim w=73u l=73u
XC19 vcc gnd cap_cmim w=73u l=73u
XC20 vcc gnd cap_cmim w=73u l=73u
XC21 vcc gnd cap_cmim w=73u l=73u
XC22 vcc gnd cap_cmim w=73u l=73u
XC23 vcc gnd cap_cmim w=73u l=73u
XC24 vcc gnd cap_cmim w=73u l=73u
XC25 vcc gnd cap_cmim w=73u l=73u
.ends decap
