* One-to-eight tree
* Static latch, transparent while en is high; q follows d without inversion.
.subckt deser18_latch d q en enb vddl gnd
Xpass_n d en store gnd sg13_lv_nmos w=0.3u l=0.13u          $ small, light clock load
Xpass_p d enb store vddl sg13_lv_pmos w=0.3u l=0.13u
Xforward_p store_b store vddl vddl sg13_lv_pmos w=0.6u l=0.13u  $ pmos twice the nmos
Xforward_n store_b store gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xout_p q store_b vddl vddl sg13_lv_pmos w=0.6u l=0.13u        $ drives the next pass gate and its own hold gate
Xout_n q store_b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xhold_n q enb store gnd sg13_lv_nmos w=0.15u l=0.13u      $ weak, the pass gate writes over nothing
Xhold_p q en store vddl sg13_lv_pmos w=0.15u l=0.13u
Cw_store store gnd 0.3f    $ wire load estimate
Cw_q q gnd 0.5f            $ wire load estimate
.ends deser18_latch

* Local clock phases
* ckb goes through one small inverter more than ckt, so it lags ckt by that
* inverter alone, well under a latch's own delay; a latch closing on one phase
* never lets the next latch's new data through.
.subckt deser18_phases ck ckt ckb vddl gnd size=1
Xinput_p early ck vddl vddl sg13_lv_pmos w=0.6u l=0.13u       $ small, the load on the shared net
Xinput_n early ck gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xtrue_p ckt early vddl vddl sg13_lv_pmos w={0.6u*size} l=0.13u ng={size}    $ size grows with the latches on the phase
Xtrue_n ckt early gnd gnd sg13_lv_nmos w={0.3u*size} l=0.13u
Xsplit_p late early vddl vddl sg13_lv_pmos w=0.6u l=0.13u       $ minimum delay, sets the skew
Xsplit_n late early gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xcomplement_p ckb late vddl vddl sg13_lv_pmos w={0.6u*size} l=0.13u ng={size}
Xcomplement_n ckb late gnd gnd sg13_lv_nmos w={0.3u*size} l=0.13u
.ends deser18_phases

* One-to-two stage, both outputs moving on the falling clock edge
* early is sampled on the rising edge, late on the falling edge after it.
.subckt deser18_split d early late ckt ckb vddl gnd
Xearly_1 d early_1 ckb ckt vddl gnd deser18_latch
Xearly_2 early_1 early_2 ckt ckb vddl gnd deser18_latch
Xearly_3 early_2 early ckb ckt vddl gnd deser18_latch
Xlate_1 d late_1 ckt ckb vddl gnd deser18_latch
Xlate_2 late_1 late ckb ckt vddl gnd deser18_latch
.ends deser18_split

* Last one-to-two stage, both outputs moving on the rising clock edge
* early is sampled on the falling edge, late on the rising edge after it.
.subckt deser18_last_split d early late ckt ckb vddl gnd
Xearly_1 d early_1 ckt ckb vddl gnd deser18_latch
Xearly_2 early_1 early_2 ckb ckt vddl gnd deser18_latch
Xearly_3 early_2 early ckt ckb vddl gnd deser18_latch
Xlate_1 d late_1 ckb ckt vddl gnd deser18_latch
Xlate_2 late_1 late ckt ckb vddl gnd deser18_latch
.ends deser18_last_split

* Output driver, a wire and one standard-cell input
.subckt deser18_driver a y vddl gnd
Xfirst_p mid a vddl vddl sg13_lv_pmos w=0.6u l=0.13u      $ light load on the last latch
Xfirst_n mid a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xsecond_p y mid vddl vddl sg13_lv_pmos w=2u l=0.13u       $ 20 fF of wire and one standard-cell input
Xsecond_n y mid gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends deser18_driver

.subckt deser18 d ck2 ck1g ck500 ck250 q0 q1 q2 q3 q4 q5 q6 q7 vddl gnd

* local clock phases
Xphases2 ck2 c2t c2b vddl gnd deser18_phases size=1       $ 2 latches
Xphases1g ck1g c1t c1b vddl gnd deser18_phases size=2     $ 5 latches
Xphases500 ck500 c5t c5b vddl gnd deser18_phases size=4   $ 10 latches
Xphases250 ck250 c25t c25b vddl gnd deser18_phases size=8 $ 20 latches

* retime d on the rising edge of ck2
* ck1g follows ck2 by 200 to 420 ps over the corners, which puts the first
* level's edges inside each retimed bit with over 100 ps either side.
Xretime_1 d retime_1 c2b c2t vddl gnd deser18_latch
Xretime_2 retime_1 retimed c2t c2b vddl gnd deser18_latch

* first level, 1 Gb/s
Xlevel1 retimed s0 s1 c1t c1b vddl gnd deser18_split

* second level, 500 Mb/s
Xlevel2_0 s0 t0 t2 c5t c5b vddl gnd deser18_split
Xlevel2_1 s1 t1 t3 c5t c5b vddl gnd deser18_split

* third level, 250 Mb/s, every output on the rising edge of ck250
Xlevel3_0 t0 u0 u4 c25t c25b vddl gnd deser18_last_split
Xlevel3_1 t1 u1 u5 c25t c25b vddl gnd deser18_last_split
Xlevel3_2 t2 u2 u6 c25t c25b vddl gnd deser18_last_split
Xlevel3_3 t3 u3 u7 c25t c25b vddl gnd deser18_last_split

* output drivers
Xdrive0 u0 q0 vddl gnd deser18_driver
Xdrive1 u1 q1 vddl gnd deser18_driver
Xdrive2 u2 q2 vddl gnd deser18_driver
Xdrive3 u3 q3 vddl gnd deser18_driver
Xdrive4 u4 q4 vddl gnd deser18_driver
Xdrive5 u5 q5 vddl gnd deser18_driver
Xdrive6 u6 q6 vddl gnd deser18_driver
Xdrive7 u7 q7 vddl gnd deser18_driver
.ends deser18

* Clock load of one tree, for the trees that a bench does not simulate in full
.subckt deser18_clock_load ck2 ck1g ck500 ck250 vddl gnd
Xphases2 ck2 c2t c2b vddl gnd deser18_phases size=1
Xphases1g ck1g c1t c1b vddl gnd deser18_phases size=2
Xphases500 ck500 c5t c5b vddl gnd deser18_phases size=4
Xphases250 ck250 c25t c25b vddl gnd deser18_phases size=8
.ends deser18_clock_load
