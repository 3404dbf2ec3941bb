* Behavioural lane stand-ins
* The lane was first closed on these ideal models, then each block was swapped for
* its transistor netlist. They serve to debug the lane bench alone, for example
*   python3 benches/lane.py --header HEADER --netlist benches/lane/standins.spice
*     --codes CODES --out build/standins
* with HEADER from any signoff run folder. No configuration lists them.
.subckt rx_term inp inn vcm en vcc gnd
r1 inp vcm 50
r2 inn vcm 50
evcm vcm gnd vcc gnd 0.72
cvcm vcm gnd 10p
.ends rx_term

.subckt iir inp inn vcm outp outn tapp tapn ff4 ff3 ff2 ff1 ff0 fb4 fb3 fb2 fb1 fb0 cal ib vcc vddl gnd
.param g=1.3
ba a gnd v = -0.5/31*(16*(v(ff4)>0.6)+8*(v(ff3)>0.6)+4*(v(ff2)>0.6)+2*(v(ff1)>0.6)+(v(ff0)>0.6))
bb b gnd v = -0.5/31*(16*(v(fb4)>0.6)+8*(v(fb3)>0.6)+4*(v(fb2)>0.6)+2*(v(fb1)>0.6)+(v(fb0)>0.6))
bx x gnd v = v(inp)-v(inn)
rx1 x xf 100
cx1 xf gnd 0.1p
bt tin gnd v = 2*(v(a)*v(xf) + v(b)*v(yf))
rt tin t1 50
t1 t1 gnd t2 gnd z0=50 td=55p
rt2 t2 gnd 50
by y gnd v = v(xf) + v(t2)
ry y yf 100
cy yf gnd 0.07p
bp outp gnd v = v(vcc) - 0.25 + {g}*v(yf)/2
bn outn gnd v = v(vcc) - 0.25 - {g}*v(yf)/2
.ends iir

* The iir stand-in holds the whole loop, so the delay element's stand-in only ends the tap node.
.subckt iir_delay tapp tapn outp outn trim3 trim2 trim1 trim0 ib vcc vddl gnd
rtapp tapp vcc 100
rtapn tapn vcc 100
.ends iir_delay

.subckt sbuf inp inn outp outn ib vcc gnd
bp op gnd v = v(vcc) - 0.2 + (v(inp)-v(inn))/2
bn on gnd v = v(vcc) - 0.2 - (v(inp)-v(inn))/2
rp op outp 100
rn on outn 100
cp outp gnd 30f
cn outn gnd 30f
.ends sbuf

.subckt slicer dp dn ckp ckn qp qn dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ib vcc vddl gnd
bth th gnd v = ((v(dac7)>0.6) ? 1 : -1)*0.002*(64*(v(dac6)>0.6)+32*(v(dac5)>0.6)+16*(v(dac4)>0.6)+8*(v(dac3)>0.6)+4*(v(dac2)>0.6)+2*(v(dac1)>0.6)+(v(dac0)>0.6))
bc c gnd v = tanh(200*(v(dp)-v(dn)-v(th)))
sm c m ckn ckp swmodel
cm m gnd 5f
bm mb gnd v = v(m) > 0 ? 1 : -1
ss mb s ckp ckn swmodel
cs s gnd 5f
bqp qp gnd v = v(vcc) - 0.15 + 0.15*v(s)
bqn qn gnd v = v(vcc) - 0.15 - 0.15*v(s)
.model swmodel sw vt=0 vh=0 ron=200 roff=1e9
.ends slicer

.subckt clk_buf ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ckdp ckdn ib ibclk vcc gnd
r1 ckinp vcc 50
r2 ckinn vcc 50
bd d gnd v = 0.2*tanh(10*(v(ckinp)-v(ckinn)))
b0p ck0p gnd v = v(vcc) - 0.95 + v(d)
b0n ck0n gnd v = v(vcc) - 0.95 - v(d)
b1p ck1p gnd v = v(vcc) - 0.95 + v(d)
b1n ck1n gnd v = v(vcc) - 0.95 - v(d)
b2p ck2p gnd v = v(vcc) - 0.95 + v(d)
b2n ck2n gnd v = v(vcc) - 0.95 - v(d)
b3p ck3p gnd v = v(vcc) - 0.95 + v(d)
b3n ck3n gnd v = v(vcc) - 0.95 - v(d)
bdp ckdp gnd v = v(vcc) - 0.95 + v(d)
bdn ckdn gnd v = v(vcc) - 0.95 - v(d)
.ends clk_buf

.subckt bias en ibclk ib vcc vddl gnd
v1 ib gnd 1.0
v2 ibclk gnd 1.0
.ends bias

.subckt decap vcc gnd
c1 vcc gnd 200p
.ends decap
