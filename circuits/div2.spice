* CML divide-by-two
* Master-slave toggle on the clock group's line, for 8 to 4 GHz and 4 to 2 GHz.
* The slave opens while ckp is low, so qp and qn move on the falling edge of ckp.
.subckt div2 ckp ckn qp qn ib vcc gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* master, transparent while ckp is high, fed back inverted from the slave
Xmaster slave_n slave_p ckp ckn master_p master_n line vcc gnd div2_latch
* slave, transparent while ckn is high
Xslave master_p master_n ckn ckp slave_p slave_n line vcc gnd div2_latch

* start-up skew
* Lower one master load by 2%, so the divider leaves its balanced operating point.
* A simulation has no noise to do it.
Xstart vcc master_p gnd rppd w=0.5u l=75u       $ 39 kohm beside the 750 ohm load

* output followers
Xoutput slave_p slave_n qp qn line vcc gnd div2_output
Cw_slave_p slave_p gnd 4f    $ wire load estimate, 20 um to the master and follower
Cw_slave_n slave_n gnd 4f    $ wire load estimate
.ends div2

* Output followers of the divider
* Benches drive them alone to give a converter div2's output levels.
.subckt div2_output dp dn qp qn line vcc gnd
Xfollower_p vcc dp qp gnd npn13G2 Nx=1 selft={hbt_selft}     $ one unit at the pull current
Xfollower_n vcc dn qn gnd npn13G2 Nx=1 selft={hbt_selft}
Xpull_p qp line pull_ep gnd npn13G2 Nx=1 selft={hbt_selft}      $ 0.6 mA, slews the next stages' spine
Xrpull_p pull_ep gnd gnd rppd w=1u l=0.9u                        $ 300 ohm
Xpull_n qn line pull_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xrpull_n pull_en gnd gnd rppd w=1u l=0.9u
.ends div2_output

* CML latch of the divider
.subckt div2_latch dp dn ckp ckn qp qn line vcc gnd
Xload_p vcc qp gnd rppd w=1u l=2.63u           $ 750 ohm, 300 mV swing at 0.4 mA
Xload_n vcc qn gnd rppd w=1u l=2.63u
Xtrack_p qn dp track_e gnd npn13G2 Nx=1 selft={hbt_selft}      $ 0.4 mA switched
Xtrack_n qp dn track_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xhold_p qn qp hold_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xhold_n qp qn hold_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xclock_track track_e ckp clock_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xclock_hold hold_e ckn clock_e gnd npn13G2 Nx=1 selft={hbt_selft}
Xtail clock_e line tail_e gnd npn13G2 Nx=1 selft={hbt_selft}   $ 0.4 mA on one unit
Xrtail tail_e gnd gnd rppd w=1u l=1.57u         $ 475 ohm
Cw_p qp gnd 3f    $ wire load estimate
Cw_n qn gnd 3f    $ wire load estimate
.ends div2_latch

* Clock load of one divider
* The divider's own clock pairs, with their latches and tails, on a line that a
* bench must load with a divider it does not simulate in full.
.subckt div2_clock_load ckp ckn ib vcc gnd
Xreference ib line vcc gnd bias_local
* data held at vcc
Xmaster vcc vcc ckp ckn master_p master_n line vcc gnd div2_latch
Xslave vcc vcc ckn ckp slave_p slave_n line vcc gnd div2_latch
.ends div2_clock_load
