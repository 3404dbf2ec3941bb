* IIR delay element

* delay stage, seven in a chain from the tap node
.subckt delay_stage inp inn outp outn trim3 trim2 trim1 trim0 hold ib vcc gnd
Xpair_p outn inp emitter_p gnd npn13G2 Nx=1 selft={hbt_selft}  ; 1.0 mA a side
Xpair_n outp inn emitter_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xdegen emitter_p emitter_n gnd rppd w=1.0u l=1.1u  ; 350 ohm, linear to 0.35 V peak
Xtail_p emitter_p ib tail_p gnd npn13G2 Nx=2 selft={hbt_selft}  ; 2 units
Xrtail_p tail_p gnd gnd rppd w=2u l=1u
Xtail_n emitter_n ib tail_n gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_n tail_n gnd gnd rppd w=2u l=1u
Xload_p vcc outp gnd rppd w=1.0u l=0.72u  ; 251 ohm, gain 1 and 7 ps at trim 0
Xload_n vcc outn gnd rppd w=1.0u l=0.72u

* fixed delay
* Centre the trim range on one UI: code 0 sits near 60 ps at ss and code 15 near 65 ps at ff.
Xfixed_cap_p outp gnd cap_cmim w=1.53u l=1.53u  ; 3.5 fF
Xfixed_cap_n outn gnd cap_cmim w=1.53u l=1.53u

* trim plates, switched to gnd by the trim bits
* Each bit is 1.62 fF a unit of weight plus 1.04 fF, about what an off plate still
* couples through its switch, so the loop delay steps evenly. Switch width follows
* the cap, 0.163 um a fF, so every plate has one time constant.
Xtrim_cap_p0 outp plate_p0 cap_cmim w=1.33u l=1.33u  ; 2.7 fF, trim bit 0
Xtrim_switch_p0 plate_p0 trim0 gnd gnd sg13_lv_nmos w=0.43u l=0.13u
Xtrim_pulldown_p0 plate_p0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
Xtrim_cap_n0 outn plate_n0 cap_cmim w=1.33u l=1.33u
Xtrim_switch_n0 plate_n0 trim0 gnd gnd sg13_lv_nmos w=0.43u l=0.13u
Xtrim_pulldown_n0 plate_n0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Xtrim_cap_p1 outp plate_p1 cap_cmim w=1.69u l=1.69u  ; 4.3 fF, trim bit 1
Xtrim_switch_p1 plate_p1 trim1 gnd gnd sg13_lv_nmos w=0.70u l=0.13u
Xtrim_pulldown_p1 plate_p1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
Xtrim_cap_n1 outn plate_n1 cap_cmim w=1.69u l=1.69u
Xtrim_switch_n1 plate_n1 trim1 gnd gnd sg13_lv_nmos w=0.70u l=0.13u
Xtrim_pulldown_n1 plate_n1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Xtrim_cap_p2 outp plate_p2 cap_cmim w=2.24u l=2.24u  ; 7.5 fF, trim bit 2
Xtrim_switch_p2 plate_p2 trim2 gnd gnd sg13_lv_nmos w=1.22u l=0.13u
Xtrim_pulldown_p2 plate_p2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
Xtrim_cap_n2 outn plate_n2 cap_cmim w=2.24u l=2.24u
Xtrim_switch_n2 plate_n2 trim2 gnd gnd sg13_lv_nmos w=1.22u l=0.13u
Xtrim_pulldown_n2 plate_n2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Xtrim_cap_p3 outp plate_p3 cap_cmim w=3.05u l=3.05u  ; 14.0 fF, trim bit 3
Xtrim_switch_p3 plate_p3 trim3 gnd gnd sg13_lv_nmos w=2.28u l=0.13u
Xtrim_pulldown_p3 plate_p3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
Xtrim_cap_n3 outn plate_n3 cap_cmim w=3.05u l=3.05u
Xtrim_switch_n3 plate_n3 trim3 gnd gnd sg13_lv_nmos w=2.28u l=0.13u
Xtrim_pulldown_n3 plate_n3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u

Cw_outp outp gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_outn outn gnd 5f
.ends delay_stage

.subckt iir_delay tapp tapn outp outn trim3 trim2 trim1 trim0 ib vcc vddl gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* trim pull-down gate, from vcc
* Gate the plates' pull-downs from vcc, not vddl: with vcc up first an off
* plate would otherwise follow its stage's output towards vcc.
Xhold_top vcc hold gnd rppd w=0.5u l=288u   ; 150 kohm
Xhold_bottom hold gnd gnd rppd w=0.5u l=190u   ; 100 kohm, 1.0 V at 2.5 V, 1.05 V at 2.625 V

* delay stages 1 to 7
Xdelay1 tapp tapn delay1_p delay1_n trim3 trim2 trim1 trim0 hold line vcc gnd delay_stage
Xdelay2 delay1_p delay1_n delay2_p delay2_n trim3 trim2 trim1 trim0 hold line vcc gnd delay_stage
Xdelay3 delay2_p delay2_n delay3_p delay3_n trim3 trim2 trim1 trim0 hold line vcc gnd delay_stage
Xdelay4 delay3_p delay3_n delay4_p delay4_n trim3 trim2 trim1 trim0 hold line vcc gnd delay_stage
Xdelay5 delay4_p delay4_n delay5_p delay5_n trim3 trim2 trim1 trim0 hold line vcc gnd delay_stage
Xdelay6 delay5_p delay5_n delay6_p delay6_n trim3 trim2 trim1 trim0 hold line vcc gnd delay_stage
Xdelay7 delay6_p delay6_n delay7_p delay7_n trim3 trim2 trim1 trim0 hold line vcc gnd delay_stage

* delay stage 8, into the summer
Xdelay8_p outn delay7_p delay8_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; 1.5 mA a side
Xdelay8_n outp delay7_n delay8_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xdelay8_degen delay8_ep delay8_en gnd rppd w=1.0u l=0.5u  ; 194 ohm, linear to 0.3 V peak
Xdelay8_degen_cap delay8_ep delay8_en cap_cmim w=5.0u l=5.0u  ; 38 fF, zero near 22 GHz
Xtail_delay8_p delay8_ep line tail_delay8_p gnd npn13G2 Nx=3 selft={hbt_selft}  ; 3 units
Xrtail_delay8_p tail_delay8_p gnd gnd rppd w=3u l=1u
Xtail_delay8_n delay8_en line tail_delay8_n gnd npn13G2 Nx=3 selft={hbt_selft}
Xrtail_delay8_n tail_delay8_n gnd gnd rppd w=3u l=1u

* summer load
Xload_summer_p vcc outp gnd rppd w=6.0u l=2.2u  ; 106 ohm, main gain 1.3
Xload_summer_n vcc outn gnd rppd w=6.0u l=2.2u

* The summer's routes to other cells are estimated in rx_afe.
.ends iir_delay
