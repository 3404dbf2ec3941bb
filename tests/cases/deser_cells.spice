* Deser chain cells, ports only
.subckt div2 ckp ckn qp qn ib vcc gnd
.ends div2
.subckt demux14 dp dn ck8p ck8n ck4p ck4n ck2p ck2n q0p q0n q1p q1n q2p q2n q3p q3n ib vcc gnd
.ends demux14
.subckt demux14_clock_load ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd
.ends demux14_clock_load
.subckt c2c inp inn out ib vcc vddl gnd
.ends c2c
.subckt deser_clk ck2 ck1g ck500 ck250 ck125 vddl gnd
.ends deser_clk
.subckt deser18 d ck2 ck1g ck500 ck250 q0 q1 q2 q3 q4 q5 q6 q7 vddl gnd
.ends deser18
.subckt deser18_clock_load ck2 ck1g ck500 ck250 vddl gnd
.ends deser18_clock_load
