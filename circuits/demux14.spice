* CML retiming latch and 1:4 demultiplexer
* One slicer's 8 Gb/s decisions to four lines at 2 Gb/s, data group line.
* The retiming latch is transparent while ck8p is high. It holds phase-1 data,
* launched after the falling edge, until the next rising edge, and passes
* phase-0 data, so both phases leave with one latency (second review S1).
* Two 1:2 levels follow on ck4 and ck2, each sampling on both edges of its
* clock and realigning the earlier bit to the rising edge of its local clock.
* q0 carries the earliest of each four bits in time, q3 the latest.
* Drive ck4 and ck2 from div2 outputs that move on the falling edges of ck8p
* and ck4p, so every sampling edge sits near the middle of its bit.
.subckt demux14 dp dn ck8p ck8n ck4p ck4n ck2p ck2n q0p q0n q1p q1n q2p q2n q3p q3n ib vcc gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* retiming latch and local clock buffers
Xinputs dp dn ck8p ck8n ck4p ck4n ck2p ck2n retimed_p retimed_n clock4_p clock4_n clock2_p clock2_n
+ line vcc gnd demux14_inputs

* first level, 8 to 4 Gb/s
Xfirst retimed_p retimed_n clock4_p clock4_n early_p early_n late_p late_n line vcc gnd demux14_split
+ load_w=1u load_l=2.05u tail_w=1u tail_l=1.16u     $ 0.5 mA a latch, 600 ohm, 300 mV

* second level, 4 to 2 Gb/s, one for each stream of the first
Xsecond_early early_p early_n clock2_p clock2_n q0p q0n q2p q2n line vcc gnd demux14_split
+ load_w=0.5u load_l=2.05u tail_w=0.5u tail_l=1.31u $ 0.25 mA a latch, 1.2 kohm, 300 mV
Xsecond_late late_p late_n clock2_p clock2_n q1p q1n q3p q3n line vcc gnd demux14_split
+ load_w=0.5u load_l=2.05u tail_w=0.5u tail_l=1.31u
.ends demux14

* 1:2 level
* The late branch samples on the rising edge of ckp. The early branch samples
* on the falling edge and is retimed to the rising edge, so both outputs move
* together and early holds the bit before late's.
.subckt demux14_split dp dn ckp ckn earlyp earlyn latep laten line vcc gnd
+ load_w=1u load_l=2.05u tail_w=1u tail_l=1.16u
Xlate_master dp dn ckn ckp late_master_p late_master_n line vcc gnd demux14_latch
+ load_w={load_w} load_l={load_l} tail_w={tail_w} tail_l={tail_l}
Xlate_slave late_master_p late_master_n ckp ckn latep laten line vcc gnd demux14_latch
+ load_w={load_w} load_l={load_l} tail_w={tail_w} tail_l={tail_l}
Xearly_sample dp dn ckp ckn early_sample_p early_sample_n line vcc gnd demux14_latch
+ load_w={load_w} load_l={load_l} tail_w={tail_w} tail_l={tail_l}
Xearly_master early_sample_p early_sample_n ckn ckp early_master_p early_master_n line vcc gnd demux14_latch
+ load_w={load_w} load_l={load_l} tail_w={tail_w} tail_l={tail_l}
Xearly_slave early_master_p early_master_n ckp ckn earlyp earlyn line vcc gnd demux14_latch
+ load_w={load_w} load_l={load_l} tail_w={tail_w} tail_l={tail_l}
.ends demux14_split

* CML latch, transparent while ckp is high
.subckt demux14_latch dp dn ckp ckn qp qn line vcc gnd load_w=1u load_l=2.05u tail_w=1u tail_l=1.16u
Xload_p vcc qp gnd rppd w={load_w} l={load_l}
Xload_n vcc qn gnd rppd w={load_w} l={load_l}
Xtrack_p qn dp track_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xtrack_n qp dn track_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xhold_p qn qp hold_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xhold_n qp qn hold_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xclock_track track_e ckp clock_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xclock_hold hold_e ckn clock_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xtail clock_e line tail_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xrtail tail_e gnd gnd rppd w={tail_w} l={tail_l}
Cw_p qp gnd 3f    $ wire load estimate, 15 um to the next latch
Cw_n qn gnd 3f    $ wire load estimate
.ends demux14_latch

* Clock buffer with a resistive level shift
* The shift resistor carries the whole tail current, so the outputs sit one
* clock level below vcc with no follower current.
.subckt demux14_clock_buffer inp inn outp outn line vcc gnd load_l=1.35u shift_l=4.87u tail_w=1u tail_l=0.9u
Xshift vcc top gnd rppd w=1u l={shift_l}
Xload_p top outp gnd rppd w=1u l={load_l}
Xload_n top outn gnd rppd w=1u l={load_l}
Xpair_p outn inp pair_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xpair_n outp inn pair_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xtail pair_e line tail_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xrtail tail_e gnd gnd rppd w={tail_w} l={tail_l}
.ends demux14_clock_buffer

* Retiming latch and clock buffers
* Every input that a shared clock drives, so that demux14_clock_load holds the
* same devices.
.subckt demux14_inputs dp dn ck8p ck8n ck4p ck4n ck2p ck2n retimed_p retimed_n
+ clock4_p clock4_n clock2_p clock2_n line vcc gnd
Xretime dp dn ck8p ck8n retimed_p retimed_n line vcc gnd demux14_latch
+ load_w=1u load_l=1.67u tail_w=1u tail_l=0.9u      $ 0.6 mA, 500 ohm, 300 mV at 8 Gb/s
Cw_retimed_p retimed_p gnd 5f    $ wire load estimate, 25 um to the first level
Cw_retimed_n retimed_n gnd 5f    $ wire load estimate
Xbuffer4 ck4p ck4n clock4_p clock4_n line vcc gnd demux14_clock_buffer
+ load_l=1.35u shift_l=4.87u tail_w=1u tail_l=0.9u  $ 0.6 mA, 417 ohm, 250 mV into five clock pairs
Cw_clock4_p clock4_p gnd 10f    $ wire load estimate, 50 um along the first level
Cw_clock4_n clock4_n gnd 10f    $ wire load estimate
Xbuffer2 ck2p ck2n clock2_p clock2_n line vcc gnd demux14_clock_buffer
+ load_l=1.67u shift_l=5.9u tail_w=1u tail_l=1.16u  $ 0.5 mA, 500 ohm, 250 mV into ten clock pairs
Cw_clock2_p clock2_p gnd 20f    $ wire load estimate, 100 um along the second level
Cw_clock2_n clock2_n gnd 20f    $ wire load estimate
.ends demux14_inputs

* Clock load of one demux14
* The retiming latch and both clock buffers with the data held static, for a
* bench that loads the shared clocks with instances it does not simulate in full.
.subckt demux14_clock_load ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd
Xreference ib line vcc gnd bias_local
Xinputs vcc vcc ck8p ck8n ck4p ck4n ck2p ck2n retimed_p retimed_n clock4_p clock4_n clock2_p clock2_n
+ line vcc gnd demux14_inputs
.ends demux14_clock_load
