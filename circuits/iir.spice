* One-delay IIR equaliser, main path and taps

.subckt iir inp inn vcm outp outn tapp tapn ff4 ff3 ff2 ff1 ff0 fb4 fb3 fb2 fb1 fb0 cal ib vcc vddl gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* code logic on vddl
* A feed-forward bit runs its signal slice when cal is low and its twin slice when cal is high.
Xcal_inverter_p cal_n cal vddl vddl sg13_lv_pmos w=1u l=0.13u  ; cal inverter
Xcal_inverter_n cal_n cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 0 enables
Xff0_inverter_p ff0_n ff0 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xff0_inverter_n ff0_n ff0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff0_signal_gate_p1 ff0_signal_stack ff0_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff0_signal_gate_p2 ff0_signal_enable cal ff0_signal_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff0_signal_gate_n1 ff0_signal_enable ff0_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff0_signal_gate_n2 ff0_signal_enable cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff0_twin_gate_p1 ff0_twin_stack ff0_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff0_twin_gate_p2 ff0_twin_enable cal_n ff0_twin_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff0_twin_gate_n1 ff0_twin_enable ff0_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff0_twin_gate_n2 ff0_twin_enable cal_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 1 enables
Xff1_inverter_p ff1_n ff1 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xff1_inverter_n ff1_n ff1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff1_signal_gate_p1 ff1_signal_stack ff1_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff1_signal_gate_p2 ff1_signal_enable cal ff1_signal_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff1_signal_gate_n1 ff1_signal_enable ff1_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff1_signal_gate_n2 ff1_signal_enable cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff1_twin_gate_p1 ff1_twin_stack ff1_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff1_twin_gate_p2 ff1_twin_enable cal_n ff1_twin_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff1_twin_gate_n1 ff1_twin_enable ff1_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff1_twin_gate_n2 ff1_twin_enable cal_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 2 enables
Xff2_inverter_p ff2_n ff2 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xff2_inverter_n ff2_n ff2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff2_signal_gate_p1 ff2_signal_stack ff2_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff2_signal_gate_p2 ff2_signal_enable cal ff2_signal_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff2_signal_gate_n1 ff2_signal_enable ff2_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff2_signal_gate_n2 ff2_signal_enable cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff2_twin_gate_p1 ff2_twin_stack ff2_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff2_twin_gate_p2 ff2_twin_enable cal_n ff2_twin_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff2_twin_gate_n1 ff2_twin_enable ff2_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff2_twin_gate_n2 ff2_twin_enable cal_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 3 enables
Xff3_inverter_p ff3_n ff3 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xff3_inverter_n ff3_n ff3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff3_signal_gate_p1 ff3_signal_stack ff3_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff3_signal_gate_p2 ff3_signal_enable cal ff3_signal_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff3_signal_gate_n1 ff3_signal_enable ff3_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff3_signal_gate_n2 ff3_signal_enable cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff3_twin_gate_p1 ff3_twin_stack ff3_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff3_twin_gate_p2 ff3_twin_enable cal_n ff3_twin_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff3_twin_gate_n1 ff3_twin_enable ff3_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff3_twin_gate_n2 ff3_twin_enable cal_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 4 enables
Xff4_inverter_p ff4_n ff4 vddl vddl sg13_lv_pmos w=1u l=0.13u
Xff4_inverter_n ff4_n ff4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff4_signal_gate_p1 ff4_signal_stack ff4_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff4_signal_gate_p2 ff4_signal_enable cal ff4_signal_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff4_signal_gate_n1 ff4_signal_enable ff4_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff4_signal_gate_n2 ff4_signal_enable cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff4_twin_gate_p1 ff4_twin_stack ff4_n vddl vddl sg13_lv_pmos w=2u l=0.13u
Xff4_twin_gate_p2 ff4_twin_enable cal_n ff4_twin_stack vddl sg13_lv_pmos w=2u l=0.13u
Xff4_twin_gate_n1 ff4_twin_enable ff4_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u
Xff4_twin_gate_n2 ff4_twin_enable cal_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* foot level for the off signal tails
* Sit above the line less 0.5 V, so an off tail HBT passes no current, yet keep the reverse
* Vbe small while the line is down in idle or a vddl-first power-up; a pull to vddl itself
* would reverse those Vbe by up to 1.26 V, past the 1.0 V limit.
Xfoot_level_top vddl foot_level gnd rppd w=0.5u l=96u  ; 50 kohm, half of vddl with the lower
Xfoot_level_bottom foot_level gnd gnd rppd w=0.5u l=96u  ; 50 kohm, 13 uA, 45 mV sag at 1.8 uA of leak

* main Gm, x to summer
Xmain_p outn inp main_ep gnd npn13G2 Nx=4 selft={hbt_selft}  ; 4 mA a side, 1 mA per emitter
Xmain_n outp inn main_en gnd npn13G2 Nx=4 selft={hbt_selft}
Xmain_degen main_ep main_en gnd rppd w=4.0u l=1.68u  ; 125 ohm, linear to 0.5 V peak
Xmain_degen_cap main_ep main_en cap_cmim w=9.0u l=9.0u  ; 122 fF, zero near 10 GHz against the summer pole
Xtail_main_p main_ep line tail_main_p gnd npn13G2 Nx=8 selft={hbt_selft}  ; 8 units
Xrtail_main_p tail_main_p main_switch gnd rppd w=8u l=1u
Xtail_main_n main_en line tail_main_n gnd npn13G2 Nx=8 selft={hbt_selft}  ; 8 units
Xrtail_main_n tail_main_n main_switch gnd rppd w=8u l=1u
* The main switch off leaks about 1 uA at ff and 100 C, which ran through the off pair and
* passed the pad to the summer with cal high. Each foot pull lifts an off tail's foot to the
* foot level, so the tail HBTs turn off and the leak comes from the level instead.
Xmain_switch main_switch cal_n gnd gnd sg13_lv_nmos w=320u l=0.13u ng=32  ; 20 um a unit, 15 mV drop
Xmain_foot_pull main_switch cal_n foot_level vddl sg13_lv_pmos w=0.5u l=0.13u  ; carries the off switch's 1.8 uA at ff and 100 C
* twin pair for offset calibration
Xtwin_p outn vcm twin_ep gnd npn13G2 Nx=4 selft={hbt_selft}  ; 4 mA a side, 1 mA per emitter
Xtwin_n outp vcm twin_en gnd npn13G2 Nx=4 selft={hbt_selft}
Xtwin_degen twin_ep twin_en gnd rppd w=4.0u l=1.68u  ; 125 ohm, linear to 0.5 V peak
Xtwin_degen_cap twin_ep twin_en cap_cmim w=9.0u l=9.0u  ; 122 fF, zero near 10 GHz against the summer pole
Xtail_twin_p twin_ep line tail_twin_p gnd npn13G2 Nx=8 selft={hbt_selft}  ; 8 units
Xrtail_twin_p tail_twin_p twin_switch gnd rppd w=8u l=1u
Xtail_twin_n twin_en line tail_twin_n gnd npn13G2 Nx=8 selft={hbt_selft}  ; 8 units
Xrtail_twin_n tail_twin_n twin_switch gnd rppd w=8u l=1u
Xtwin_switch twin_switch cal gnd gnd sg13_lv_nmos w=320u l=0.13u ng=32  ; 20 um a unit, 15 mV drop

* feed-forward tap, negative sign
* Bits 2 to 4 run their tails at four times the density of bits 0 and 1. Their Vbe
* rises about 40 mV, which these tails need on a long -3 run at ss and 0 C (design
* review R32). The density step moves with temperature: the carries into bits 2 to 4
* step 0.80 to 1.06 codes from 0 to 100 C over the corners (isothermal estimate).
Xff0_signal_p tapp inp ff0_signal_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 1, collectors crossed
Xff0_signal_n tapn inn ff0_signal_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff0_signal_degen ff0_signal_ep ff0_signal_en gnd rppd w=1u l=19.5u  ; 5134 ohm
Xtail_ff0_signal_p ff0_signal_ep line tail_ff0_signal_p gnd npn13G2 Nx=1 selft={hbt_selft}  ; 90 uA an emitter
Xrtail_ff0_signal_p tail_ff0_signal_p ff0_signal_switch gnd rppd w=1u l=7.7u
Xtail_ff0_signal_n ff0_signal_en line tail_ff0_signal_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xrtail_ff0_signal_n tail_ff0_signal_n ff0_signal_switch gnd rppd w=1u l=7.7u
Xff0_signal_switch ff0_signal_switch ff0_signal_enable gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
Xff0_signal_foot_pull ff0_signal_switch ff0_signal_enable foot_level vddl sg13_lv_pmos w=0.5u l=0.13u  ; as the main foot's, its switch leaks at most 0.3 uA
Xff0_twin_p tapp vcm ff0_twin_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; twin slice, collectors crossed
Xff0_twin_n tapn vcm ff0_twin_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff0_twin_degen ff0_twin_ep ff0_twin_en gnd rppd w=1u l=19.5u  ; 5134 ohm
Xtail_ff0_twin_p ff0_twin_ep line tail_ff0_twin_p gnd npn13G2 Nx=1 selft={hbt_selft}  ; 90 uA an emitter
Xrtail_ff0_twin_p tail_ff0_twin_p ff0_twin_switch gnd rppd w=1u l=7.7u
Xtail_ff0_twin_n ff0_twin_en line tail_ff0_twin_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xrtail_ff0_twin_n tail_ff0_twin_n ff0_twin_switch gnd rppd w=1u l=7.7u
Xff0_twin_switch ff0_twin_switch ff0_twin_enable gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
Xff1_signal_p tapp inp ff1_signal_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 2, collectors crossed
Xff1_signal_n tapn inn ff1_signal_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff1_signal_degen ff1_signal_ep ff1_signal_en gnd rppd w=2u l=19.5u  ; 2567 ohm
Xtail_ff1_signal_p ff1_signal_ep line tail_ff1_signal_p gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff1_signal_p tail_ff1_signal_p ff1_signal_switch gnd rppd w=2u l=7.7u
Xtail_ff1_signal_n ff1_signal_en line tail_ff1_signal_n gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff1_signal_n tail_ff1_signal_n ff1_signal_switch gnd rppd w=2u l=7.7u
Xff1_signal_switch ff1_signal_switch ff1_signal_enable gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
Xff1_signal_foot_pull ff1_signal_switch ff1_signal_enable foot_level vddl sg13_lv_pmos w=0.5u l=0.13u  ; as the main foot's, its switch leaks at most 0.3 uA
Xff1_twin_p tapp vcm ff1_twin_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; twin slice, collectors crossed
Xff1_twin_n tapn vcm ff1_twin_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff1_twin_degen ff1_twin_ep ff1_twin_en gnd rppd w=2u l=19.5u  ; 2567 ohm
Xtail_ff1_twin_p ff1_twin_ep line tail_ff1_twin_p gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff1_twin_p tail_ff1_twin_p ff1_twin_switch gnd rppd w=2u l=7.7u
Xtail_ff1_twin_n ff1_twin_en line tail_ff1_twin_n gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff1_twin_n tail_ff1_twin_n ff1_twin_switch gnd rppd w=2u l=7.7u
Xff1_twin_switch ff1_twin_switch ff1_twin_enable gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
Xff2_signal_p tapp inp ff2_signal_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 4, collectors crossed
Xff2_signal_n tapn inn ff2_signal_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff2_signal_degen ff2_signal_ep ff2_signal_en gnd rppd w=4u l=19.5u  ; 1284 ohm
Xtail_ff2_signal_p ff2_signal_ep line tail_ff2_signal_p gnd npn13G2 Nx=1 selft={hbt_selft}  ; 0.32 mA on 1 unit, four times bit 0's density
Xrtail_ff2_signal_p tail_ff2_signal_p ff2_signal_switch gnd rppd w=4u l=5.9u  ; 400 ohm, the slice's current less the extra Vbe at tt
Xtail_ff2_signal_n ff2_signal_en line tail_ff2_signal_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xrtail_ff2_signal_n tail_ff2_signal_n ff2_signal_switch gnd rppd w=4u l=5.9u
Xff2_signal_switch ff2_signal_switch ff2_signal_enable gnd gnd sg13_lv_nmos w=16u l=0.13u ng=3
Xff2_signal_foot_pull ff2_signal_switch ff2_signal_enable foot_level vddl sg13_lv_pmos w=0.5u l=0.13u  ; as the main foot's, its switch leaks at most 0.3 uA
Xff2_twin_p tapp vcm ff2_twin_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; twin slice, collectors crossed
Xff2_twin_n tapn vcm ff2_twin_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff2_twin_degen ff2_twin_ep ff2_twin_en gnd rppd w=4u l=19.5u  ; 1284 ohm
Xtail_ff2_twin_p ff2_twin_ep line tail_ff2_twin_p gnd npn13G2 Nx=1 selft={hbt_selft}  ; 0.32 mA on 1 unit, four times bit 0's density
Xrtail_ff2_twin_p tail_ff2_twin_p ff2_twin_switch gnd rppd w=4u l=5.9u  ; 400 ohm, the slice's current less the extra Vbe at tt
Xtail_ff2_twin_n ff2_twin_en line tail_ff2_twin_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xrtail_ff2_twin_n tail_ff2_twin_n ff2_twin_switch gnd rppd w=4u l=5.9u
Xff2_twin_switch ff2_twin_switch ff2_twin_enable gnd gnd sg13_lv_nmos w=16u l=0.13u ng=3
Xff3_signal_p tapp inp ff3_signal_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 8, collectors crossed
Xff3_signal_n tapn inn ff3_signal_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff3_signal_degen ff3_signal_ep ff3_signal_en gnd rppd w=8u l=19.5u  ; 642 ohm
Xtail_ff3_signal_p ff3_signal_ep line tail_ff3_signal_p gnd npn13G2 Nx=2 selft={hbt_selft}  ; 0.63 mA on 2 units, four times bit 0's density
Xrtail_ff3_signal_p tail_ff3_signal_p ff3_signal_switch gnd rppd w=8u l=5.9u  ; 200 ohm, the slice's current less the extra Vbe at tt
Xtail_ff3_signal_n ff3_signal_en line tail_ff3_signal_n gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff3_signal_n tail_ff3_signal_n ff3_signal_switch gnd rppd w=8u l=5.9u
Xff3_signal_switch ff3_signal_switch ff3_signal_enable gnd gnd sg13_lv_nmos w=32u l=0.13u ng=6
Xff3_signal_foot_pull ff3_signal_switch ff3_signal_enable foot_level vddl sg13_lv_pmos w=0.5u l=0.13u  ; as the main foot's, its switch leaks at most 0.3 uA
Xff3_twin_p tapp vcm ff3_twin_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; twin slice, collectors crossed
Xff3_twin_n tapn vcm ff3_twin_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff3_twin_degen ff3_twin_ep ff3_twin_en gnd rppd w=8u l=19.5u  ; 642 ohm
Xtail_ff3_twin_p ff3_twin_ep line tail_ff3_twin_p gnd npn13G2 Nx=2 selft={hbt_selft}  ; 0.63 mA on 2 units, four times bit 0's density
Xrtail_ff3_twin_p tail_ff3_twin_p ff3_twin_switch gnd rppd w=8u l=5.9u  ; 200 ohm, the slice's current less the extra Vbe at tt
Xtail_ff3_twin_n ff3_twin_en line tail_ff3_twin_n gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff3_twin_n tail_ff3_twin_n ff3_twin_switch gnd rppd w=8u l=5.9u
Xff3_twin_switch ff3_twin_switch ff3_twin_enable gnd gnd sg13_lv_nmos w=32u l=0.13u ng=6
Xff4_signal_p tapp inp ff4_signal_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 16, collectors crossed
Xff4_signal_n tapn inn ff4_signal_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff4_signal_degen ff4_signal_ep ff4_signal_en gnd rppd w=16u l=19.5u  ; 321 ohm
Xtail_ff4_signal_p0 ff4_signal_ep line tail_ff4_signal_p0 gnd npn13G2 Nx=2 selft={hbt_selft}  ; 0.63 mA on 2 units, four times bit 0's density
Xrtail_ff4_signal_p0 tail_ff4_signal_p0 ff4_signal_switch gnd rppd w=8u l=5.9u  ; 200 ohm, the slice's current less the extra Vbe at tt
Xtail_ff4_signal_p1 ff4_signal_ep line tail_ff4_signal_p1 gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff4_signal_p1 tail_ff4_signal_p1 ff4_signal_switch gnd rppd w=8u l=5.9u
Xtail_ff4_signal_n0 ff4_signal_en line tail_ff4_signal_n0 gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff4_signal_n0 tail_ff4_signal_n0 ff4_signal_switch gnd rppd w=8u l=5.9u
Xtail_ff4_signal_n1 ff4_signal_en line tail_ff4_signal_n1 gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff4_signal_n1 tail_ff4_signal_n1 ff4_signal_switch gnd rppd w=8u l=5.9u
Xff4_signal_switch ff4_signal_switch ff4_signal_enable gnd gnd sg13_lv_nmos w=64u l=0.13u ng=13
Xff4_signal_foot_pull ff4_signal_switch ff4_signal_enable foot_level vddl sg13_lv_pmos w=0.5u l=0.13u  ; as the main foot's, its switch leaks at most 0.3 uA
Xff4_twin_p tapp vcm ff4_twin_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; twin slice, collectors crossed
Xff4_twin_n tapn vcm ff4_twin_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xff4_twin_degen ff4_twin_ep ff4_twin_en gnd rppd w=16u l=19.5u  ; 321 ohm
Xtail_ff4_twin_p0 ff4_twin_ep line tail_ff4_twin_p0 gnd npn13G2 Nx=2 selft={hbt_selft}  ; 0.63 mA on 2 units, four times bit 0's density
Xrtail_ff4_twin_p0 tail_ff4_twin_p0 ff4_twin_switch gnd rppd w=8u l=5.9u  ; 200 ohm, the slice's current less the extra Vbe at tt
Xtail_ff4_twin_p1 ff4_twin_ep line tail_ff4_twin_p1 gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff4_twin_p1 tail_ff4_twin_p1 ff4_twin_switch gnd rppd w=8u l=5.9u
Xtail_ff4_twin_n0 ff4_twin_en line tail_ff4_twin_n0 gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff4_twin_n0 tail_ff4_twin_n0 ff4_twin_switch gnd rppd w=8u l=5.9u
Xtail_ff4_twin_n1 ff4_twin_en line tail_ff4_twin_n1 gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_ff4_twin_n1 tail_ff4_twin_n1 ff4_twin_switch gnd rppd w=8u l=5.9u
Xff4_twin_switch ff4_twin_switch ff4_twin_enable gnd gnd sg13_lv_nmos w=64u l=0.13u ng=13

* feedback tap, negative sign
Xfb0_p tapp outp fb0_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 1, collectors crossed
Xfb0_n tapn outn fb0_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xfb0_degen fb0_ep fb0_en gnd rppd w=1u l=27.0u  ; 7084 ohm
Xtail_fb0_p fb0_ep line tail_fb0_p gnd npn13G2 Nx=1 selft={hbt_selft}  ; 70 uA an emitter
Xrtail_fb0_p tail_fb0_p fb0_switch gnd rppd w=1u l=10.5u
Xtail_fb0_n fb0_en line tail_fb0_n gnd npn13G2 Nx=1 selft={hbt_selft}
Xrtail_fb0_n tail_fb0_n fb0_switch gnd rppd w=1u l=10.5u
Xfb0_switch fb0_switch fb0 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1
Xfb1_p tapp outp fb1_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 2, collectors crossed
Xfb1_n tapn outn fb1_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xfb1_degen fb1_ep fb1_en gnd rppd w=2u l=27.0u  ; 3542 ohm
Xtail_fb1_p fb1_ep line tail_fb1_p gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_fb1_p tail_fb1_p fb1_switch gnd rppd w=2u l=10.5u
Xtail_fb1_n fb1_en line tail_fb1_n gnd npn13G2 Nx=2 selft={hbt_selft}
Xrtail_fb1_n tail_fb1_n fb1_switch gnd rppd w=2u l=10.5u
Xfb1_switch fb1_switch fb1 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=1
Xfb2_p tapp outp fb2_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 4, collectors crossed
Xfb2_n tapn outn fb2_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xfb2_degen fb2_ep fb2_en gnd rppd w=4u l=27.0u  ; 1771 ohm
Xtail_fb2_p fb2_ep line tail_fb2_p gnd npn13G2 Nx=4 selft={hbt_selft}
Xrtail_fb2_p tail_fb2_p fb2_switch gnd rppd w=4u l=10.5u
Xtail_fb2_n fb2_en line tail_fb2_n gnd npn13G2 Nx=4 selft={hbt_selft}
Xrtail_fb2_n tail_fb2_n fb2_switch gnd rppd w=4u l=10.5u
Xfb2_switch fb2_switch fb2 gnd gnd sg13_lv_nmos w=12u l=0.13u ng=2
Xfb3_p tapp outp fb3_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 8, collectors crossed
Xfb3_n tapn outn fb3_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xfb3_degen fb3_ep fb3_en gnd rppd w=8u l=27.0u  ; 886 ohm
Xtail_fb3_p fb3_ep line tail_fb3_p gnd npn13G2 Nx=8 selft={hbt_selft}
Xrtail_fb3_p tail_fb3_p fb3_switch gnd rppd w=8u l=10.5u
Xtail_fb3_n fb3_en line tail_fb3_n gnd npn13G2 Nx=8 selft={hbt_selft}
Xrtail_fb3_n tail_fb3_n fb3_switch gnd rppd w=8u l=10.5u
Xfb3_switch fb3_switch fb3 gnd gnd sg13_lv_nmos w=24u l=0.13u ng=5
Xfb4_p tapp outp fb4_ep gnd npn13G2 Nx=1 selft={hbt_selft}  ; slice 16, collectors crossed
Xfb4_n tapn outn fb4_en gnd npn13G2 Nx=1 selft={hbt_selft}
Xfb4_degen fb4_ep fb4_en gnd rppd w=16u l=27.0u  ; 443 ohm
Xtail_fb4_p0 fb4_ep line tail_fb4_p0 gnd npn13G2 Nx=8 selft={hbt_selft}
Xrtail_fb4_p0 tail_fb4_p0 fb4_switch gnd rppd w=8u l=10.5u
Xtail_fb4_p1 fb4_ep line tail_fb4_p1 gnd npn13G2 Nx=8 selft={hbt_selft}
Xrtail_fb4_p1 tail_fb4_p1 fb4_switch gnd rppd w=8u l=10.5u
Xtail_fb4_n0 fb4_en line tail_fb4_n0 gnd npn13G2 Nx=8 selft={hbt_selft}
Xrtail_fb4_n0 tail_fb4_n0 fb4_switch gnd rppd w=8u l=10.5u
Xtail_fb4_n1 fb4_en line tail_fb4_n1 gnd npn13G2 Nx=8 selft={hbt_selft}
Xrtail_fb4_n1 tail_fb4_n1 fb4_switch gnd rppd w=8u l=10.5u
Xfb4_switch fb4_switch fb4 gnd gnd sg13_lv_nmos w=48u l=0.13u ng=10

* tap node load
* The tap currents change the common mode here by up to 0.5 V with code, which the first stage tolerates.
Xload_tap_p vcc tapp gnd rppd w=8.0u l=2.8u  ; 99 ohm, full-code taps reach -0.45 at ss
Xload_tap_n vcc tapn gnd rppd w=8.0u l=2.8u

* wire loads
Cw_inp inp gnd 15f  ; wire load estimate, pad to three input pairs
Cw_inn inn gnd 15f
Cw_tap_p tapp gnd 15f  ; wire load estimate, 31 slices on the tap node
Cw_tap_n tapn gnd 15f
.ends iir
