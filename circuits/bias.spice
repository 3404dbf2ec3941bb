* Bias generator
.subckt bias en ibclk ib vcc vddl gnd
* Each line comes from its own Vbe multiplier and follower. The multiplier
* is fed by a resistor from vcc, so it has one operating state and needs no
* start-up. A resistor from vcc into its base cancels the first-order supply
* slope. The unit source carries 0.5 mA within about 9% over corners and
* supply, falling slightly with temperature.

* clock group multiplier, always on
Xclock_feed vcc clock_top gnd rppd w=1u l=3.54u              $ 985 ohm, about 0.75 mA from vcc
Xclock_multiplier clock_top clock_tap gnd gnd npn13G2 Nx=1 selft={hbt_selft}
Xclock_upper clock_top clock_tap gnd rppd w=1u l=23u         $ 6.05 kohm, sets 2 Vbe plus the unit drop
Xclock_lower clock_tap gnd gnd rppd w=1u l=15.1u             $ 4 kohm
Xclock_supply vcc clock_tap gnd rppd w=1u l=126.7u           $ 33 kohm, cancels the vcc slope

* clock line follower
Xclock_filter clock_top clock_base gnd rppd w=1u l=76.7u     $ 20 kohm, same drop as the data line
Xclock_filter_cap clock_base gnd cap_cmim w=26u l=26u        $ 1 pF, filters vcc ripple
Xclock_follower vcc clock_base ibclk gnd npn13G2 Nx=2 selft={hbt_selft}        $ 0.3 mA plus 30 unit bases
Xclock_load ibclk gnd gnd rppd w=1u l=12.45u                 $ 3.3 kohm, keeps the follower on
Xclock_line_cap ibclk gnd cap_cmim w=52u l=52u               $ 4 pF, 20 ohm at 2 GHz

* data group multiplier
Xdata_feed vcc data_top gnd rppd w=1u l=3.54u
Xdata_multiplier data_top data_tap gnd gnd npn13G2 Nx=1 selft={hbt_selft}
Xdata_upper data_top data_tap gnd rppd w=1u l=23u
Xdata_lower data_tap gnd gnd rppd w=1u l=15.1u
Xdata_supply vcc data_tap gnd rppd w=1u l=126.7u

* data line ramp and follower
Xramp data_top data_base gnd rppd w=1u l=76.7u               $ 20 kohm, 40 ns with the ramp cap
Xramp_cap data_base gnd cap_cmim w=36.5u l=36.5u             $ 2 pF, unit current 10 to 90% in about 90 ns
Xdata_follower vcc data_base ib gnd npn13G2 Nx=3 selft={hbt_selft}             $ 0.3 mA plus 120 unit bases
Xdata_load ib gnd gnd rppd w=1u l=12.45u                     $ 3.3 kohm
Xdata_line_cap1 ib gnd cap_cmim w=58u l=58u                  $ 5 pF
Xdata_line_cap2 ib gnd cap_cmim w=58u l=58u                  $ 5 pF, 8 ohm at 2 GHz with the other

* shunts, powered from vcc, released only by en high
Xshunt_feed vcc shunt gnd rppd w=1u l=153.6u                 $ 40 kohm, 45 uA of shunt base drive
Xshunt_switch shunt en gnd gnd sg13_lv_nmos w=1u l=0.13u     $ drain never above one Vbe
Xshunt_base shunt_base shunt gnd gnd npn13G2 Nx=1 selft={hbt_selft}            $ holds the follower base low
* Slow the base shunt against the line shunt, so the follower never sees
* its base pulled a volt under its emitter when en falls.
Xshunt_base_series data_base shunt_base gnd rppd w=1u l=19u  $ 5 kohm, 10 ns with the ramp cap
Xshunt_line shunt_collector shunt gnd gnd npn13G2 Nx=2 selft={hbt_selft}       $ holds ib at gnd
Xshunt_line_series ib shunt_collector gnd rppd w=2u l=1.3u   $ 200 ohm, limits the discharge of 12 pF

* wire load estimates
Cw_clock_top clock_top gnd 10f
Cw_data_top data_top gnd 10f
.ends bias
