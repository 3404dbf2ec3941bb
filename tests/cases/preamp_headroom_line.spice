* Cells for the preamp headroom bench's line count: a block with direct tails, stages and a clock tail
.subckt stage inp inn outp outn ib vcc gnd
Xtail emitter ib tail gnd npn13G2 Nx=2 selft={hbt_selft}  ; 2 units
Xpair outp inp emitter gnd npn13G2 Nx=5
.ends stage
.subckt block inp inn outp outn ib ibclk vcc gnd
Xreference ib line vcc gnd bias_local
Xreference_clock ibclk line_clock vcc gnd bias_local
Xtail_a a line ta gnd npn13G2 Nx=3
Xtail_b b line tb gnd npn13G2
Xtail_clock c line_clock tc gnd npn13G2 Nx=4
Xstage1 inp inn m1 m2 line vcc gnd stage
Xstage2 m1 m2 outp outn ib vcc gnd stage
Xfollower vcc outp outq gnd npn13G2 Nx=7
.ends block
.subckt bias_local in line vcc gnd
Xlink in line gnd rppd w=20u l=0.5u
.ends bias_local
