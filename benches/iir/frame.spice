* IIR front-end bench, $title
.include $header
$netlists

* supplies, one meter a block
vsupply vcc 0 'vdd'
vlow vddl 0 'vddl'
vmeter_term vcc vcc_term 0
vmeter_iir vcc vcc_iir 0
vmeter_sbuf0 vcc vcc_sbuf0 0
vmeter_sbuf1 vcc vcc_sbuf1 0
vmeter_load vcc vcc_load 0
vmeter_low vddl vddl_iir 0

* bias block, data group enabled, as in the lane
xbias vddl ibclk ib vcc vddl 0 bias

* transmitter at the termination's common mode, 50 ohm a line
* The ramp gives the level sweep as a slow transient, because DC sweeps stall at 100 C.
* Operating points solve at the dc value, zero or the bench's small step.
vdiff txd 0 dc 0 ac 1 pwl(0 -1 1n -1 6n 1)
ecommon txcm 0 vcm 0 1
etxp txp txcm txd 0 0.5
etxn txn txcm txd 0 -0.5
rsource_p txp inp 50
rsource_n txn inn 50
cpad_p inp 0 180f
cpad_n inn 0 180f

* codes
vff4 ff4 0 dc 0
vff3 ff3 0 dc 0
vff2 ff2 0 dc 0
vff1 ff1 0 dc 0
vff0 ff0 0 dc 0
vfb4 fb4 0 dc 0
vfb3 fb3 0 dc 0
vfb2 fb2 0 dc 0
vfb1 fb1 0 dc 0
vfb0 fb0 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vcal cal 0 dc 0
ven en 0 'vddl'

* front end under test
xterm inp inn vcm en vcc_term 0 rx_term
xiir inp inn vcm yp yn tapp tapn ff4 ff3 ff2 ff1 ff0 fb4 fb3 fb2 fb1 fb0 cal ib vcc_iir vddl_iir 0 iir
xdelay tapp tapn yp yn trim3 trim2 trim1 trim0 ib vcc_iir vddl_iir 0 iir_delay
xsbuf0 yp yn s0p s0n ib vcc_sbuf0 0 sbuf
xsbuf1 yp yn s1p s1n ib vcc_sbuf1 0 sbuf

$loads

* wire loads of rx_afe on the summer, the tap node and the slicer rows
$wires
$control
.end
