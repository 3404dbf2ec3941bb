* IIR delay element

* The trimmed delay is one all-pass stage whose time constant the trim sets, so
* the loop's gain at 8 GHz holds across the codes while its phase moves.
* Loads and degeneration are rppd segments of one length, 0.72 um, so that each
* stage's gain is a width ratio and holds over the corners.

* inverter, sg13_lv
.subckt trim_inverter in out vddl gnd
Xp out in vddl vddl sg13_lv_pmos w=0.6u l=0.13u
Xn out in gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends trim_inverter

* two-input nand, sg13_lv
.subckt trim_nand a b out vddl gnd
Xpa out a vddl vddl sg13_lv_pmos w=0.6u l=0.13u
Xpb out b vddl vddl sg13_lv_pmos w=0.6u l=0.13u
Xna out a stack gnd sg13_lv_nmos w=0.6u l=0.13u
Xnb stack b gnd gnd sg13_lv_nmos w=0.6u l=0.13u
.ends trim_nand

* two-input nor, sg13_lv
.subckt trim_nor a b out vddl gnd
Xpa stack a vddl vddl sg13_lv_pmos w=1.2u l=0.13u
Xpb out b stack vddl sg13_lv_pmos w=1.2u l=0.13u
Xna out a gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xnb out b gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends trim_nor

* two-input or, sg13_lv
.subckt trim_or a b out vddl gnd
Xnor a b out_n vddl gnd trim_nor
Xinverter out_n out vddl gnd trim_inverter
.ends trim_or

* two-input and, sg13_lv
.subckt trim_and a b out vddl gnd
Xnand a b out_n vddl gnd trim_nand
Xinverter out_n out vddl gnd trim_inverter
.ends trim_and

* thermometer line, out high when c or (a and b), sg13_lv
.subckt trim_line a b c out vddl gnd
Xpa stack a vddl vddl sg13_lv_pmos w=1.2u l=0.13u
Xpb stack b vddl vddl sg13_lv_pmos w=1.2u l=0.13u
Xpc out_n c stack vddl sg13_lv_pmos w=1.2u l=0.13u
Xna out_n a series gnd sg13_lv_nmos w=0.6u l=0.13u
Xnb series b gnd gnd sg13_lv_nmos w=0.6u l=0.13u
Xnc out_n c gnd gnd sg13_lv_nmos w=0.3u l=0.13u
Xinverter out_n out vddl gnd trim_inverter
.ends trim_line

* trim decoder, 4-bit code to thermometer lines 1 to 15
* Line k is high when the code is at least k. With the code as 4 upper + lower,
* line 4q + r is high when upper is at least q + 1, or upper is at least q and
* lower at least r. Line 8 is trim3 itself, so the decoder gives the other 14.
.subckt trim_decoder trim3 trim2 trim1 trim0 t1 t2 t3 t4 t5 t6 t7 t9 t10 t11 t12 t13 t14 t15 vddl gnd
* lower and upper bit pairs as thermometer
Xlower1 trim1 trim0 lower1 vddl gnd trim_or  ; lower at least 1
Xlower3 trim1 trim0 lower3 vddl gnd trim_and  ; lower 3
Xupper1 trim3 trim2 t4 vddl gnd trim_or  ; upper at least 1, line 4
Xupper3 trim3 trim2 t12 vddl gnd trim_and  ; upper 3, line 12
* codes 1 to 3
Xline1 t4 lower1 t1 vddl gnd trim_or
Xline2 t4 trim1 t2 vddl gnd trim_or
Xline3 t4 lower3 t3 vddl gnd trim_or
* codes 5 to 7
Xline5 t4 lower1 trim3 t5 vddl gnd trim_line
Xline6 t4 trim1 trim3 t6 vddl gnd trim_line
Xline7 t4 lower3 trim3 t7 vddl gnd trim_line
* codes 9 to 11
Xline9 trim3 lower1 t12 t9 vddl gnd trim_line
Xline10 trim3 trim1 t12 t10 vddl gnd trim_line
Xline11 trim3 lower3 t12 t11 vddl gnd trim_line
* codes 13 to 15
Xline13 t12 lower1 t13 vddl gnd trim_and
Xline14 t12 trim1 t14 vddl gnd trim_and
Xline15 t12 lower3 t15 vddl gnd trim_and
.ends trim_decoder

* trim unit, one cap_cmim switched to gnd at its bottom plate
.subckt trim_unit node line hold gnd size=2u switch=1u
Xcap node plate cap_cmim w={size} l={size}
Xswitch plate line gnd gnd sg13_lv_nmos w={switch} l=0.13u  ; width with area, on resistance a fifth of the cap's at 8 GHz
Xpulldown plate hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; holds an off plate at gnd
.ends trim_unit

* trim units of one side, graded for equal steps of loop delay
* The all-pass phase flattens as its time constant grows, so each unit is larger
* than the one before.
.subckt trim_bank node t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 hold gnd
Xunit1 node t1 hold gnd trim_unit size=2.49u switch=1.40u  ; 9.3 fF core
Xunit2 node t2 hold gnd trim_unit size=2.58u switch=1.50u  ; 10.0 fF core
Xunit3 node t3 hold gnd trim_unit size=2.67u switch=1.60u  ; 10.7 fF core
Xunit4 node t4 hold gnd trim_unit size=2.77u switch=1.73u  ; 11.5 fF core
Xunit5 node t5 hold gnd trim_unit size=2.89u switch=1.88u  ; 12.5 fF core
Xunit6 node t6 hold gnd trim_unit size=3.03u switch=2.07u  ; 13.8 fF core
Xunit7 node t7 hold gnd trim_unit size=3.20u switch=2.30u  ; 15.4 fF core
Xunit8 node t8 hold gnd trim_unit size=3.39u switch=2.59u  ; 17.2 fF core
Xunit9 node t9 hold gnd trim_unit size=3.61u switch=2.93u  ; 19.5 fF core
Xunit10 node t10 hold gnd trim_unit size=3.88u switch=3.39u  ; 22.6 fF core
Xunit11 node t11 hold gnd trim_unit size=4.22u switch=4.01u  ; 26.7 fF core
Xunit12 node t12 hold gnd trim_unit size=4.63u switch=4.82u  ; 32.2 fF core
Xunit13 node t13 hold gnd trim_unit size=5.15u switch=5.97u  ; 39.8 fF core
Xunit14 node t14 hold gnd trim_unit size=5.82u switch=7.62u  ; 50.8 fF core
Xunit15 node t15 hold gnd trim_unit size=6.73u switch=10.19u  ; 67.9 fF core
.ends trim_bank

* degenerated pair, 1 mA a side
.subckt delay_pair outp outn inp inn line gnd emitters=2
Xpair_p outn inp emitter_p gnd npn13G2 Nx={emitters} selft={hbt_selft}
Xpair_n outp inn emitter_n gnd npn13G2 Nx={emitters} selft={hbt_selft}
Xdegen emitter_p emitter_n gnd rppd w=0.72u l=0.72u  ; 349 ohm, linear to 0.35 V peak
Xtail_p emitter_p line tail_p gnd npn13G2 Nx=2 selft={hbt_selft}  ; 2 units
Xrtail_p tail_p gnd gnd rppd w=2u l=1u
Xtail_n emitter_n line tail_n gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_n tail_n gnd gnd rppd w=2u l=1u
Cw_emitter_p emitter_p gnd 2f  ; wire load estimate, emitter strap
Cw_emitter_n emitter_n gnd 2f
.ends delay_pair

* driver stage, 2 mA a side, low impedance into the all-pass filter
.subckt driver_stage inp inn outp outn line vcc gnd
Xpair1 outp outn inp inn line gnd delay_pair
Xpair2 outp outn inp inn line gnd delay_pair
Xload_p vcc outp gnd rppd w=2.4u l=0.72u  ; 105 ohm, gain 0.95, linear ahead of the all-pass
Xload_n vcc outn gnd rppd w=2.4u l=0.72u
Cw_outp outp gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_outn outn gnd 5f
.ends driver_stage

* gain stage, 1 mA a side
.subckt gain_stage inp inn outp outn line vcc gnd
Xpair outp outn inp inn line gnd delay_pair
Xload_p vcc outp gnd rppd w=0.54u l=0.72u  ; 465 ohm, gain 2.1, the element's DC gain as before
Xload_n vcc outn gnd rppd w=0.54u l=0.72u
Cw_outp outp gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_outn outn gnd 5f
.ends gain_stage

* all-pass stage, the trimmed delay
* out = (2 lowpass(in) - in) g: the direct pair subtracts in, and two copies of
* it take in through an rppd and cmim lowpass, so the stage's gain holds while
* its phase, 2 atan(w tau), follows tau.
.subckt allpass_stage inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 hold line vcc gnd
Xdirect outn outp inp inn line gnd delay_pair emitters=1  ; collectors crossed
Xlowpass1 outp outn filter_p filter_n line gnd delay_pair emitters=1  ; copies for the weight of 2
Xlowpass2 outp outn filter_p filter_n line gnd delay_pair emitters=1
* Single-emitter pairs here: the filter node's own capacitance sets the shortest delay.
Xfilter_p inp filter_p gnd rppd w=0.85u l=0.4u  ; 197 ohm, with the bank's capacitance the time constant
Xfilter_n inn filter_n gnd rppd w=0.85u l=0.4u
Xbank_p filter_p t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 hold gnd trim_bank
Xbank_n filter_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 hold gnd trim_bank
Xload_p vcc outp gnd rppd w=1.33u l=0.72u  ; 189 ohm, gain 0.8, 0.57 V drop
Xload_n vcc outn gnd rppd w=1.33u l=0.72u
Cw_outp outp gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_outn outn gnd 5f
Cw_filter_p filter_p gnd 6f  ; wire load estimate, 60 um along the bank
Cw_filter_n filter_n gnd 6f
.ends allpass_stage

.subckt iir_delay tapp tapn outp outn trim3 trim2 trim1 trim0 ib vcc vddl gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* trim pull-down gate, from vcc
* Gate the plates' pull-downs from vcc, not vddl: with vcc up first an off
* plate would otherwise follow its stage's output towards vcc.
Xhold_top vcc hold gnd rppd w=0.5u l=288u   ; 150 kohm
Xhold_bottom hold gnd gnd rppd w=0.5u l=190u   ; 100 kohm, 1.0 V at 2.5 V, 1.05 V at 2.625 V

* trim decoder on vddl
Xdecoder trim3 trim2 trim1 trim0 t1 t2 t3 t4 t5 t6 t7 t9 t10 t11 t12 t13 t14 t15 vddl gnd trim_decoder

* driver, all-pass and gain stages
Xdriver tapp tapn driver_p driver_n line vcc gnd driver_stage
Xallpass driver_p driver_n allpass_p allpass_n t1 t2 t3 t4 t5 t6 t7 trim3 t9 t10 t11 t12 t13 t14 t15 hold line vcc gnd allpass_stage
Xgain allpass_p allpass_n gain_p gain_n line vcc gnd gain_stage

* last stage, into the summer
Xlast_p outn gain_p last_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; 1.5 mA a side
Xlast_n outp gain_n last_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xlast_degen last_ep last_en gnd rppd w=1.0u l=0.5u  ; 194 ohm, linear to 0.3 V peak
Xlast_degen_cap last_ep last_en cap_cmim w=5.0u l=5.0u  ; 38 fF, zero near 22 GHz
Xtail_last_p last_ep line tail_last_p gnd npn13G2 Nx=3 selft={hbt_selft}  ; 3 units
Xrtail_last_p tail_last_p gnd gnd rppd w=3u l=1u
Xtail_last_n last_en line tail_last_n gnd npn13G2 Nx=3 selft={hbt_selft}
Xrtail_last_n tail_last_n gnd gnd rppd w=3u l=1u

* summer load
Xload_summer_p vcc outp gnd rppd w=6.0u l=2.2u  ; 106 ohm, main gain 1.3
Xload_summer_n vcc outn gnd rppd w=6.0u l=2.2u

* wire loads
Cw_outp outp gnd 20f  ; wire load estimate, summer to both buffers
Cw_outn outn gnd 20f
.ends iir_delay
