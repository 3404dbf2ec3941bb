* Slicer buffer
.subckt sbuf inp inn outp outn ib vcc gnd

* local bias reference
Xreference ib line vcc gnd bias_local

* degenerated pair
Xpair_p outn inp emitter_p gnd npn13G2 Nx=2 selft={hbt_selft}  ; 2 mA a side, 1 mA per emitter
Xpair_n outp inn emitter_n gnd npn13G2 Nx=2 selft={hbt_selft}
Xdegen emitter_p emitter_n gnd rppd w=2u l=1.6u  ; 240 ohm, linear to 0.48 V peak
Xdegen_cap emitter_p emitter_n cap_cmim w=6u l=6u  ; 54 fF, zero near 12 GHz

* tail sources
Xtail_p emitter_p line tail_p gnd npn13G2 Nx=4 selft={hbt_selft}  ; 4 units
Xrtail_p tail_p gnd gnd rppd w=4u l=1u
Xtail_n emitter_n line tail_n gnd npn13G2 Nx=4 selft={hbt_selft}
Xrtail_n tail_n gnd gnd rppd w=4u l=1u

* loads
Xload_p top outp gnd rppd w=4u l=1.6u  ; 120 ohm, 0.24 V common-mode drop, keeps the outer levels inside the 250 mV DAC
Xload_n top outn gnd rppd w=4u l=1.6u
* Lower the slicer input's common mode so the preamp keeps its Vce at 100 C
* with the DAC at full code (design review R32). It carries the two tails' sum,
* so the signal does not reach it.
Xshift vcc top gnd rppd w=8u l=0.96u  ; 40 ohm, 0.16 V at 4 mA

* The slicer row's wire is estimated in rx_afe.
Cw_emitter_p emitter_p gnd 3f  ; wire load estimate, emitter strap
Cw_emitter_n emitter_n gnd 3f
.ends sbuf
