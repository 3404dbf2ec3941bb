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

* hold delay
* Delay the slicer's decision into the retiming latch. ck8 carries a div2 and
* seven latches and crosses 5 to 9 ps after the slicer clocks, against a slicer
* clock-to-output of 7 to 11 ps, which left 1.5 to 2.5 ps of hold margin.
Xdelay_p dp delayed_p gnd rppd w=1u l=1.28u      $ 400 ohm, with the slicer's 250 ohm load
Xdelay_n dn delayed_n gnd rppd w=1u l=1.28u
Xdelay_cap_p delayed_p gnd cap_cmim w=3.65u l=3.65u  $ 20 fF, about 10 ps with the latch input
Xdelay_cap_n delayed_n gnd cap_cmim w=3.65u l=3.65u

* retiming latch and local clock buffers
Xinputs delayed_p delayed_n ck8p ck8n ck4p ck4n ck2p ck2n retimed_p retimed_n clock4_p clock4_n clock2_p clock2_n
+ line vcc gnd demux14_inputs

* centring delay
* Delay the retimed data into the first level. Its clock edges come one div2
* and one buffer after the falling edge of ck8p, which at ss left the next
* phase-1 bit under 25 ps after them and the last 100 ps before.
Xcentre_p retimed_p centred_p gnd rppd w=1u l=1.28u      $ 400 ohm, with the latch's 500 ohm load
Xcentre_n retimed_n centred_n gnd rppd w=1u l=1.28u
Xcentre_cap_p centred_p gnd cap_cmim w=4.83u l=4.83u    $ 35 fF, about 25 ps with the first level's inputs
Xcentre_cap_n centred_n gnd cap_cmim w=4.83u l=4.83u

* first level, 8 to 4 Gb/s
Xfirst centred_p centred_n clock4_p clock4_n early_p early_n late_p late_n line vcc gnd demux14_split
+ load_w=1u load_l=3.59u tail_w=1u tail_l=2.28u     $ 0.3 mA a latch, 1 kohm, 300 mV

* second level, 4 to 2 Gb/s, one for each stream of the first
Xsecond_early early_p early_n clock2_p clock2_n q0p q0n q2p q2n line vcc gnd demux14_split
+ load_w=0.5u load_l=3.59u tail_w=0.5u tail_l=2.52u $ 0.15 mA a latch, 2 kohm, 300 mV
Xsecond_late late_p late_n clock2_p clock2_n q1p q1n q3p q3n line vcc gnd demux14_split
+ load_w=0.5u load_l=3.59u tail_w=0.5u tail_l=2.52u
.ends demux14

* 1:2 level
* The late branch samples on the rising edge of ckp. The early branch samples
* on the falling edge and is retimed to the rising edge, so both outputs move
* together and early holds the bit before late's.
.subckt demux14_split dp dn ckp ckn earlyp earlyn latep laten line vcc gnd
+ load_w=1u load_l=3.59u tail_w=1u tail_l=2.28u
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
.subckt demux14_latch dp dn ckp ckn qp qn line vcc gnd load_w=1u load_l=3.59u tail_w=1u tail_l=2.28u
Xload_p vcc qp gnd rppd w={load_w} l={load_l}       $ 300 mV at the instance's current
Xload_n vcc qn gnd rppd w={load_w} l={load_l}
Xtrack_p qn dp track_e gnd npn13G2 Nx=1 selft={hbt_selft}    $ one unit for 0.15 to 0.6 mA
Xtrack_n qp dn track_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xhold_p qn qp hold_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xhold_n qp qn hold_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xclock_track track_e ckp clock_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xclock_hold hold_e ckn clock_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xtail clock_e line tail_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xrtail tail_e gnd gnd rppd w={tail_w} l={tail_l}    $ sets the instance's current from the line
Cw_p qp gnd 3f    $ wire load estimate, 15 um to the next latch
Cw_n qn gnd 3f    $ wire load estimate
.ends demux14_latch

* Clock buffer with a resistive level shift
* The shift resistor carries the whole tail current, so the outputs sit one
* clock level below vcc with no follower current.
.subckt demux14_clock_buffer inp inn outp outn line vcc gnd load_l=2.15u shift_l=7.44u tail_w=1u tail_l=1.57u
Xshift vcc top gnd rppd w=1u l={shift_l}         $ 0.8 V at the tail current
Xload_p top outp gnd rppd w=1u l={load_l}        $ 250 mV at the tail current
Xload_n top outn gnd rppd w=1u l={load_l}
Xpair_p outn inp pair_e gnd npn13G2 Nx=1 selft={hbt_selft}     $ one unit for 0.3 to 0.4 mA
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
+ load_l=2.15u shift_l=7.44u tail_w=1u tail_l=1.57u $ 0.4 mA, 625 ohm, 250 mV into five clock pairs
Cw_clock4_p clock4_p gnd 10f    $ wire load estimate, 50 um along the first level
Cw_clock4_n clock4_n gnd 10f    $ wire load estimate
Xbuffer2 ck2p ck2n clock2_p clock2_n line vcc gnd demux14_clock_buffer
+ load_l=2.95u shift_l=10u tail_w=1u tail_l=2.28u  $ 0.3 mA, 833 ohm, 250 mV into ten clock pairs
Cw_clock2_p clock2_p gnd 20f    $ wire load estimate, 100 um along the second level
Cw_clock2_n clock2_n gnd 20f    $ wire load estimate
.ends demux14_inputs

* Clock load of one demux14
* The retiming latch and both clock buffers with the data held static, for a
* bench that loads the shared clocks with instances it does not simulate in full.
.subckt demux14_clock_load ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd
Xreference ib line vcc gnd bias_local
* data held at vcc
Xinputs vcc vcc ck8p ck8n ck4p ck4n ck2p ck2n retimed_p retimed_n clock4_p clock4_n clock2_p clock2_n
+ line vcc gnd demux14_inputs
.ends demux14_clock_load
