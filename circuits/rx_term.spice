* Receiver termination
.subckt rx_term inp inn vcm en vcc gnd

* line terminations
Xterm_p inp vcm gnd rppd w=10u l=1.68u  ; 50 ohm, 10 um wide for pad current
Xterm_n inn vcm gnd rppd w=10u l=1.68u

* common-mode follower
* The base sits on vcc, so vcm follows vcc less one Vbe at low current density
* (about vcc - 0.76 V at 27 C, vcc - 0.79 V at 0 C and vcc - 0.68 V at 100 C).
* en is not used, because the follower bias is a resistor and idle keeps it.
Xfollower vcc vcc vcm gnd npn13G2 Nx=10 selft={hbt_selft}  ; 30 uA an emitter keeps Vbe low
Xfollower_bias vcm gnd gnd rppd w=1u l=22u  ; 5.8 kohm, 0.3 mA follower bias
Xfollower_decap vcm gnd cap_cmim w=30u l=30u  ; 1.35 pF, common-mode ground above 1.4 GHz

Cw_vcm vcm gnd 10f  ; wire load estimate, 50 um to the iir
.ends rx_term
