* Cells for the preamp headroom bench's tests: sbuf, slicer and bias cut to their judged devices
.subckt sbuf inp inn outp outn ib vcc gnd
Xpair_p outn inp emitter_p gnd npn13G2 Nx=2
Xpair_n outp inn emitter_n gnd npn13G2 Nx=2
Xtail emitter_p ib tail gnd npn13G2 Nx=4
Xload_p vcc outp gnd rppd w=4u l=1.6u
Xload_n vcc outn gnd rppd w=4u l=1.6u
.ends sbuf
.subckt slicer dp dn ckp ckn qp qn dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ib vcc vddl gnd
Xpre_dp pre_n dp pre_ep gnd npn13G2 Nx=1
Xpre_dn pre_p dn pre_en gnd npn13G2 Nx=1
Xtail_pre_p pre_ep ib tail_pre_p gnd npn13G2 Nx=1
Xtail_pre_n pre_en ib tail_pre_n gnd npn13G2 Nx=1
Xmaster_tail master_ce ib master_tail_e gnd npn13G2 Nx=1
Xload_pre_p vcc pre_p gnd rppd w=1u l=1.5u
Xload_pre_n vcc pre_n gnd rppd w=1u l=1.5u
.ends slicer
.subckt bias en ibclk ib vcc vddl gnd
Xdata_follower vcc data_base ib gnd npn13G2 Nx=3
.ends bias
