* CML to CMOS converters
* c2c takes a CML latch output, as demux14's slots give it, through followers of its
* own. c2c_clock takes the second div2's output, which div2's followers already hold
* one Vbe under a latch output. Both share one receiver, c2c_receiver.

* data converter, on a latch output
.subckt c2c inp inn out ib vcc vddl gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* input followers
Xfollower_p vcc inp follow_p gnd npn13G2 Nx=1 selft={hbt_selft}    $ a base, light load on the CML output
Xfollower_n vcc inn follow_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xsink_p follow_p line sink_p gnd npn13G2 Nx=1 selft={hbt_selft}    $ about 140 uA, slews the divider on falling edges
Xrsink_p sink_p gnd gnd rppd w=0.5u l=3u                 $ six squares, about a quarter of a unit current
Xsink_n follow_n line sink_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xrsink_n sink_n gnd gnd rppd w=0.5u l=3u

* level shift, receiver and output inverters
Xreceiver follow_p follow_n out line vddl gnd c2c_receiver
.ends c2c

* clock converter, on div2's output
* A second pair of followers would leave the receiver gates near 0.4 V, where the
* pair does not switch, so div2's own followers drive the level shift. At 2.625 V with
* div2 unbiased, its output rests a Vbe at the dividers' 35 uA under vcc, 1.94 V at
* 100 C, and the gates at 1.03 V at most. vcc feeds only the bias reference.
.subckt c2c_clock inp inn out ib vcc vddl gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* level shift, receiver and output inverters
Xreceiver inp inn out line vddl gnd c2c_receiver
.ends c2c_clock

* Receiver of both converters
* Its inputs sit one Vbe under a CML latch output, from followers on vcc.
.subckt c2c_receiver inp inn out line vddl gnd

* level shift into the 1.2 V domain
* Each gate sits at a fixed 0.53 of its follower's emitter, so no sg13_lv terminal
* can pass 1.32 V while vcc is up, whether ib, vddl or the CML stage is up or not.
Xupper_p inp gate_p gnd rhigh w=0.5u l=7.8u           $ 26 kohm, 27 uA with the lower leg
Xlower_p gate_p gnd gnd rhigh w=0.5u l=8.8u           $ 29 kohm, ratio 0.53, gates near 0.8 V
Xupper_n inn gate_n gnd rhigh w=0.5u l=7.8u
Xlower_n gate_n gnd gnd rhigh w=0.5u l=8.8u
* Overcompensate each divider: edges pass at about 0.75 and settle to 0.53 within
* 0.6 ns, so a 250 mV input still steers the pair fully. The extra is a short
* boost after each edge and never changes the sign of the difference.
Xspeed_p inp gate_p cap_cmim w=5.8u l=5.8u            $ 50 fF across the upper leg
Xshunt_p gate_p gnd cap_cmim w=2.9u l=2.9u            $ 12.5 fF, with the gate about 16 fF
Xspeed_n inn gate_n cap_cmim w=5.8u l=5.8u
Xshunt_n gate_n gnd cap_cmim w=2.9u l=2.9u

* receiver bias from ib
* The sink's collector sits one pmos threshold under vddl, 0.2 to 0.4 V under its
* base, which is still short of saturation at this current.
Xbias_sink pbias line bias_e gnd npn13G2 Nx=1 selft={hbt_selft}    $ about 75 uA reference, off with ib
Xrbias_sink bias_e gnd gnd rppd w=0.5u l=6u              $ twelve squares
Xbias_diode pbias pbias vddl vddl sg13_lv_pmos w=4u l=0.5u ng=2        $ wide, keeps pbias high
Xbias_mirror nbias pbias vddl vddl sg13_lv_pmos w=4u l=0.5u ng=2       $ 1:1, long for matching
Xtail_diode nbias nbias gnd gnd sg13_lv_nmos w=1u l=0.5u               $ one unit of the tail
Xtail tail nbias gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2                 $ about 200 uA; half of it loses ck2 at ss, 0 C and 250 mV

* receiver pair with mirror load
Xpair_p load gate_p tail gnd sg13_lv_nmos w=4u l=0.13u ng=2    $ moderate inversion, gm/I near its peak
Xpair_n amp gate_n tail gnd sg13_lv_nmos w=4u l=0.13u ng=2
Xload_diode load load vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2         $ amp rests near the first inverter's threshold
Xload_mirror amp load vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2

* output inverters, tapered by three to the clock net's 25 trees and wire
* Fingers of 3 um at most: a single wide pmos finger rises two times slower.
Xinv1_p stage1 amp vddl vddl sg13_lv_pmos w=2u l=0.13u                 $ pmos twice the nmos, balanced edges
Xinv1_n stage1 amp gnd gnd sg13_lv_nmos w=1u l=0.13u
Xinv2_p stage2 stage1 vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2        $ three times the first
Xinv2_n stage2 stage1 gnd gnd sg13_lv_nmos w=3u l=0.13u
Xinv3_p stage3 stage2 vddl vddl sg13_lv_pmos w=18u l=0.13u ng=6       $ three times the second
Xinv3_n stage3 stage2 gnd gnd sg13_lv_nmos w=9u l=0.13u ng=3
Xinv4_p out stage3 vddl vddl sg13_lv_pmos w=48u l=0.13u ng=16         $ about 250 fF of ck2 wire and tree inputs at 2 GHz
Xinv4_n out stage3 gnd gnd sg13_lv_nmos w=24u l=0.13u ng=8
.ends c2c_receiver
