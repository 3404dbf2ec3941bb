* One-delay IIR equaliser, main path and taps

.subckt iir inp inn vcm outp outn tapp tapn ff4 ff3 ff2 ff1 ff0 fb4 fb3 fb2 fb1 fb0 cal ib vcc vddl gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* code logic on vddl
* A feed-forward bit runs its signal slices when cal is low and its twin slices when cal is high.
Xcal_inverter_p cal_n cal vddl vddl sg13_lv_pmos w=1u l=0.13u  ; cal inverter
Xcal_inverter_n cal_n cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff0_enable ff0 cal cal_n ff0_signal_enable ff0_twin_enable vddl gnd feedforward_enable
Xff1_enable ff1 cal cal_n ff1_signal_enable ff1_twin_enable vddl gnd feedforward_enable
Xff2_enable ff2 cal cal_n ff2_signal_enable ff2_twin_enable vddl gnd feedforward_enable
Xff3_enable ff3 cal cal_n ff3_signal_enable ff3_twin_enable vddl gnd feedforward_enable
Xff4_enable ff4 cal cal_n ff4_signal_enable ff4_twin_enable vddl gnd feedforward_enable

* main Gm, x to summer, and its twin for offset calibration
Xmain outp outn inp inn main_switch line gnd main_pair
Xmain_switch main_switch cal_n gnd gnd sg13_lv_nmos w=320u l=0.13u ng=32  ; 20 um a unit, 15 mV drop
Xtwin outp outn vcm vcm twin_switch line gnd main_pair
Xtwin_switch twin_switch cal gnd gnd sg13_lv_nmos w=320u l=0.13u ng=32

* feed-forward tap, negative sign, outputs crossed into the tap node
* Bit 4 is two weight-8 slices, so the step from code 15 to 16 compares slices at one
* current density. Each width below gives its weight with the degeneration cut short.
Xff0_signal tapn tapp inp inn ff0_signal_enable line gnd feedforward_slice degen_w=1u weight=1 switch_w=4u switch_ng=1  ; 8.09 kohm
Xff1_signal tapn tapp inp inn ff1_signal_enable line gnd feedforward_slice degen_w=2.035u weight=2 switch_w=8u switch_ng=2  ; 4.04 kohm less 57 ohm
Xff2_signal tapn tapp inp inn ff2_signal_enable line gnd feedforward_slice degen_w=4.167u weight=4 switch_w=16u switch_ng=3  ; 2.02 kohm less 72 ohm
Xff3_signal tapn tapp inp inn ff3_signal_enable line gnd feedforward_slice degen_w=8.687u weight=8 switch_w=32u switch_ng=6  ; 1.01 kohm less 75 ohm
Xff4_signal_a tapn tapp inp inn ff4_signal_enable line gnd feedforward_slice degen_w=8.687u weight=8 switch_w=32u switch_ng=6
Xff4_signal_b tapn tapp inp inn ff4_signal_enable line gnd feedforward_slice degen_w=8.687u weight=8 switch_w=32u switch_ng=6
* twins, bases at vcm, one for each signal slice
Xff0_twin tapn tapp vcm vcm ff0_twin_enable line gnd feedforward_slice degen_w=1u weight=1 switch_w=4u switch_ng=1
Xff1_twin tapn tapp vcm vcm ff1_twin_enable line gnd feedforward_slice degen_w=2.035u weight=2 switch_w=8u switch_ng=2
Xff2_twin tapn tapp vcm vcm ff2_twin_enable line gnd feedforward_slice degen_w=4.167u weight=4 switch_w=16u switch_ng=3
Xff3_twin tapn tapp vcm vcm ff3_twin_enable line gnd feedforward_slice degen_w=8.687u weight=8 switch_w=32u switch_ng=6
Xff4_twin_a tapn tapp vcm vcm ff4_twin_enable line gnd feedforward_slice degen_w=8.687u weight=8 switch_w=32u switch_ng=6
Xff4_twin_b tapn tapp vcm vcm ff4_twin_enable line gnd feedforward_slice degen_w=8.687u weight=8 switch_w=32u switch_ng=6

* feedback tap, negative sign, outputs crossed
Xfb0 tapn tapp outp outn fb0 line gnd feedback_slice degen_w=1u weight=1 switch_w=3u switch_ng=1  ; 10.9 kohm
Xfb1 tapn tapp outp outn fb1 line gnd feedback_slice degen_w=2.029u weight=2 switch_w=6u switch_ng=1  ; 5.45 kohm less 61 ohm
Xfb2 tapn tapp outp outn fb2 line gnd feedback_slice degen_w=4.134u weight=4 switch_w=12u switch_ng=2  ; 2.72 kohm less 76 ohm
Xfb3 tapn tapp outp outn fb3 line gnd feedback_slice degen_w=8.531u weight=8 switch_w=24u switch_ng=5  ; 1.36 kohm less 78 ohm
Xfb4_a tapn tapp outp outn fb4 line gnd feedback_slice degen_w=8.531u weight=8 switch_w=24u switch_ng=5
Xfb4_b tapn tapp outp outn fb4 line gnd feedback_slice degen_w=8.531u weight=8 switch_w=24u switch_ng=5

* tap node load
* The tap currents change the common mode here by up to 0.5 V with code, which the first stage tolerates.
Xload_tap_p vcc tapp gnd rppd w=8.0u l=2.8u  ; 99 ohm, its pole is part of the loop's one UI
Xload_tap_n vcc tapn gnd rppd w=8.0u l=2.8u

* wire loads
Cw_inp inp gnd 15f  ; wire load estimate, pad to three input pairs
Cw_inn inn gnd 15f
Cw_tap_p tapp gnd 18f  ; wire load estimate, 18 slices on the tap node
Cw_tap_n tapn gnd 18f
.ends iir

* main Gm pair into the summer
.subckt main_pair outp outn inp inn switch line gnd
Xpair_p outn inp emitter_p gnd npn13G2 Nx=4 selft={hbt_selft}  ; 4 mA a side, 1 mA per emitter
Xpair_n outp inn emitter_n gnd npn13G2 Nx=4 selft={hbt_selft}
Xdegen emitter_p emitter_n gnd rppd w=4.0u l=1.68u  ; 125 ohm, linear to 0.5 V peak
Xdegen_cap emitter_p emitter_n cap_cmim w=9.0u l=9.0u  ; 122 fF, zero near 10 GHz against the summer pole
Xtail_p emitter_p line tail_p gnd npn13G2 Nx=8 selft={hbt_selft}  ; 8 units
Xrtail_p tail_p switch gnd rppd w=8u l=1u
Xtail_n emitter_n line tail_n gnd npn13G2 Nx=8 selft={hbt_selft}
Xrtail_n tail_n switch gnd rppd w=8u l=1u
.ends main_pair

* enables of one feed-forward bit, signal slice with cal low and twin slice with cal high
.subckt feedforward_enable bit cal cal_n signal twin vddl gnd
Xinverter_p bit_n bit vddl vddl sg13_lv_pmos w=1u l=0.13u
Xinverter_n bit_n bit gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xsignal_p1 signal_stack bit_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xsignal_p2 signal cal signal_stack vddl sg13_lv_pmos w=2u l=0.13u
Xsignal_n1 signal bit_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xsignal_n2 signal cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xtwin_p1 twin_stack bit_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xtwin_p2 twin cal_n twin_stack vddl sg13_lv_pmos w=2u l=0.13u
Xtwin_n1 twin bit_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xtwin_n2 twin cal_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
.ends feedforward_enable

* tap slice of one binary weight
* Each slice's pair is one emitter a side, so its emitter resistance does not scale with
* the weight. The instance shortens the degeneration by the extra series resistance fitted
* from the tap sweep at tt (57 to 78 ohm), so every slice's gain follows its weight.
.subckt tap_slice outp outn inp inn enable line gnd degen_w=1u degen_l=30.9u weight=1 tail_w=1u tail_l=7.7u switch_w=4u switch_ng=1
Xpair_p outn inp emitter_p gnd npn13G2 Nx=1 selft={hbt_selft}  ; one emitter, least capacitance on both loop nodes
Xpair_n outp inn emitter_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xdegen emitter_p emitter_n gnd rppd w={degen_w} l={degen_l}  ; one length for every weight of a tap
Xtail_p emitter_p line tail_p gnd npn13G2 Nx={weight} selft={hbt_selft}  ; one unit an emitter
Xrtail_p tail_p switch gnd rppd w={weight*tail_w} l={tail_l}  ; unit width times the weight
Xtail_n emitter_n line tail_n gnd npn13G2 Nx={weight} selft={hbt_selft}
Xrtail_n tail_n switch gnd rppd w={weight*tail_w} l={tail_l}
Xswitch switch enable gnd gnd sg13_lv_nmos w={switch_w} l=0.13u ng={switch_ng}  ; width follows the current
.ends tap_slice

* feed-forward slice, 90 uA a unit
* 8.09 kohm at weight 1 puts code 31 near -0.57 at tt, linear to 0.73 V peak.
.subckt feedforward_slice outp outn inp inn enable line gnd degen_w=1u weight=1 switch_w=4u switch_ng=1
Xslice outp outn inp inn enable line gnd tap_slice degen_w={degen_w} degen_l=30.9u weight={weight} tail_w=1u tail_l=7.7u switch_w={switch_w} switch_ng={switch_ng}
.ends feedforward_slice

* feedback slice, 70 uA a unit
* 10.9 kohm at weight 1 puts code 31 near -0.57 at tt, linear to 0.76 V peak.
.subckt feedback_slice outp outn inp inn enable line gnd degen_w=1u weight=1 switch_w=3u switch_ng=1
Xslice outp outn inp inn enable line gnd tap_slice degen_w={degen_w} degen_l=41.7u weight={weight} tail_w=1u tail_l=10.5u switch_w={switch_w} switch_ng={switch_ng}
.ends feedback_slice
