* Deserialiser clock divider
* Local clock phases; ckb lags ckt by one small inverter, under a latch's delay.
.subckt deser_clk_phases ck ckt ckb vddl gnd
Xinput_p early ck vddl vddl sg13_lv_pmos w=1u l=0.13u         $ light load on the divider above
Xinput_n early ck gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xtrue_p ckt early vddl vddl sg13_lv_pmos w=1.2u l=0.13u        $ four pass gates and the next stage
Xtrue_n ckt early gnd gnd sg13_lv_nmos w=0.6u l=0.13u
Xsplit_p late early vddl vddl sg13_lv_pmos w=0.6u l=0.13u       $ minimum delay, sets the skew
Xsplit_n late early gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xcomplement_p ckb late vddl vddl sg13_lv_pmos w=1.2u l=0.13u
Xcomplement_n ckb late gnd gnd sg13_lv_nmos w=0.6u l=0.13u
.ends deser_clk_phases

* Divide-by-two, q toggles on each rising edge of the clock
* Master and slave are static pass-gate latches. The master takes the slave's
* state from the keeper's output, two inverters behind the slave's pass gate, so
* a new state cannot reach the master before its pass gate has closed.
.subckt deser_clk_toggle ckt ckb q vddl gnd
Xmaster_pass_n slave_f ckb master gnd sg13_lv_nmos w=0.5u l=0.13u     $ the 2 GHz stage toggles at ss
Xmaster_pass_p slave_f ckt master vddl sg13_lv_pmos w=0.5u l=0.13u
Xmaster_inv_p master_b master vddl vddl sg13_lv_pmos w=1u l=0.13u     $ drives the slave pass gate
Xmaster_inv_n master_b master gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xmaster_keep_p master_f master_b vddl vddl sg13_lv_pmos w=0.3u l=0.13u  $ weak keeper
Xmaster_keep_n master_f master_b gnd gnd sg13_lv_nmos w=0.15u l=0.13u
Xmaster_hold_n master_f ckt master gnd sg13_lv_nmos w=0.15u l=0.13u
Xmaster_hold_p master_f ckb master vddl sg13_lv_pmos w=0.15u l=0.13u
Xslave_pass_n master_b ckt slave gnd sg13_lv_nmos w=0.5u l=0.13u
Xslave_pass_p master_b ckb slave vddl sg13_lv_pmos w=0.5u l=0.13u
Xslave_inv_p q slave vddl vddl sg13_lv_pmos w=1u l=0.13u              $ drives the driver and the keeper
Xslave_inv_n q slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xslave_keep_p slave_f q vddl vddl sg13_lv_pmos w=0.3u l=0.13u         $ also feeds the master's pass gate
Xslave_keep_n slave_f q gnd gnd sg13_lv_nmos w=0.15u l=0.13u
Xslave_hold_n slave_f ckb slave gnd sg13_lv_nmos w=0.15u l=0.13u
Xslave_hold_p slave_f ckt slave vddl sg13_lv_pmos w=0.15u l=0.13u
.ends deser_clk_toggle

* Clock driver, three inverters tapered by four
* early has the output's polarity two stages sooner, for the next divider.
.subckt deser_clk_driver a early y vddl gnd size=1
Xfirst_p early a vddl vddl sg13_lv_pmos w=1u l=0.13u              $ light load on the toggle
Xfirst_n early a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xsecond_p second early vddl vddl sg13_lv_pmos w={4u*size} l=0.13u ng=2
Xsecond_n second early gnd gnd sg13_lv_nmos w={2u*size} l=0.13u
Xthird_p y second vddl vddl sg13_lv_pmos w={16u*size} l=0.13u ng=6    $ 150 fF of wire and 25 tree inputs
Xthird_n y second gnd gnd sg13_lv_nmos w={8u*size} l=0.13u ng=3
.ends deser_clk_driver

.subckt deser_clk ck2 ck1g ck500 ck250 ck125 vddl gnd

* 2 GHz to 1 GHz
* The shared net clocks this stage itself and one inverter gives its complement,
* which saves two gate delays between ck2 and ck1g.
Xcomplement2_p c2b ck2 vddl vddl sg13_lv_pmos w=1u l=0.13u    $ four pass gates
Xcomplement2_n c2b ck2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xdivide2 ck2 c2b d1g vddl gnd deser_clk_toggle
Xdrive1g d1g e1g ck1g vddl gnd deser_clk_driver size=1

* 1 GHz to 500 MHz
Xphases1g e1g c1t c1b vddl gnd deser_clk_phases
Xdivide1g c1t c1b d500 vddl gnd deser_clk_toggle
Xdrive500 d500 e500 ck500 vddl gnd deser_clk_driver size=1

* 500 MHz to 250 MHz
Xphases500 e500 c5t c5b vddl gnd deser_clk_phases
Xdivide500 c5t c5b d250 vddl gnd deser_clk_toggle
Xdrive250 d250 e250 ck250 vddl gnd deser_clk_driver size=1

* 250 MHz to 125 MHz
Xphases250 e250 c25t c25b vddl gnd deser_clk_phases
Xdivide250 c25t c25b d125 vddl gnd deser_clk_toggle
Xdrive125 d125 e125 ck125 vddl gnd deser_clk_driver size=0.5    $ the logic's clock input and its wire
.ends deser_clk
