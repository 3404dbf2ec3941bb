* Next-stage input stand-ins
* The demultiplexer and divider are not built yet, so each slicer output and
* the divider clock see the input pair of their next stage instead.

.subckt next_input inp inn vcc gnd wire=15f
* input pair of demux14 or div2
xq1 c1 inp tail gnd npn13G2 Nx=2 selft={hbt_selft}
xq2 c2 inn tail gnd npn13G2 Nx=2 selft={hbt_selft}
* about 1 mA tail from a 1.5 V emitter
xtail tail gnd gnd rppd w=1u l=5.5u
* 200 ohm loads
xload1 vcc c1 gnd rppd w=2u l=1.3u
xload2 vcc c2 gnd rppd w=2u l=1.3u
* wiring from the driver
Cw_inp inp gnd {wire}
Cw_inn inn gnd {wire}
.ends next_input

.subckt slicer_input inp inn vcc gnd
* preamp input pair of one slicer
xq1 c1 inp e1 gnd npn13G2 Nx=1 selft={hbt_selft}
xq2 c2 inn e2 gnd npn13G2 Nx=1 selft={hbt_selft}
* 600 ohm degeneration, 0.6 mA a side
xdegeneration e1 e2 gnd rppd w=1u l=2.1u
xtail1 e1 gnd gnd rppd w=1u l=6u
xtail2 e2 gnd gnd rppd w=1u l=6u
* 450 ohm loads
xload1 vcc c1 gnd rppd w=1u l=1.5u
xload2 vcc c2 gnd rppd w=1u l=1.5u
* The slicer row's wire is rx_afe's estimate, which the benches add.
.ends slicer_input
