* Data slicer with threshold DAC
.subckt slicer dp dn ckp ckn qp qn dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ib vcc vddl gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* preamp loads
Xload_pre_p vcc pre_p gnd rppd w=1u l=1.5u     $ 446 ohm, gain 1.3, 0.27 V common-mode drop
Xload_pre_n vcc pre_n gnd rppd w=1u l=1.5u

* preamp pair
Xpre_dp pre_n dp pre_ep gnd npn13G2 Nx=1 selft={hbt_selft}       $ 0.6 mA, small input capacitance
Xpre_dn pre_p dn pre_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xdegen pre_ep pre_en gnd rppd w=1u l=2.1u       $ 600 ohm, linear past the 250 mV threshold

* preamp split tails
Xtail_pre_p pre_ep line tail_pre_p gnd npn13G2 Nx=1 selft={hbt_selft}    $ 0.6 mA each side
Xrtail_pre_p tail_pre_p gnd gnd rppd w=1.2u l=1u      $ 1.2 units
Xtail_pre_n pre_en line tail_pre_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xrtail_pre_n tail_pre_n gnd gnd rppd w=1.2u l=1u

Cw_pre_p pre_p gnd 8f    $ wire load estimate, 40 um preamp to latch and DAC
Cw_pre_n pre_n gnd 8f    $ wire load estimate

* DAC cascodes
* Hide the 11 source collectors of each bank from the preamp load.
Xcas_p pre_p cas_bias dac_p gnd npn13G2 Nx=1 selft={hbt_selft}   $ up to 0.8 mA
Xcas_n pre_n cas_bias dac_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xcas_top vcc cas_bias gnd rppd w=0.5u l=18u     $ 9.2 kohm, base at 0.77 vcc
Xcas_bottom cas_bias gnd gnd rppd w=0.5u l=60u  $ 30.6 kohm, 60 uA divider
Xcas_decap cas_bias gnd cap_cmim w=20u l=20u    $ 0.6 pF, holds the cascode base

* sign inverter
Xsign_inverter_p sign_n dac7 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xsign_inverter_n sign_n dac7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* positive bank
* Full scale is sized to 250 mV at ff, where the degeneration is 10 percent low.
* Bits 4 to 6 are 1, 2 and 4 copies of one 102 uA cell, so every large bit runs
* at the same current density and the 31/32 and 63/64 steps keep their size over
* temperature. Switch widths scale with current, so Ron stays a fixed share.
Xpos_b0 dac_p line pos_e0 gnd npn13G2 Nx=1 selft={hbt_selft}            $ 6.4 uA, 2 mV at ff, 2.2 mV at tt
Xpos_r0 pos_e0 pos_s0 gnd rppd w=0.5u l=92.3u
Xpos_m0 pos_s0 dac0 pos_t0 gnd sg13_lv_nmos w=0.3u l=0.13u
Xpos_g0 pos_t0 dac7 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xpos_b1 dac_p line pos_e1 gnd npn13G2 Nx=1 selft={hbt_selft}            $ 12.8 uA
Xpos_r1 pos_e1 pos_s1 gnd rppd w=0.5u l=43.2u
Xpos_m1 pos_s1 dac1 pos_t1 gnd sg13_lv_nmos w=0.6u l=0.13u
Xpos_g1 pos_t1 dac7 gnd gnd sg13_lv_nmos w=0.6u l=0.13u
Xpos_b2 dac_p line pos_e2 gnd npn13G2 Nx=1 selft={hbt_selft}            $ 25.6 uA
Xpos_r2 pos_e2 pos_s2 gnd rppd w=0.5u l=20u
Xpos_m2 pos_s2 dac2 pos_t2 gnd sg13_lv_nmos w=1.2u l=0.13u
Xpos_g2 pos_t2 dac7 gnd gnd sg13_lv_nmos w=1.2u l=0.13u
Xpos_b3 dac_p line pos_e3 gnd npn13G2 Nx=1 selft={hbt_selft}            $ 51 uA
Xpos_r3 pos_e3 pos_s3 gnd rppd w=1u l=18.4u
Xpos_m3 pos_s3 dac3 pos_t3 gnd sg13_lv_nmos w=2.4u l=0.13u
Xpos_g3 pos_t3 dac7 gnd gnd sg13_lv_nmos w=2.4u l=0.13u
Xpos_b4 dac_p line pos_e4 gnd npn13G2 Nx=1 selft={hbt_selft}            $ one 102 uA cell
Xpos_r4 pos_e4 pos_s4 gnd rppd w=1u l=8.35u
Xpos_m4 pos_s4 dac4 pos_t4 gnd sg13_lv_nmos w=4.8u l=0.13u
Xpos_g4 pos_t4 dac7 gnd gnd sg13_lv_nmos w=4.8u l=0.13u
Xpos_b5a dac_p line pos_e5a gnd npn13G2 Nx=1 selft={hbt_selft}          $ two cells
Xpos_r5a pos_e5a pos_s5 gnd rppd w=1u l=8.35u
Xpos_b5b dac_p line pos_e5b gnd npn13G2 Nx=1 selft={hbt_selft}
Xpos_r5b pos_e5b pos_s5 gnd rppd w=1u l=8.35u
Xpos_m5 pos_s5 dac5 pos_t5 gnd sg13_lv_nmos w=9.6u l=0.13u ng=2
Xpos_g5 pos_t5 dac7 gnd gnd sg13_lv_nmos w=9.6u l=0.13u ng=2
Xpos_b6a dac_p line pos_e6a gnd npn13G2 Nx=1 selft={hbt_selft}          $ four cells
Xpos_r6a pos_e6a pos_s6 gnd rppd w=1u l=8.35u
Xpos_b6b dac_p line pos_e6b gnd npn13G2 Nx=1 selft={hbt_selft}
Xpos_r6b pos_e6b pos_s6 gnd rppd w=1u l=8.35u
Xpos_b6c dac_p line pos_e6c gnd npn13G2 Nx=1 selft={hbt_selft}
Xpos_r6c pos_e6c pos_s6 gnd rppd w=1u l=8.35u
Xpos_b6d dac_p line pos_e6d gnd npn13G2 Nx=1 selft={hbt_selft}
Xpos_r6d pos_e6d pos_s6 gnd rppd w=1u l=8.35u
Xpos_m6 pos_s6 dac6 pos_t6 gnd sg13_lv_nmos w=19.2u l=0.13u ng=4
Xpos_g6 pos_t6 dac7 gnd gnd sg13_lv_nmos w=19.2u l=0.13u ng=4

* negative bank
Xneg_b0 dac_n line neg_e0 gnd npn13G2 Nx=1 selft={hbt_selft}            $ 6.4 uA, 2 mV at ff, 2.2 mV at tt
Xneg_r0 neg_e0 neg_s0 gnd rppd w=0.5u l=92.3u
Xneg_m0 neg_s0 dac0 neg_t0 gnd sg13_lv_nmos w=0.3u l=0.13u
Xneg_g0 neg_t0 sign_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xneg_b1 dac_n line neg_e1 gnd npn13G2 Nx=1 selft={hbt_selft}            $ 12.8 uA
Xneg_r1 neg_e1 neg_s1 gnd rppd w=0.5u l=43.2u
Xneg_m1 neg_s1 dac1 neg_t1 gnd sg13_lv_nmos w=0.6u l=0.13u
Xneg_g1 neg_t1 sign_n gnd gnd sg13_lv_nmos w=0.6u l=0.13u
Xneg_b2 dac_n line neg_e2 gnd npn13G2 Nx=1 selft={hbt_selft}            $ 25.6 uA
Xneg_r2 neg_e2 neg_s2 gnd rppd w=0.5u l=20u
Xneg_m2 neg_s2 dac2 neg_t2 gnd sg13_lv_nmos w=1.2u l=0.13u
Xneg_g2 neg_t2 sign_n gnd gnd sg13_lv_nmos w=1.2u l=0.13u
Xneg_b3 dac_n line neg_e3 gnd npn13G2 Nx=1 selft={hbt_selft}            $ 51 uA
Xneg_r3 neg_e3 neg_s3 gnd rppd w=1u l=18.4u
Xneg_m3 neg_s3 dac3 neg_t3 gnd sg13_lv_nmos w=2.4u l=0.13u
Xneg_g3 neg_t3 sign_n gnd gnd sg13_lv_nmos w=2.4u l=0.13u
Xneg_b4 dac_n line neg_e4 gnd npn13G2 Nx=1 selft={hbt_selft}            $ one 102 uA cell
Xneg_r4 neg_e4 neg_s4 gnd rppd w=1u l=8.35u
Xneg_m4 neg_s4 dac4 neg_t4 gnd sg13_lv_nmos w=4.8u l=0.13u
Xneg_g4 neg_t4 sign_n gnd gnd sg13_lv_nmos w=4.8u l=0.13u
Xneg_b5a dac_n line neg_e5a gnd npn13G2 Nx=1 selft={hbt_selft}          $ two cells
Xneg_r5a neg_e5a neg_s5 gnd rppd w=1u l=8.35u
Xneg_b5b dac_n line neg_e5b gnd npn13G2 Nx=1 selft={hbt_selft}
Xneg_r5b neg_e5b neg_s5 gnd rppd w=1u l=8.35u
Xneg_m5 neg_s5 dac5 neg_t5 gnd sg13_lv_nmos w=9.6u l=0.13u ng=2
Xneg_g5 neg_t5 sign_n gnd gnd sg13_lv_nmos w=9.6u l=0.13u ng=2
Xneg_b6a dac_n line neg_e6a gnd npn13G2 Nx=1 selft={hbt_selft}          $ four cells
Xneg_r6a neg_e6a neg_s6 gnd rppd w=1u l=8.35u
Xneg_b6b dac_n line neg_e6b gnd npn13G2 Nx=1 selft={hbt_selft}
Xneg_r6b neg_e6b neg_s6 gnd rppd w=1u l=8.35u
Xneg_b6c dac_n line neg_e6c gnd npn13G2 Nx=1 selft={hbt_selft}
Xneg_r6c neg_e6c neg_s6 gnd rppd w=1u l=8.35u
Xneg_b6d dac_n line neg_e6d gnd npn13G2 Nx=1 selft={hbt_selft}
Xneg_r6d neg_e6d neg_s6 gnd rppd w=1u l=8.35u
Xneg_m6 neg_s6 dac6 neg_t6 gnd sg13_lv_nmos w=19.2u l=0.13u ng=4
Xneg_g6 neg_t6 sign_n gnd gnd sg13_lv_nmos w=19.2u l=0.13u ng=4

* master latch, transparent while ckn is high
Xload_master_p vcc master_p gnd rppd w=1u l=0.93u   $ 300 ohm, 300 mV swing
Xload_master_n vcc master_n gnd rppd w=1u l=0.93u
Xmaster_track_p master_n pre_p master_te gnd npn13G2 Nx=1 selft={hbt_selft}   $ 1 mA switched
Xmaster_track_n master_p pre_n master_te gnd npn13G2 Nx=1 selft={hbt_selft}
Xmaster_hold_p master_n master_p master_he gnd npn13G2 Nx=1 selft={hbt_selft}
Xmaster_hold_n master_p master_n master_he gnd npn13G2 Nx=1 selft={hbt_selft}
Xmaster_clock_t master_te ckn master_ce gnd npn13G2 Nx=1 selft={hbt_selft}
Xmaster_clock_h master_he ckp master_ce gnd npn13G2 Nx=1 selft={hbt_selft}
Xmaster_tail master_ce line master_tail_e gnd npn13G2 Nx=1 selft={hbt_selft}    $ 1 mA on one unit: Vbe 34 mV above two units' at ss and 0 C, which the tail's Vce keeps
Xrmaster_tail master_tail_e gnd gnd rppd w=2u l=0.715u    $ 128 ohm, two units' current less the extra Vbe
Cw_master_p master_p gnd 5f    $ wire load estimate, 20 um to the slave
Cw_master_n master_n gnd 5f    $ wire load estimate

* slave latch, transparent while ckp is high
* Its clock pair takes two units. On one unit at 1.25 mA the on side's ohmic drop
* ate 50 mV of the clock swing, so at 100 C the off side leaked over 2 uA and the
* off hold or track device sat under 0.3 V of Vce. The master's pair stays on one
* unit: at tt, two units in both pairs sampled 2 ps later, and in this pair alone 1 ps.
Xload_slave_p vcc qp gnd rppd w=1u l=0.73u    $ 250 ohm, 310 mV swing at 1.25 mA
Xload_slave_n vcc qn gnd rppd w=1u l=0.73u
Xslave_track_p qn master_p slave_te gnd npn13G2 Nx=1 selft={hbt_selft}      $ 1.25 mA switched
Xslave_track_n qp master_n slave_te gnd npn13G2 Nx=1 selft={hbt_selft}
Xslave_hold_p qn qp slave_he gnd npn13G2 Nx=1 selft={hbt_selft}
Xslave_hold_n qp qn slave_he gnd npn13G2 Nx=1 selft={hbt_selft}
Xslave_clock_t slave_te ckp slave_ce gnd npn13G2 Nx=2 selft={hbt_selft}
Xslave_clock_h slave_he ckn slave_ce gnd npn13G2 Nx=2 selft={hbt_selft}
Xslave_tail slave_ce line slave_tail_e gnd npn13G2 Nx=1 selft={hbt_selft}     $ 1.25 mA on one unit, for the same headroom
Xrslave_tail slave_tail_e gnd gnd rppd w=2.5u l=0.68u    $ 99 ohm, 2.5 units' current less the extra Vbe

.ends slicer
