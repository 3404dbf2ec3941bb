* One-delay IIR equaliser
.subckt iir inp inn vcm outp outn ff4 ff3 ff2 ff1 ff0 fb4 fb3 fb2 fb1 fb0 trim3 trim2 trim1 trim0 cal ib vcc vddl gnd

* code logic on vddl
* A feed-forward bit runs its signal slice when cal is low and its twin slice when cal is high.
xm_calb_p calb cal vddl vddl sg13_lv_pmos w=1u l=0.13u  ; cal inverter
xm_calb_n calb cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 0 enables
xm_ff0b_p ff0b ff0 vddl vddl sg13_lv_pmos w=1u l=0.13u
xm_ff0b_n ff0b ff0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff0s_p1 ff0sm ff0b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff0s_p2 ff0s cal ff0sm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff0s_n1 ff0s ff0b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff0s_n2 ff0s cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff0t_p1 ff0tm ff0b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff0t_p2 ff0t calb ff0tm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff0t_n1 ff0t ff0b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff0t_n2 ff0t calb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 1 enables
xm_ff1b_p ff1b ff1 vddl vddl sg13_lv_pmos w=1u l=0.13u
xm_ff1b_n ff1b ff1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff1s_p1 ff1sm ff1b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff1s_p2 ff1s cal ff1sm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff1s_n1 ff1s ff1b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff1s_n2 ff1s cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff1t_p1 ff1tm ff1b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff1t_p2 ff1t calb ff1tm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff1t_n1 ff1t ff1b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff1t_n2 ff1t calb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 2 enables
xm_ff2b_p ff2b ff2 vddl vddl sg13_lv_pmos w=1u l=0.13u
xm_ff2b_n ff2b ff2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff2s_p1 ff2sm ff2b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff2s_p2 ff2s cal ff2sm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff2s_n1 ff2s ff2b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff2s_n2 ff2s cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff2t_p1 ff2tm ff2b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff2t_p2 ff2t calb ff2tm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff2t_n1 ff2t ff2b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff2t_n2 ff2t calb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 3 enables
xm_ff3b_p ff3b ff3 vddl vddl sg13_lv_pmos w=1u l=0.13u
xm_ff3b_n ff3b ff3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff3s_p1 ff3sm ff3b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff3s_p2 ff3s cal ff3sm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff3s_n1 ff3s ff3b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff3s_n2 ff3s cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff3t_p1 ff3tm ff3b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff3t_p2 ff3t calb ff3tm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff3t_n1 ff3t ff3b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff3t_n2 ff3t calb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* feed-forward bit 4 enables
xm_ff4b_p ff4b ff4 vddl vddl sg13_lv_pmos w=1u l=0.13u
xm_ff4b_n ff4b ff4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff4s_p1 ff4sm ff4b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff4s_p2 ff4s cal ff4sm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff4s_n1 ff4s ff4b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff4s_n2 ff4s cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff4t_p1 ff4tm ff4b vddl vddl sg13_lv_pmos w=2u l=0.13u
xm_ff4t_p2 ff4t calb ff4tm vddl sg13_lv_pmos w=2u l=0.13u
xm_ff4t_n1 ff4t ff4b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_ff4t_n2 ff4t calb gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* main Gm, x to summer
xq_mp outn inp mep gnd npn13G2 Nx=4  ; 4 mA a side, 1 mA per emitter
xq_mn outp inn men gnd npn13G2 Nx=4
xr_mdeg mep men gnd rppd w=4.0u l=1.68u  ; 125 ohm, linear to 0.5 V peak
xc_mdeg mep men cap_cmim w=9.0u l=9.0u  ; 122 fF, zero near 10 GHz against the summer pole
xq_msp mep ib mspe gnd npn13G2 Nx=8  ; 8 units
xr_msp mspe msw gnd rppd w=8u l=1u
xq_msn men ib msne gnd npn13G2 Nx=8  ; 8 units
xr_msn msne msw gnd rppd w=8u l=1u
xm_msw msw calb gnd gnd sg13_lv_nmos w=320u l=0.13u ng=32  ; 20 um a unit, 15 mV drop
* twin pair for offset calibration
xq_tp outn vcm tep gnd npn13G2 Nx=4  ; 4 mA a side, 1 mA per emitter
xq_tn outp vcm ten gnd npn13G2 Nx=4
xr_tdeg tep ten gnd rppd w=4.0u l=1.68u  ; 125 ohm, linear to 0.5 V peak
xc_tdeg tep ten cap_cmim w=9.0u l=9.0u  ; 122 fF, zero near 10 GHz against the summer pole
xq_tsp tep ib tspe gnd npn13G2 Nx=8  ; 8 units
xr_tsp tspe tsw gnd rppd w=8u l=1u
xq_tsn ten ib tsne gnd npn13G2 Nx=8  ; 8 units
xr_tsn tsne tsw gnd rppd w=8u l=1u
xm_tsw tsw cal gnd gnd sg13_lv_nmos w=320u l=0.13u ng=32  ; 20 um a unit, 15 mV drop

* feed-forward tap, negative sign
xq_ff0sp tapp inp ff0sep gnd npn13G2 Nx=1  ; slice 1, collectors crossed
xq_ff0sn tapn inn ff0sen gnd npn13G2 Nx=1
xr_ff0sdeg ff0sep ff0sen gnd rppd w=1u l=19.5u  ; 5134 ohm
xq_ff0ssp ff0sep ib ff0sspe gnd npn13G2 Nx=1  ; 90 uA an emitter
xr_ff0ssp ff0sspe ff0ssw gnd rppd w=1u l=7.7u
xq_ff0ssn ff0sen ib ff0ssne gnd npn13G2 Nx=1
xr_ff0ssn ff0ssne ff0ssw gnd rppd w=1u l=7.7u
xm_ff0ssw ff0ssw ff0s gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
xq_ff0tp tapp vcm ff0tep gnd npn13G2 Nx=1  ; twin slice, collectors crossed
xq_ff0tn tapn vcm ff0ten gnd npn13G2 Nx=1
xr_ff0tdeg ff0tep ff0ten gnd rppd w=1u l=19.5u  ; 5134 ohm
xq_ff0tsp ff0tep ib ff0tspe gnd npn13G2 Nx=1  ; 90 uA an emitter
xr_ff0tsp ff0tspe ff0tsw gnd rppd w=1u l=7.7u
xq_ff0tsn ff0ten ib ff0tsne gnd npn13G2 Nx=1
xr_ff0tsn ff0tsne ff0tsw gnd rppd w=1u l=7.7u
xm_ff0tsw ff0tsw ff0t gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
xq_ff1sp tapp inp ff1sep gnd npn13G2 Nx=1  ; slice 2, collectors crossed
xq_ff1sn tapn inn ff1sen gnd npn13G2 Nx=1
xr_ff1sdeg ff1sep ff1sen gnd rppd w=2u l=19.5u  ; 2567 ohm
xq_ff1ssp ff1sep ib ff1sspe gnd npn13G2 Nx=2
xr_ff1ssp ff1sspe ff1ssw gnd rppd w=2u l=7.7u
xq_ff1ssn ff1sen ib ff1ssne gnd npn13G2 Nx=2
xr_ff1ssn ff1ssne ff1ssw gnd rppd w=2u l=7.7u
xm_ff1ssw ff1ssw ff1s gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xq_ff1tp tapp vcm ff1tep gnd npn13G2 Nx=1  ; twin slice, collectors crossed
xq_ff1tn tapn vcm ff1ten gnd npn13G2 Nx=1
xr_ff1tdeg ff1tep ff1ten gnd rppd w=2u l=19.5u  ; 2567 ohm
xq_ff1tsp ff1tep ib ff1tspe gnd npn13G2 Nx=2
xr_ff1tsp ff1tspe ff1tsw gnd rppd w=2u l=7.7u
xq_ff1tsn ff1ten ib ff1tsne gnd npn13G2 Nx=2
xr_ff1tsn ff1tsne ff1tsw gnd rppd w=2u l=7.7u
xm_ff1tsw ff1tsw ff1t gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xq_ff2sp tapp inp ff2sep gnd npn13G2 Nx=1  ; slice 4, collectors crossed
xq_ff2sn tapn inn ff2sen gnd npn13G2 Nx=1
xr_ff2sdeg ff2sep ff2sen gnd rppd w=4u l=19.5u  ; 1284 ohm
xq_ff2ssp ff2sep ib ff2sspe gnd npn13G2 Nx=4
xr_ff2ssp ff2sspe ff2ssw gnd rppd w=4u l=7.7u
xq_ff2ssn ff2sen ib ff2ssne gnd npn13G2 Nx=4
xr_ff2ssn ff2ssne ff2ssw gnd rppd w=4u l=7.7u
xm_ff2ssw ff2ssw ff2s gnd gnd sg13_lv_nmos w=16u l=0.13u ng=3
xq_ff2tp tapp vcm ff2tep gnd npn13G2 Nx=1  ; twin slice, collectors crossed
xq_ff2tn tapn vcm ff2ten gnd npn13G2 Nx=1
xr_ff2tdeg ff2tep ff2ten gnd rppd w=4u l=19.5u  ; 1284 ohm
xq_ff2tsp ff2tep ib ff2tspe gnd npn13G2 Nx=4
xr_ff2tsp ff2tspe ff2tsw gnd rppd w=4u l=7.7u
xq_ff2tsn ff2ten ib ff2tsne gnd npn13G2 Nx=4
xr_ff2tsn ff2tsne ff2tsw gnd rppd w=4u l=7.7u
xm_ff2tsw ff2tsw ff2t gnd gnd sg13_lv_nmos w=16u l=0.13u ng=3
xq_ff3sp tapp inp ff3sep gnd npn13G2 Nx=1  ; slice 8, collectors crossed
xq_ff3sn tapn inn ff3sen gnd npn13G2 Nx=1
xr_ff3sdeg ff3sep ff3sen gnd rppd w=8u l=19.5u  ; 642 ohm
xq_ff3ssp ff3sep ib ff3sspe gnd npn13G2 Nx=8
xr_ff3ssp ff3sspe ff3ssw gnd rppd w=8u l=7.7u
xq_ff3ssn ff3sen ib ff3ssne gnd npn13G2 Nx=8
xr_ff3ssn ff3ssne ff3ssw gnd rppd w=8u l=7.7u
xm_ff3ssw ff3ssw ff3s gnd gnd sg13_lv_nmos w=32u l=0.13u ng=6
xq_ff3tp tapp vcm ff3tep gnd npn13G2 Nx=1  ; twin slice, collectors crossed
xq_ff3tn tapn vcm ff3ten gnd npn13G2 Nx=1
xr_ff3tdeg ff3tep ff3ten gnd rppd w=8u l=19.5u  ; 642 ohm
xq_ff3tsp ff3tep ib ff3tspe gnd npn13G2 Nx=8
xr_ff3tsp ff3tspe ff3tsw gnd rppd w=8u l=7.7u
xq_ff3tsn ff3ten ib ff3tsne gnd npn13G2 Nx=8
xr_ff3tsn ff3tsne ff3tsw gnd rppd w=8u l=7.7u
xm_ff3tsw ff3tsw ff3t gnd gnd sg13_lv_nmos w=32u l=0.13u ng=6
xq_ff4sp tapp inp ff4sep gnd npn13G2 Nx=1  ; slice 16, collectors crossed
xq_ff4sn tapn inn ff4sen gnd npn13G2 Nx=1
xr_ff4sdeg ff4sep ff4sen gnd rppd w=16u l=19.5u  ; 321 ohm
xq_ff4ssp_0 ff4sep ib ff4sspe_0 gnd npn13G2 Nx=8
xr_ff4ssp_0 ff4sspe_0 ff4ssw gnd rppd w=8u l=7.7u
xq_ff4ssp_1 ff4sep ib ff4sspe_1 gnd npn13G2 Nx=8
xr_ff4ssp_1 ff4sspe_1 ff4ssw gnd rppd w=8u l=7.7u
xq_ff4ssn_0 ff4sen ib ff4ssne_0 gnd npn13G2 Nx=8
xr_ff4ssn_0 ff4ssne_0 ff4ssw gnd rppd w=8u l=7.7u
xq_ff4ssn_1 ff4sen ib ff4ssne_1 gnd npn13G2 Nx=8
xr_ff4ssn_1 ff4ssne_1 ff4ssw gnd rppd w=8u l=7.7u
xm_ff4ssw ff4ssw ff4s gnd gnd sg13_lv_nmos w=64u l=0.13u ng=13
xq_ff4tp tapp vcm ff4tep gnd npn13G2 Nx=1  ; twin slice, collectors crossed
xq_ff4tn tapn vcm ff4ten gnd npn13G2 Nx=1
xr_ff4tdeg ff4tep ff4ten gnd rppd w=16u l=19.5u  ; 321 ohm
xq_ff4tsp_0 ff4tep ib ff4tspe_0 gnd npn13G2 Nx=8
xr_ff4tsp_0 ff4tspe_0 ff4tsw gnd rppd w=8u l=7.7u
xq_ff4tsp_1 ff4tep ib ff4tspe_1 gnd npn13G2 Nx=8
xr_ff4tsp_1 ff4tspe_1 ff4tsw gnd rppd w=8u l=7.7u
xq_ff4tsn_0 ff4ten ib ff4tsne_0 gnd npn13G2 Nx=8
xr_ff4tsn_0 ff4tsne_0 ff4tsw gnd rppd w=8u l=7.7u
xq_ff4tsn_1 ff4ten ib ff4tsne_1 gnd npn13G2 Nx=8
xr_ff4tsn_1 ff4tsne_1 ff4tsw gnd rppd w=8u l=7.7u
xm_ff4tsw ff4tsw ff4t gnd gnd sg13_lv_nmos w=64u l=0.13u ng=13

* feedback tap, negative sign
xq_fb0sp tapp outp fb0sep gnd npn13G2 Nx=1  ; slice 1, collectors crossed
xq_fb0sn tapn outn fb0sen gnd npn13G2 Nx=1
xr_fb0sdeg fb0sep fb0sen gnd rppd w=1u l=27.0u  ; 7084 ohm
xq_fb0ssp fb0sep ib fb0sspe gnd npn13G2 Nx=1  ; 70 uA an emitter
xr_fb0ssp fb0sspe fb0ssw gnd rppd w=1u l=10.5u
xq_fb0ssn fb0sen ib fb0ssne gnd npn13G2 Nx=1
xr_fb0ssn fb0ssne fb0ssw gnd rppd w=1u l=10.5u
xm_fb0ssw fb0ssw fb0 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1
xq_fb1sp tapp outp fb1sep gnd npn13G2 Nx=1  ; slice 2, collectors crossed
xq_fb1sn tapn outn fb1sen gnd npn13G2 Nx=1
xr_fb1sdeg fb1sep fb1sen gnd rppd w=2u l=27.0u  ; 3542 ohm
xq_fb1ssp fb1sep ib fb1sspe gnd npn13G2 Nx=2
xr_fb1ssp fb1sspe fb1ssw gnd rppd w=2u l=10.5u
xq_fb1ssn fb1sen ib fb1ssne gnd npn13G2 Nx=2
xr_fb1ssn fb1ssne fb1ssw gnd rppd w=2u l=10.5u
xm_fb1ssw fb1ssw fb1 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=1
xq_fb2sp tapp outp fb2sep gnd npn13G2 Nx=1  ; slice 4, collectors crossed
xq_fb2sn tapn outn fb2sen gnd npn13G2 Nx=1
xr_fb2sdeg fb2sep fb2sen gnd rppd w=4u l=27.0u  ; 1771 ohm
xq_fb2ssp fb2sep ib fb2sspe gnd npn13G2 Nx=4
xr_fb2ssp fb2sspe fb2ssw gnd rppd w=4u l=10.5u
xq_fb2ssn fb2sen ib fb2ssne gnd npn13G2 Nx=4
xr_fb2ssn fb2ssne fb2ssw gnd rppd w=4u l=10.5u
xm_fb2ssw fb2ssw fb2 gnd gnd sg13_lv_nmos w=12u l=0.13u ng=2
xq_fb3sp tapp outp fb3sep gnd npn13G2 Nx=1  ; slice 8, collectors crossed
xq_fb3sn tapn outn fb3sen gnd npn13G2 Nx=1
xr_fb3sdeg fb3sep fb3sen gnd rppd w=8u l=27.0u  ; 886 ohm
xq_fb3ssp fb3sep ib fb3sspe gnd npn13G2 Nx=8
xr_fb3ssp fb3sspe fb3ssw gnd rppd w=8u l=10.5u
xq_fb3ssn fb3sen ib fb3ssne gnd npn13G2 Nx=8
xr_fb3ssn fb3ssne fb3ssw gnd rppd w=8u l=10.5u
xm_fb3ssw fb3ssw fb3 gnd gnd sg13_lv_nmos w=24u l=0.13u ng=5
xq_fb4sp tapp outp fb4sep gnd npn13G2 Nx=1  ; slice 16, collectors crossed
xq_fb4sn tapn outn fb4sen gnd npn13G2 Nx=1
xr_fb4sdeg fb4sep fb4sen gnd rppd w=16u l=27.0u  ; 443 ohm
xq_fb4ssp_0 fb4sep ib fb4sspe_0 gnd npn13G2 Nx=8
xr_fb4ssp_0 fb4sspe_0 fb4ssw gnd rppd w=8u l=10.5u
xq_fb4ssp_1 fb4sep ib fb4sspe_1 gnd npn13G2 Nx=8
xr_fb4ssp_1 fb4sspe_1 fb4ssw gnd rppd w=8u l=10.5u
xq_fb4ssn_0 fb4sen ib fb4ssne_0 gnd npn13G2 Nx=8
xr_fb4ssn_0 fb4ssne_0 fb4ssw gnd rppd w=8u l=10.5u
xq_fb4ssn_1 fb4sen ib fb4ssne_1 gnd npn13G2 Nx=8
xr_fb4ssn_1 fb4ssne_1 fb4ssw gnd rppd w=8u l=10.5u
xm_fb4ssw fb4ssw fb4 gnd gnd sg13_lv_nmos w=48u l=0.13u ng=10

* tap node load
* The tap currents change the common mode here by up to 0.5 V with code, which the first stage tolerates.
xr_tapp vcc tapp gnd rppd w=8.0u l=2.8u  ; 99 ohm, full-code taps reach -0.45 at ss
xr_tapn vcc tapn gnd rppd w=8.0u l=2.8u

* trim pull-down gate, from vcc
* Gate the plates' pull-downs from vcc, not vddl: with vcc up first an off
* plate would otherwise follow its stage's output towards vcc.
xr_hold_top vcc hold gnd rppd w=0.5u l=288u   ; 150 kohm
xr_hold_bottom hold gnd gnd rppd w=0.5u l=190u   ; 100 kohm, 1.0 V at 2.5 V, 1.05 V at 2.625 V

* delay stage 1
xq_d1p d1n tapp d1ep gnd npn13G2 Nx=1  ; 1.0 mA a side
xq_d1n d1p tapn d1en gnd npn13G2 Nx=1
xr_d1deg d1ep d1en gnd rppd w=1.0u l=1.1u  ; 350 ohm, linear to 0.35 V peak
xq_d1sp d1ep ib d1spe gnd npn13G2 Nx=2  ; 2 units
xr_d1sp d1spe gnd gnd rppd w=2u l=1u
xq_d1sn d1en ib d1sne gnd npn13G2 Nx=2
xr_d1sn d1sne gnd gnd rppd w=2u l=1u
xr_d1p vcc d1p gnd rppd w=1.0u l=0.72u  ; 251 ohm, gain 1 and 7 ps at trim 0
xr_d1n vcc d1n gnd rppd w=1.0u l=0.72u
xc_t1p0 d1p t1p0 cap_cmim w=1.65u l=1.65u  ; 4.1 fF, trim bit 0
xm_t1p0 t1p0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t1p0_pd t1p0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t1n0 d1n t1n0 cap_cmim w=1.65u l=1.65u
xm_t1n0 t1n0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t1n0_pd t1n0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t1p1 d1p t1p1 cap_cmim w=2.20u l=2.20u  ; 7.3 fF, trim bit 1
xm_t1p1 t1p1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t1p1_pd t1p1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t1n1 d1n t1n1 cap_cmim w=2.20u l=2.20u
xm_t1n1 t1n1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t1n1_pd t1n1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t1p2 d1p t1p2 cap_cmim w=2.94u l=2.94u  ; 13.0 fF, trim bit 2
xm_t1p2 t1p2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t1p2_pd t1p2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t1n2 d1n t1n2 cap_cmim w=2.94u l=2.94u
xm_t1n2 t1n2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t1n2_pd t1n2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t1p3 d1p t1p3 cap_cmim w=4.04u l=4.04u  ; 24.5 fF, trim bit 3
xm_t1p3 t1p3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t1p3_pd t1p3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t1n3 d1n t1n3 cap_cmim w=4.04u l=4.04u
xm_t1n3 t1n3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t1n3_pd t1n3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Cw_d1p d1p gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_d1n d1n gnd 5f

* delay stage 2
xq_d2p d2n d1p d2ep gnd npn13G2 Nx=1  ; 1.0 mA a side
xq_d2n d2p d1n d2en gnd npn13G2 Nx=1
xr_d2deg d2ep d2en gnd rppd w=1.0u l=1.1u  ; 350 ohm, linear to 0.35 V peak
xq_d2sp d2ep ib d2spe gnd npn13G2 Nx=2  ; 2 units
xr_d2sp d2spe gnd gnd rppd w=2u l=1u
xq_d2sn d2en ib d2sne gnd npn13G2 Nx=2
xr_d2sn d2sne gnd gnd rppd w=2u l=1u
xr_d2p vcc d2p gnd rppd w=1.0u l=0.72u  ; 251 ohm, gain 1 and 7 ps at trim 0
xr_d2n vcc d2n gnd rppd w=1.0u l=0.72u
xc_t2p0 d2p t2p0 cap_cmim w=1.65u l=1.65u  ; 4.1 fF, trim bit 0
xm_t2p0 t2p0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t2p0_pd t2p0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t2n0 d2n t2n0 cap_cmim w=1.65u l=1.65u
xm_t2n0 t2n0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t2n0_pd t2n0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t2p1 d2p t2p1 cap_cmim w=2.20u l=2.20u  ; 7.3 fF, trim bit 1
xm_t2p1 t2p1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t2p1_pd t2p1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t2n1 d2n t2n1 cap_cmim w=2.20u l=2.20u
xm_t2n1 t2n1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t2n1_pd t2n1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t2p2 d2p t2p2 cap_cmim w=2.94u l=2.94u  ; 13.0 fF, trim bit 2
xm_t2p2 t2p2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t2p2_pd t2p2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t2n2 d2n t2n2 cap_cmim w=2.94u l=2.94u
xm_t2n2 t2n2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t2n2_pd t2n2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t2p3 d2p t2p3 cap_cmim w=4.04u l=4.04u  ; 24.5 fF, trim bit 3
xm_t2p3 t2p3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t2p3_pd t2p3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t2n3 d2n t2n3 cap_cmim w=4.04u l=4.04u
xm_t2n3 t2n3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t2n3_pd t2n3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Cw_d2p d2p gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_d2n d2n gnd 5f

* delay stage 3
xq_d3p d3n d2p d3ep gnd npn13G2 Nx=1  ; 1.0 mA a side
xq_d3n d3p d2n d3en gnd npn13G2 Nx=1
xr_d3deg d3ep d3en gnd rppd w=1.0u l=1.1u  ; 350 ohm, linear to 0.35 V peak
xq_d3sp d3ep ib d3spe gnd npn13G2 Nx=2  ; 2 units
xr_d3sp d3spe gnd gnd rppd w=2u l=1u
xq_d3sn d3en ib d3sne gnd npn13G2 Nx=2
xr_d3sn d3sne gnd gnd rppd w=2u l=1u
xr_d3p vcc d3p gnd rppd w=1.0u l=0.72u  ; 251 ohm, gain 1 and 7 ps at trim 0
xr_d3n vcc d3n gnd rppd w=1.0u l=0.72u
xc_t3p0 d3p t3p0 cap_cmim w=1.65u l=1.65u  ; 4.1 fF, trim bit 0
xm_t3p0 t3p0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t3p0_pd t3p0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t3n0 d3n t3n0 cap_cmim w=1.65u l=1.65u
xm_t3n0 t3n0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t3n0_pd t3n0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t3p1 d3p t3p1 cap_cmim w=2.20u l=2.20u  ; 7.3 fF, trim bit 1
xm_t3p1 t3p1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t3p1_pd t3p1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t3n1 d3n t3n1 cap_cmim w=2.20u l=2.20u
xm_t3n1 t3n1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t3n1_pd t3n1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t3p2 d3p t3p2 cap_cmim w=2.94u l=2.94u  ; 13.0 fF, trim bit 2
xm_t3p2 t3p2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t3p2_pd t3p2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t3n2 d3n t3n2 cap_cmim w=2.94u l=2.94u
xm_t3n2 t3n2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t3n2_pd t3n2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t3p3 d3p t3p3 cap_cmim w=4.04u l=4.04u  ; 24.5 fF, trim bit 3
xm_t3p3 t3p3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t3p3_pd t3p3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t3n3 d3n t3n3 cap_cmim w=4.04u l=4.04u
xm_t3n3 t3n3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t3n3_pd t3n3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Cw_d3p d3p gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_d3n d3n gnd 5f

* delay stage 4
xq_d4p d4n d3p d4ep gnd npn13G2 Nx=1  ; 1.0 mA a side
xq_d4n d4p d3n d4en gnd npn13G2 Nx=1
xr_d4deg d4ep d4en gnd rppd w=1.0u l=1.1u  ; 350 ohm, linear to 0.35 V peak
xq_d4sp d4ep ib d4spe gnd npn13G2 Nx=2  ; 2 units
xr_d4sp d4spe gnd gnd rppd w=2u l=1u
xq_d4sn d4en ib d4sne gnd npn13G2 Nx=2
xr_d4sn d4sne gnd gnd rppd w=2u l=1u
xr_d4p vcc d4p gnd rppd w=1.0u l=0.72u  ; 251 ohm, gain 1 and 7 ps at trim 0
xr_d4n vcc d4n gnd rppd w=1.0u l=0.72u
xc_t4p0 d4p t4p0 cap_cmim w=1.65u l=1.65u  ; 4.1 fF, trim bit 0
xm_t4p0 t4p0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t4p0_pd t4p0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t4n0 d4n t4n0 cap_cmim w=1.65u l=1.65u
xm_t4n0 t4n0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t4n0_pd t4n0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t4p1 d4p t4p1 cap_cmim w=2.20u l=2.20u  ; 7.3 fF, trim bit 1
xm_t4p1 t4p1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t4p1_pd t4p1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t4n1 d4n t4n1 cap_cmim w=2.20u l=2.20u
xm_t4n1 t4n1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t4n1_pd t4n1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t4p2 d4p t4p2 cap_cmim w=2.94u l=2.94u  ; 13.0 fF, trim bit 2
xm_t4p2 t4p2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t4p2_pd t4p2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t4n2 d4n t4n2 cap_cmim w=2.94u l=2.94u
xm_t4n2 t4n2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t4n2_pd t4n2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t4p3 d4p t4p3 cap_cmim w=4.04u l=4.04u  ; 24.5 fF, trim bit 3
xm_t4p3 t4p3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t4p3_pd t4p3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t4n3 d4n t4n3 cap_cmim w=4.04u l=4.04u
xm_t4n3 t4n3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t4n3_pd t4n3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Cw_d4p d4p gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_d4n d4n gnd 5f

* delay stage 5
xq_d5p d5n d4p d5ep gnd npn13G2 Nx=1  ; 1.0 mA a side
xq_d5n d5p d4n d5en gnd npn13G2 Nx=1
xr_d5deg d5ep d5en gnd rppd w=1.0u l=1.1u  ; 350 ohm, linear to 0.35 V peak
xq_d5sp d5ep ib d5spe gnd npn13G2 Nx=2  ; 2 units
xr_d5sp d5spe gnd gnd rppd w=2u l=1u
xq_d5sn d5en ib d5sne gnd npn13G2 Nx=2
xr_d5sn d5sne gnd gnd rppd w=2u l=1u
xr_d5p vcc d5p gnd rppd w=1.0u l=0.72u  ; 251 ohm, gain 1 and 7 ps at trim 0
xr_d5n vcc d5n gnd rppd w=1.0u l=0.72u
xc_t5p0 d5p t5p0 cap_cmim w=1.65u l=1.65u  ; 4.1 fF, trim bit 0
xm_t5p0 t5p0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t5p0_pd t5p0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t5n0 d5n t5n0 cap_cmim w=1.65u l=1.65u
xm_t5n0 t5n0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t5n0_pd t5n0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t5p1 d5p t5p1 cap_cmim w=2.20u l=2.20u  ; 7.3 fF, trim bit 1
xm_t5p1 t5p1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t5p1_pd t5p1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t5n1 d5n t5n1 cap_cmim w=2.20u l=2.20u
xm_t5n1 t5n1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t5n1_pd t5n1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t5p2 d5p t5p2 cap_cmim w=2.94u l=2.94u  ; 13.0 fF, trim bit 2
xm_t5p2 t5p2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t5p2_pd t5p2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t5n2 d5n t5n2 cap_cmim w=2.94u l=2.94u
xm_t5n2 t5n2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t5n2_pd t5n2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t5p3 d5p t5p3 cap_cmim w=4.04u l=4.04u  ; 24.5 fF, trim bit 3
xm_t5p3 t5p3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t5p3_pd t5p3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t5n3 d5n t5n3 cap_cmim w=4.04u l=4.04u
xm_t5n3 t5n3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t5n3_pd t5n3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Cw_d5p d5p gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_d5n d5n gnd 5f

* delay stage 6
xq_d6p d6n d5p d6ep gnd npn13G2 Nx=1  ; 1.0 mA a side
xq_d6n d6p d5n d6en gnd npn13G2 Nx=1
xr_d6deg d6ep d6en gnd rppd w=1.0u l=1.1u  ; 350 ohm, linear to 0.35 V peak
xq_d6sp d6ep ib d6spe gnd npn13G2 Nx=2  ; 2 units
xr_d6sp d6spe gnd gnd rppd w=2u l=1u
xq_d6sn d6en ib d6sne gnd npn13G2 Nx=2
xr_d6sn d6sne gnd gnd rppd w=2u l=1u
xr_d6p vcc d6p gnd rppd w=1.0u l=0.72u  ; 251 ohm, gain 1 and 7 ps at trim 0
xr_d6n vcc d6n gnd rppd w=1.0u l=0.72u
xc_t6p0 d6p t6p0 cap_cmim w=1.65u l=1.65u  ; 4.1 fF, trim bit 0
xm_t6p0 t6p0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t6p0_pd t6p0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t6n0 d6n t6n0 cap_cmim w=1.65u l=1.65u
xm_t6n0 t6n0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t6n0_pd t6n0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t6p1 d6p t6p1 cap_cmim w=2.20u l=2.20u  ; 7.3 fF, trim bit 1
xm_t6p1 t6p1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t6p1_pd t6p1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t6n1 d6n t6n1 cap_cmim w=2.20u l=2.20u
xm_t6n1 t6n1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t6n1_pd t6n1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t6p2 d6p t6p2 cap_cmim w=2.94u l=2.94u  ; 13.0 fF, trim bit 2
xm_t6p2 t6p2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t6p2_pd t6p2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t6n2 d6n t6n2 cap_cmim w=2.94u l=2.94u
xm_t6n2 t6n2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t6n2_pd t6n2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t6p3 d6p t6p3 cap_cmim w=4.04u l=4.04u  ; 24.5 fF, trim bit 3
xm_t6p3 t6p3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t6p3_pd t6p3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t6n3 d6n t6n3 cap_cmim w=4.04u l=4.04u
xm_t6n3 t6n3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t6n3_pd t6n3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Cw_d6p d6p gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_d6n d6n gnd 5f

* delay stage 7
xq_d7p d7n d6p d7ep gnd npn13G2 Nx=1  ; 1.0 mA a side
xq_d7n d7p d6n d7en gnd npn13G2 Nx=1
xr_d7deg d7ep d7en gnd rppd w=1.0u l=1.1u  ; 350 ohm, linear to 0.35 V peak
xq_d7sp d7ep ib d7spe gnd npn13G2 Nx=2  ; 2 units
xr_d7sp d7spe gnd gnd rppd w=2u l=1u
xq_d7sn d7en ib d7sne gnd npn13G2 Nx=2
xr_d7sn d7sne gnd gnd rppd w=2u l=1u
xr_d7p vcc d7p gnd rppd w=1.0u l=0.72u  ; 251 ohm, gain 1 and 7 ps at trim 0
xr_d7n vcc d7n gnd rppd w=1.0u l=0.72u
xc_t7p0 d7p t7p0 cap_cmim w=1.65u l=1.65u  ; 4.1 fF, trim bit 0
xm_t7p0 t7p0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t7p0_pd t7p0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t7n0 d7n t7n0 cap_cmim w=1.65u l=1.65u
xm_t7n0 t7n0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xm_t7n0_pd t7n0 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t7p1 d7p t7p1 cap_cmim w=2.20u l=2.20u  ; 7.3 fF, trim bit 1
xm_t7p1 t7p1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t7p1_pd t7p1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t7n1 d7n t7n1 cap_cmim w=2.20u l=2.20u
xm_t7n1 t7n1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xm_t7n1_pd t7n1 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t7p2 d7p t7p2 cap_cmim w=2.94u l=2.94u  ; 13.0 fF, trim bit 2
xm_t7p2 t7p2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t7p2_pd t7p2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t7n2 d7n t7n2 cap_cmim w=2.94u l=2.94u
xm_t7n2 t7n2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xm_t7n2_pd t7n2 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
xc_t7p3 d7p t7p3 cap_cmim w=4.04u l=4.04u  ; 24.5 fF, trim bit 3
xm_t7p3 t7p3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t7p3_pd t7p3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u  ; bottom plate pull-down
xc_t7n3 d7n t7n3 cap_cmim w=4.04u l=4.04u
xm_t7n3 t7n3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xm_t7n3_pd t7n3 hold gnd gnd sg13_lv_nmos w=0.15u l=2u
Cw_d7p d7p gnd 5f  ; wire load estimate, 20 um stage pitch
Cw_d7n d7n gnd 5f

* delay stage 8, into the summer
xq_d8p outn d7p d8ep gnd npn13G2 Nx=1  ; 1.5 mA a side
xq_d8n outp d7n d8en gnd npn13G2 Nx=1
xr_d8deg d8ep d8en gnd rppd w=1.0u l=0.5u  ; 194 ohm, linear to 0.3 V peak
xc_d8deg d8ep d8en cap_cmim w=5.0u l=5.0u  ; 38 fF, zero near 22 GHz
xq_d8sp d8ep ib d8spe gnd npn13G2 Nx=3  ; 3 units
xr_d8sp d8spe gnd gnd rppd w=3u l=1u
xq_d8sn d8en ib d8sne gnd npn13G2 Nx=3
xr_d8sn d8sne gnd gnd rppd w=3u l=1u

* summer load
xr_sump vcc outp gnd rppd w=6.0u l=2.2u  ; 106 ohm, main gain 1.3
xr_sumn vcc outn gnd rppd w=6.0u l=2.2u

* wire loads
Cw_inp inp gnd 15f  ; wire load estimate, pad to three input pairs
Cw_inn inn gnd 15f
Cw_tapp tapp gnd 15f  ; wire load estimate, 31 slices on the tap node
Cw_tapn tapn gnd 15f
Cw_outp outp gnd 20f  ; wire load estimate, summer to both buffers
Cw_outn outn gnd 20f
.ends iir
