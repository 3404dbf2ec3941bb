# Design failures

Each failure met while building the lane, with its cause and the fix. Open ones say so.

## Channel

**The ladder lost 0.5 dB too much at 8 GHz.** The T lines took the impedance of the lossless inductance alone (50 ohm), so the lumped part, which holds all the loss in an eighth of the delay, sat near 57 ohm and its dielectric loss grew with it. The T line impedance now comes from the lossy line at 8 GHz and the lumped part takes the remainder of L and C, which keeps it matched.

**A residual 0.2 to 0.45 dB at 16 GHz.** The skin fit with 6 poles was 2.6% off, and 2.5 ps sections add loss near their cutoff. The fit now uses 7 skin and 12 dielectric poles, then a bounded trim of each branch against the ladder's own Sdd21. The netlist meets the line model within 0.021 dB to 16 GHz.

## Bench and measurement

**ngspice rejects `pwl file=`.** The ngspice here refuses that syntax in every form tried. The transmitter is written as an includable PWL source instead, checked by an ngspice round trip in the tests.

**The aligner picked a lag one PRBS period late.** Ranked by error count, a lag 127 symbols past the true one compares fewer symbols and can show fewer errors. Lags are ranked by error ratio, and on a pattern that repeats every 127 symbols only lags below 127 are tried.

## Bias

**The first bias core had a second stable state.** A Brokaw-style Delta-Vbe core with resistor collector loads could power up with both core transistors saturated (2.07 mA in the unit source instead of 0.5 mA), and its amplifier loop failed to converge at ss and ff. It was replaced by one Vbe multiplier and follower per line, fed by a resistor from vcc, which has a single operating state and needs no start-up. A resistor from vcc into the multiplier's base cancels the first-order supply slope.

**The base shunt pulled the data follower a volt under its emitter.** When en fell, the shunt emptied the follower's base far faster than the 12 pF line, which reverse-biased the follower toward its 1.0 V limit and stopped the transient. The base shunt now acts through 5 kohm (10 ns) and the line shunt through 200 ohm (2.4 ns), so the line falls first.

**The bias bench's power-up deck stopped at ss when en fell.** ngspice reported a NaN in the VBIC thermal node of the bench's unit sense transistor at 100 C and then a time-step failure, with 2 ns steps across a 100 ns edge. The bench now limits the step to 0.2 ns in its power-up decks, and the deck completes at every corner.

**Open: the unit current spreads from -16% (ss) to +11% (ff).** The Vbe multiplier's drop follows Vbe, so the current falls when hot, and the wcs resistors lower it further. The slicers' DAC steps follow the same lines, which is one reason the lane's thresholds differ from the slicer bench's (below). A PTAT share in the multiplier is the next step.

## Rail

**Damping the decap raises the neighbour's ripple.** Six of the 25 cells (48 pF) sit behind 1.6 ohm in all, which takes the rail's impedance peak at tt from 12.4 ohm at 504 MHz to 8.7 ohm (benches/rail.py, 11.3 to 7.8 ohm at ss and 13.8 to 9.9 ohm at ff). The neighbour's ripple sits at 2 GHz and above, where only the direct cells hold the rail, so its steady ripple at tt rises from 17.9 to 20.4 mV, and the lane's die ripple at tt from 23.5 to 24.6 mV. Every split of a fixed 200 pF trades a lower peak for more ripple (three cells: 11.2 ohm and 18.4 mV; twelve: 5.0 ohm and 28.1 mV); lowering both needs more direct capacitance.

## Equaliser

**Emitter caps in the delay stages removed the delay.** The zero cancels a stage's phase faster than its loss. The delay stages have no caps, and the loop holds eight stages instead of five.

**Peaking at ss was first 10.1 dB.** Eight cascaded degenerated stages each lose gain at ss. The tap node load was raised, so full-code taps reach -0.46 at ss, and -0.68 at tt and -0.89 at ff at DC, past the nominal -0.5.

**Open: the tap DACs step backwards at their top bit.** Every slice is one Nx=1 pair from 90 uA to 1.44 mA, so its emitter resistance takes about 17% of the 16-unit slice's degeneration and about 1% of the unit slice's, and code 16 reads less than code 15 at every corner (+0.012 to +0.021 in tap units at 100 MHz). On the branch taps, bit 4 is two weight-8 slices, every slice is one subcircuit, every degeneration of a tap has one length with its width setting the weight, and the widths of weights 2, 4 and 8 are shortened by the series resistance fitted at tt (57 to 78 ohm); the largest backward step over all 32 codes is then -0.019, -0.014 and -0.022 at tt, ss and ff. That element sits in the history at 90ec3d6 and 1546851 and was backed out with the taps (below). The landed switched-cap trim still spreads the loop's gain at 8 GHz by 8.0, 9.4 and 6.3 dB over the 16 codes at tt, ss and ff; loop_gain_spread stays open.

**The loop reading took one open sweep for every code.** The loop was read against the feedback-off sweep at trim code 0, but the off slices still pass a little of y through the delay element, so code 0's delay went into every code and ss read 17.9 ps of span. The equaliser part now takes the feedback-off sweep at each code, and ss reads monotonic.

**Binary cap weights gave uneven steps.** Caps in the ratio 1 : 1.78 : 3.17 : 5.98 acted as 1 : 2.20 : 4.41 : 8.85 at tt and 1 : 2.39 : 5.05 : 10.43 at ss, since each switched-off plate keeps about 1 fF, more at ss, so trim_step read 3.57, 3.71 and 3.23 ps. Each bit's cap is now 1.62 fF a unit of weight plus 1.04 fF (2.7, 4.3, 7.5 and 14.0 fF), with a fixed 3.5 fF a side that centres the range on one UI: steps of 1.95, 1.93 and 1.79 ps, and loop_delay_reach 0.77, 0.83 and 0.20 ps (equaliser part alone, schematic). Four gradings before it missed by a step of 2.06 to 3.12 ps or left code 0 near the upper end at ss.

**One wire was counted twice and two not at all (design review R33).** The summer's run to the slicer buffers carried 35 fF (20 in iir_delay, 15 in rx_afe), the slicer rows and clock spurs were counted in their cells and again in rx_afe, and the tap node's route and y's return to the main pair and feedback slices had none. Each route between cells now has one estimate in rx_afe at 0.2 fF a micrometre, and benches that join cells without rx_afe read the same lines. At tt the loop delay moved +0.31 to +0.39 ps over the 16 codes and the loop gain at 8 GHz by at most 0.0011.

**Equal-density slices put the loop past one UI.** Slices with their pair's Nx equal to their weight held the loop at 63.3 ps already at trim code 0 at ss and 0 C, with 10.5 dB of peaking, so the trim could not reach 62.5 ps. Slices with their degeneration shortened by the emitter resistance gave 0.252 of loop gain at 8 GHz and 15.5 dB of peaking at the same reach there, 2.6 and 5 dB more, so the branch uses them. A fixed-current quad a tap was weighed and not built: stacked over the feedback pair with the summer 0.54 V under vcc, it leaves that pair 0.3 to 0.45 V of Vce against y's swing.

**The delay trim trims the loop gain too.** Switched caps on every stage's output take the loop's gain at 8 GHz from 0.58 at code 0 to 0.05 at code 15 at tt, and the steps from 3.35 to 1.95 ps. On the branch delay the element is a driver, one all-pass stage, a gain stage and the last stage into the summer. The all-pass stage adds two lowpassed copies of its input and subtracts one direct copy, so its gain holds while its phase follows the filter's time constant, which 15 graded cmim units decoded thermometer-wise set. The loop's gain at 8 GHz then moves by at most 2.3 dB across the 16 codes, and the largest step is 1.9 ps. It is not landed yet (below).

**The loop reading of the trim span disagrees with the element.** 1 - H(0,0)/H(0,31) carries the feedback tap's loading of the summer, which changes with code, so the span reads 1.4 to 1.8 ps off and loses codes where the loop gain is small. The branch delay reads trim_span and trim_step on the delay element itself, from the tap node to the summer.

**Open: the all-pass trim spans 22 to 24 ps against 34 ps.** Three attempts are recorded, each run with the iir bench at tt, ss and ff.
1. One all-pass stage (the branch delay): span 23.3, 22.1 and 23.8 ps, steps at most 1.87 ps, loop gain spread at most 2.3 dB. The all-pass phase 2 atan(wt) flattens as the time constant grows, and the switched-off units add about a fifth of each unit's capacitance, so the codes cover a time-constant ratio of only about 5.
2. Two all-pass sections on the same thermometer lines: span 37 to 41 ps, but steps of 2.7 to 2.9 ps, a loop gain spread of 3.2 to 4.0 dB, 9.9 mA more, and 67.8 ps of loop at code 0 at ss, so no code reaches 62.5 ps there.
3. One section whose lowpass is the driver's own load pole, with units graded against their off capacitance: span 36.3 to 39.1 ps and a spread of at most 2.0 dB, but steps of 2.6 to 3.0 ps.
Span and steps together leave almost no room: 34 ps in 15 steps of at most 2.3 ps puts every step between 2.27 and 2.3 ps, within 1.5% of each other, at every corner, while the steps of any resistor-capacitor trim move with the corner's RC product (25% from ss to ff in the first attempt). The first attempt keeps the steps and the loop gain and reaches 62.5 ps within 0.8 ps at every corner and at 0 and 100 C, which the measured spread of the loop needs.

**Open: with the branches' taps and delay element the front end loses its operating point at ss.** Merged onto the landed front end, the taps and delay branches met their rows at the blocks bench's equaliser part (peaking 20.7, 15.5 and 24.8 dB at tt, ss and ff), but the oppoint bench at ss found no operating point: at 0 C the preset mode's second heated round went to NaN and every later solve of the deck failed, and at 100 C the preset and full modes with a +3 run held found none. The front end needs gmin stepping for every solve at ss, and once one solve fails all three fallbacks the rest of the deck fails too, while the same solve from a fresh start converges (26 s). The cause inside the new blocks has not been traced. The lane at tt on them, with codes picked quickly from the tap bench's eyes (ff 8, fb 10, trim 11, thresholds from the outer levels of +273 and -271 mV), compared 138 symbols with 12 errors. Both were taken out of the landed tree again, and wait on the operating point and on codes from the logic.

**The equaliser part's CPU rises with the tap sweep.** Reading all 32 codes of both taps, each from its own heated operating point, took 95, 253 and 151 CPU s at tt, ss and ff on the branch taps, about 500 CPU s over the three corners. Each code's rounds solve inside its own AC (two solves a code), and plain Newton first ran the sweep in half the CPU of gmin stepping side by side. A comparison made while other runs loaded the machine had pointed the other way.

**With cal high, 58.2 dB of the pad signal reached the slicer buffers at the fast and hot crossing.** At mos_ff, 100 C and 1.14 V of vddl the main pair's 320 um tail switch, off with cal high, leaks 1.0 uA, and all of it ran through the off main pair (0.58 and 0.43 uA of collector current at +10 mV), which passed the pad to the summer at about a thousandth of the on pair's gain. The off feed-forward slices carried 0.31 uA more into the tap node, of the opposite sign, and the twin pairs and the termination carried no pad signal. Each signal tail's foot (the main pair and the five feed-forward slices) now has a 0.5 um pmos on its switch's own gate that lifts an off foot to a foot level at half of vddl, from a 50 and 50 kohm divider. The tail HBTs then sit 0.4 V or less forward, and the leak comes from the level. A first mend pulled the feet to vddl itself (-133.3 dB at the crossing), but with the line down in idle or in a vddl-first power-up that reverses the tail HBTs' Vbe by vddl; at 0.65 of vddl the oppoint and powerseq benches at ff read 0.81 and 0.82 V of reverse Vbe against 1.0 V, so the level went to a half. On the iir bench (schematic) calibration_leak reads -58.19 dB at the crossing on 9d41eb1 and -80.06 dB with the half level, and -94.37 and -116.7 dB at tt, where peaking, DC gain, loop gain and the ff tap did not move. At ff the oppoint bench reads 0.623 V of reverse Vbe and the powerseq bench 0.630 V (0.33 and 0.51 V before). The on tails' currents moved by at most 0.001% at tt with the first mend, which the half level does not touch.

**A DC sweep at 100 C stalled in gmin stepping.** The bench takes the level compression from a slow 5 ns ramp instead.

**The outer levels at the slicer input sat near 300 mV at tt, past the 250 mV DAC.** The error slicer could not reach the upper level. The slicer buffer's loads went from 150 to 120 ohm, which puts the outer levels near 250 mV at tt and 240 mV at ss.

## Slicer

**Bit 5 ran at 80 uA a cell instead of 89.** Its switches had w=4.8u with ng=2, but w is the total width. They are 9.6u now, so switch width follows current in every bit.

**Full scale was 270 mV at tt, then 227 mV at ff.** Switch resistance and the small sources' Vbe were left out of the first sums, and the threshold follows the 600 ohm degeneration, 10% low at bcs. The DAC current was raised 10%, which gives 246 mV at ff. Open: ff stays 1.8% short of 250 mV, because a further 2.3% made the lane's operating point fail to converge at tt and was taken back (below).

**Seven binary DAC sources would not be monotonic at 100 C.** Densities 64 times apart move the 63 to 64 step by about -2 steps. Bits 4 to 6 are copies of one 102 uA cell.

**Open: the steered threshold DAC loses the operating point at ss.** On the branch threshold each bit's cell steers the preamp's own tail current between the pair's emitters (a set bit to the sign's side, a clear bit split through a matched pair), so the slicer draws 3.301 to 3.304 mA at every code, the preamp loads carry only the pair's current, and the threshold becomes an rppd ratio times the line's drop. Full scale reads 293.8, 259.4 and 300.1 mV at tt, ss and ff, the 15 to 16 step is forward at every corner, and the oppoint bench's headroom rises to +40.1 mV at ss and 100 C and +74.4 mV at ff and 100 C. At ss and 0 C the oppoint deck found no operating point for three of its modes, and at tt the slicer part's phase-1 aperture check failed (its setup steps decided 1, 1, 1, 1, 1, -1, -1, 1, -1), so it is not landed. A pmos from every switched-off emitter to the line changed nothing, and switching the bases instead failed worse.

**The phase-1 aperture stopped at the passive crossings on the slicer's hysteresis.** At slow_passives_fast_hbt (schematic, 9d41eb1) the phase-1 slicer that alternates setup and hold steps decided its setup steps +1 up to -43.88 ps, -1 from -40.87 to -36.86 ps, +1 at -34.85 ps and -1 from -32.83 ps. Each setup step followed a hold step, and the hold decisions turned from -1 to +1 between -3.81 and -1.82 ps: the contrary +1 was the first setup decision after that turn, which repeated the previous +1. Its setup flip therefore sat near -42.4 ps after a -1 and near -33.8 ps after a +1, about 8 ps apart; phase 0's setup slicer reads -34.33 ps after a +1. The read places each flip where the fewest decisions go against it and allows one such decision within 4 ps (c270283), but this one lay 7.5 ps from the fitted flip and failed, by name. The same bias widened the phase-1 window at tt: on a2285d6 that slicer's setup flip read -39.84 ps, after -1 decisions, against phase 0's -34.31 ps, so the window read 39.04 against 33.00 ps. Fix (6a58188): ahead of each test cycle that slicer runs a preset cycle, its data 90 mV on the side of the test's early decision (+1 before a setup step, -1 before a hold step), which is the previous decision that phase 0's single-test slicers see at their flips. The bench fails, naming the cycle, if a preset decides otherwise. The slicer runs 46 cycles, the others hold a level after their 23, and the aperture deck took 39.6 against 27.5 CPU s at tt. With every preset decided as planned and no decision against a flip, the slicer bench (schematic, 6a58188) reads the phase-1 setup and hold flips at -33.89 and -2.83 ps at slow_passives_fast_hbt, an instant of -11.37 ps and a window of 31.07 ps against phase 0's -11.33 and 32.01 ps. At tt they read -33.86 and -0.83 ps, an instant of -10.33 ps and a window of 33.03 ps against phase 0's -10.31 and 33.00 ps. Phase 0's flips did not move at either corner. The datasheet's phase-1 windows at ss and ff (45.06 and 26.54 ps) come from the old stimulus and were not rerun.

## Lane

**The lane's operating point fails to converge for some codes.** With the bench clock held at a rail, ss and ff stopped in the transient operating point, so the clock is now a sine that sits at its common mode until its first edge. Even so, a change of a few DAC codes or a 2% change in the DAC resistors can stop gmin and source stepping with a NaN in a VBIC thermal node. A run with ideal bias fails the same way, and one without slicers converges, so the latches are the cause. Open: the next step is to start the transient from node voltages of a converged run (uic), with the package current and the long time constants set.

**The lane's operating point failed for some code sets, from the latches with self-heating.** Closed by the heated operating points (Heated operating points). With the bench clock balanced, each latch's hold pair carries half its tail at a loop gain near 2.9, so every latch has up to three DC states and only the small preamp differential breaks the tie. Near them Newton drives an npn13G2 thermal node (11 K a milliwatt at Nx=1) to an impossible temperature, ngspice's limiter replaces a NaN only once a process, and every later NaN stops gmin and then source stepping. Reduced at tt, any one or two slicers converge and three fail; with self-heating off in every device (a model change, not a fix) all code sets converge. A clock held at a rail is worse, because one latch of each pair is then in full hold. A nodeset on the latch outputs, leakage on floating DAC nodes and the nodedamping option did not fix it at every corner. A hold pair that favours the track side has one DC state but costs a master-slave race of about 9 ps and 14% of regeneration time, so it was not applied. The operating-point bench over eight drawn code sets holds the case: on the first lane's front end 1 of 8 sets failed at tt and at ff and none at ss, and after the trim pull-downs moved to a divider on vcc 3 fail at tt and none at ss and ff. Minimum pmos clamps that tie every switched-off tail and DAC cell to its base line, so that no node floats in any code state, did not help: with them 2 of the first 4 sets failed at tt, and they were taken out. A reduction on the constant-gm branch's front end points at the self-heating model itself: with every npn13G2 isothermal all 16 decks of the 8 sets converge at tt and the NaN message never appears, while a single npn13G2 on ideal sources at a Vbe of 0.07 V or less raises that NaN alone. ngspice's temperature limiter (DEVlimitlog in its device support code, read here) replaces the NaN with 0 only on the first NaN of a process, so a second one in any of the 480 heated devices during gmin stepping stops the solve, and which code sets fail depends on the Newton path. Making single blocks isothermal (slicers, DAC cells, latches, off devices), bleeding floating nodes, gmin options and seeding the heated solve from the isothermal one each moved the failures to other sets without removing them; the seeded solves ran past 300 s.

**A failed operating point ran once more from a second start.** This retry and the nodesets have gone with the heated operating points. A nodeset at zero rise on every npn13G2 thermal node holds it while ngspice's first solve converges (benches/thermal.py finds them by walking the netlist). On the operating-point bench the eight drawn code sets failed 0, 1 and 0 times at tt, ss and ff with the nodesets, against 3, 0 and 0 without, and the sets that failed one way converged the other. The nodesets also slow every matrix load of the first solve (ngspice walks every node for each nodeset): the slicer bench's threshold search went from 11 minutes past its 30-minute limit, and the lane from 532 to 896 CPU seconds at tt. So the shared runner starts every deck without them and, only when the operating point fails, runs it once more with them (or the other way round for the blocks bench's sampling deck), keeping the first log.

**A response deck of the blocks bench reached no operating point at tt.** With the heated operating points the deck converges at tt. The deck for feed-forward bit 2 failed every stepping method from the zero start; from the thermal-nodeset start gmin stepping reported success on a state with 2.7e11 A in the transmitter source, and the transient stopped at its first step. The bench stops there, so the blocks rows have no figure at tt.

**ngspice's Newton failed even when it started from the converged solution.** The heated operating points have since taken the thermal node out of Newton. With a nodeset on every one of the 5557 nodes at the values of a converged operating point (tt, drawn set 1, driven), the plain Newton still failed, and dynamic gmin stepping took 8 minutes to a solution 0.1 mV off the first at the pads. Holding every node at those values with .ic in a transient's operating point failed the plain Newton too, and so did 500 and 5000 iterations. The remaining failures therefore do not come from a poor starting point. In a private copy of the HBT model card, setting tnf (the temperature coefficient of NF) to 1e-5 or below, or to a negative value, removed the single device's NaN, which places it where the model is evaluated more than about 6000 K below ambient on some iteration.

**A power-up transient as the starting point was too slow.** A transient from zero rails ramped in 10 ns needs no operating point and raised no NaN, but after 60 ns the bias lines had only just come up (the data follower warms from about 20 ns on) and vcc sat 15 mV high; carried on to 1 us it ran at 50 ps steps past 220 ns. ngspice's own transient operating point (optran with ramped sources) ran past 10 minutes on one deck.

**ngspice falls back to a pseudo-transient after source stepping fails.** It can run for many minutes, and its end is not a DC solution. The operating-point bench cuts it short with `optran 0 1 1 0 0 0`, which keeps the stepping methods.

**Thresholds in the lane differ from the slicer bench's DAC scale.** Fitting each slicer's decisions to its input at the sampling instant shows effective thresholds 45 to 50 mV off at ss and up to 50 mV high on the upper slicers at ff, and a step that is not uniform across the large bits. The bench biases its DAC with an ideal unit source, while the lane uses the bias block (above). At ss and ff the codes were moved by hand from those fits, which the threshold loop of the training logic will do in place once it exists.

**The phase-0 and phase-1 middle slicers read 59.5 mV apart at ss, with 2 symbol errors in 138.** That was before the wire estimates and the graded trim; after them the lane at ss makes no error and the split reads about 10 mV. The lane reads a switching point as the midpoint of the gap between the inputs decided 0 and 1, and for a middle slicer that gap is the whole middle eye, about 64 mV each way, so what is left is the difference between the eye centres of the even and odd symbols. On the recorded waveforms both slicers decide as a 0 mV threshold would at every phase from -20 to +10 ps, and clock timing (ck0 and ck2 both 18.7 ps after the bench edge, duty within 0.04 ps) and kickback onto s0 were ruled out. The lane now prints phase_split_resolution_mv, the split that the decisions can resolve, beside lane.phase_split_mv.

## Heated operating points

**The npn13G2 thermal node failed Newton in every kind of bench.** The cause of the lane's, the operating-point bench's, the blocks bench's and the 100 C transients' failures above is one: with selft=1 each device's thermal node sits in the matrix, and from a zero start Newton can drive it to a temperature where the VBIC model returns NaN. Every bench now solves with self-heating off (selft={hbt_selft} on every npn13G2 instance, hbt_selft=0 in the deck) and then sets each device's dtemp from its own power times its thermal resistance, in rounds each followed by op, at most two and fewer once every temperature agrees with its device's power within 0.1 K (benches/thermal.py writes them where a deck says heated_op, and prints the change that the last round left). Analyses after that run at the solved temperatures. The retry from a second start and the thermal nodesets are gone, and a deck that fails stays as it failed. The operating-point bench then converged for all eight drawn code sets at tt with no retry, at 751 CPU s for the eight (one deck a set: the open heated operating point, then one op with the sources driven through 50 ohm).

**The thermal resistance cannot be taken from the model's cth.** ngspice reports cth as 1e-12 J/K for Nx=1 and Nx=2, where the kit's expression gives 0.43e-12 and 0.83e-12, so a rise computed from cth came out at 5.1 K instead of 11.5 K for 1 mW at Nx=1. The rounds take the thermal resistance from rci instead, which is 12.9 (4/Nx) ohm in every model section: rth = 3.26e3 (rci / 12.9)^0.9 K/W. On a two-device pair the rounds then reached the live heated operating point within 0.09 mV at the collectors and 0.04 K.

**Rounds solved at the first symbol froze an 8 mV offset into the lane.** The lane at tt was run twice on the same codes, with the rounds solved at zero differential (the transmitter sources carry their common mode as their dc value, which an op uses, while the transient starts from the waveform) and at the transmitter's first symbol (-3). Solved at -3, the outer levels at the phase-0 slicer input moved from +243.7 and -250.9 mV to +251.7 and -243.5 mV, the phase-1 levels by the same 7.3 to 8.0 mV, and each slicer's switching point, read from its decisions, by +7.2 to +8.4 mV. Both runs compared 138 symbols with no error, and the middle eye read 140.06 and 140.54 mV. The first-symbol figures match the last lane with live self-heating (+252 and -243 mV), whose devices also kept the temperatures of the first symbol over the 11.6 ns run. The lane solves its rounds balanced. Both runs were made on the bench transmitter driven through 50 ohm at the pads' level. With the transmitter now coupled through the board's capacitors (below), an operating point sees zero differential whatever the sources hold, so the lane has no first-symbol option any more.

**A latch with its clock balanced lands in another DC state from one solve to the next.** Each op of the rounds starts afresh, and a latch's hold pair with the clock at its common mode has more than one DC state. On the operating-point bench at tt, code set 2 still moved a device by 4.8 K in its last round after eight rounds, while a deck without latches settles within 0.04 K in two. The rounds therefore stop after two, or earlier once every device is within 0.1 K of its own power, and every deck prints the change that the last round left (heated_change_k), for the bench to judge. Open: the latch devices keep the temperatures of whichever state the last round found, not the average of their two states.

**At the preset feed-forward code the front end has unbalanced DC states.** In the blocks bench's main pulse deck at tt the heated operating point at the preset code (16, 0) settled twice on states with 10 mV across the summer and buffer outputs at zero input, and the live operating point there landed on one with 1.3 V across the pairs. The bench's balance check caught it. The noise is now read at the deck's own codes (0, 0), where the state is balanced; the cause of the unbalanced states at the preset code has not been traced.

**The last round must be checked, not counted.** A round that lands on a stray solution moves the next round's temperatures; with a fixed count of three, the blocks bench's main deck froze 1.3 mV across the summer and 11.9 mV across the slicer inputs. The rounds now compare the temperatures from the last solution with those applied, and the blocks bench checks its balanced nets after every heated operating point and solves again, up to three times, where they are not balanced.

**The lane at ff has one error with the rounds solved balanced.** The ff codes in tests/cases were fitted by hand on a lane whose live self-heating kept the temperatures of its first symbol. With the rounds solved balanced the lane at ff has 1 error in 138 symbols: the phase-1 upper slicer (xslicer5, the only data slicer on clock branch 3) separates its decisions by only 13.7 mV at its best phase, 17 ps earlier than the other slicers', while every other data slicer keeps about 130 mV. At ss it keeps its 3 errors. The lane trained on the logic's codes replaces the hand-picked ones. With the transmitter and clock coupled through the board's capacitors the same codes gave no error at ff, the phase-1 upper slicer separating its decisions by 129 mV, and 2 errors at ss. The rounds are solved in the same balanced state, so the likely cause is the latches' DC states, which the new deck's Newton path finds differently and whose temperatures the rounds freeze (the open note above on latches); it was not traced.

**The feed-forward and loop gains fall from DC to the data band.** Read as the difference of two heated operating points, the loop's gain at DC and full feedback code is -0.909 (tt), -0.493 (ss) and -1.348 (ff), against -0.766, -0.421 and -1.122 at 100 MHz, 1.17 to 1.20 times higher at DC. The band maximum of the loop is therefore at DC at every corner, and the project row feedback_loop_band (at most 0.7) misses at tt and ff. A frozen-temperature pair without rounds reads -0.776 at tt, the same as the 100 MHz AC, and a pair with live self-heating -0.909, so the difference is thermal. The fix is the bias of the next issue, which holds the taps over process.

**A slicer preamp loses its headroom at full DAC code with a +3 run held.** Each mode of the oppoint bench now comes from its own heated operating point with the neighbour's mean current on the rail. The phase-1 upper slicer's preamp (xslicer5.xpre_dp) has -4.8 mV (tt) and -3.1 mV (ss) of headroom at 0 C and -72 to -100 mV at 100 C, where the preamp's Vbe falls about 85 mV while the slicer buffer's output common mode stays. Fixed by a lower slicer input common mode (Slicer, below).

**The slicer's aperture window is about half a UI.** The slicer part reads the sampling instant 10.3 ps ahead of the clock crossing at the slicer's pins at every corner, and a 10 to 90% window of 33 (tt), 38 (ss) and 28 ps (ff) for phase 0. The setup point sits 24 to 27 ps ahead of the instant and the hold point about 9 ps after it, which points at the preamp's output pole (446 ohm loads, about 19 ps from an exponential fit, inferred and not traced). A few mV of hysteresis also show: with 2 mV of overdrive held for 70 ps a slicer repeated its previous decision, and 5 mV was enough. Both are open.

**The powerseq bench stopped at the en fall at ss with 2 ns steps.** With the heated operating point every 100 C run goes through; the step marks around each en edge (0.25 ns from 25 to 75 ns after each rise and for 20 ns after the fall) keep the read of the wake's Vce peak within 0.1 mV of 0.1 ns steps, and the old windows' times had been rounded to 1 ns above 1 us, so they never took effect on the second wake.

**A let beside a solution's vectors cost about 6 ms.** The rounds kept their vectors in the first op's plot, which on the operating-point bench's deck holds the vectors of about 5000 nodes. There, 1407 lets of constants (three rounds of 469 devices) took 9 CPU s, against 2 s in an empty plot, and the device lookups themselves well under that. The rounds now keep their vectors in an empty plot of their own. Run side by side on one code set of that bench, the deck took 75 to 77 CPU s instead of 105 to 107, with the same levels and the same last change (0.036 K). The blocks bench at tt went from 1486 to 1130 CPU s with the same figures.

**The lane's bench transmitter now sits behind the board's coupling capacitors, and at first the data sat 0.8 V off.** The lane, the operating-point bench and the blocks bench's pulses solved the pads' own level with the transmitter open and then drove the sources at that level through 50 ohm, two heated operating points a deck. The transmitter and the bench clock now reach the pins through 50 ohm and 100 nF each, as on a board, so the pins find their own level in the one heated operating point, and the operating-point bench solves exactly the state that the lane's transient starts from. The first lane run at tt then had 83 errors in 135 symbols with the outer levels at +284 and +243 mV: a transient solves its own operating point with the sources at their time-0 values, and the PRBS began at its first symbol (-3), so the capacitors stored 0.8 V and the data rode on it. The transmitter now idles at zero differential until its first edge, and the lane at tt compared 138 symbols with no error, middle eye 139.0 mV and 0.552 UI, in 644 CPU s for its one deck.

**Transients after a plain Newton start took up to eight times as long.** ngspice starts each operating point with a plain Newton solve and falls back to gmin stepping where that fails. On a blocks-bench pulse deck at ss (fb_bit2) the heated operating point took 13 CPU s and the transient 172 s, 22,000 iterations for 1290 time points; with the transient's own operating point started by gmin stepping (option noopiter) the transient took 20 s for 750 time points, and the pulse moved by 0.02 mV. With the option on every operating point, though, gmin stepping ended within the solver's tolerance and left 72 uV across the balanced nets of a pulse deck at tt, which failed the blocks bench's balance check (1e-5 V), where plain Newton from the symmetric start keeps them within 1e-10 V; and in CI one code set of the operating-point bench at tt spent over 9 CPU minutes in its second round without converging, where plain Newton had solved it in 49 s. So every operating point of its own keeps the plain solve first, and the runner puts the option just ahead of each deck's first transient.

**Two ngspice processes a blocks run oversubscribed CI's cores.** signoff runs a bench on each of the eight cores, and the blocks bench ran two decks at once, so CI started with eleven ngspice processes on eight cores. Each bench then logged about a fifth more CPU than the same code had logged in development runs with seven or eight ngspice processes on the machine (the lane at tt 546 against 449 CPU s, oppoint at tt and 0 C 328 against 272). The blocks bench now runs one deck at a time.

**A coarser aperture grid failed at tt.** To save time the slicer part's aperture steps were cut from 23 to 17 with the setup centre moved from -36 to -38 ps. The slicer that alternates setup and hold tests then decided 1, 1, 1, 0, 0, 1, 0, 0, 0 over its setup steps, since with its steps in another order its hysteresis (above) met different previous decisions. The grid is back at 23 steps. The slicer transient keeps 12 clock cycles instead of 20 (nine decided a slicer), and the blocks bench's sampling sweep 15 offsets instead of 24, about the instants measured at every corner.

**CI took about 13,000 CPU seconds against its budget of 10,000.** Every op of the whole front end needs dynamic gmin stepping from ngspice's junction initialisation, 10 to 25 CPU s each, because ngspice starts each op afresh whatever the last solution was, and a heated operating point is three of them. Options to start Newton from the last solution (itl1 up to 2000, gminsteps, gminfactor, srcsteps) changed the iteration count by 20% at most, and KLU lost a 100 C operating point (on one operating-point deck it took 10 ms an iteration against Sparse's 15 ms, but twice the iterations). The second CI run of the heated benches spent 4,974 CPU s on the blocks bench, 2,297 on the lane, 2,292 on the operating-point bench, 1,987 on oppoint, 1,435 on powerseq and 29 on the logic, 13,014 in all. Five changes above brought it down: the thermal vectors in a plot of their own, the board's coupling capacitors (one heated operating point a deck instead of two), gmin stepping for each transient's own operating point, one ngspice at a time in the blocks bench, and shorter slicer transient and sampling sweeps. The CI run on 7d15a63 logged 8,628 CPU s in 26 minutes on 8 cores: blocks 3,105, lane 1,571, operating_point 1,063, oppoint 1,527, powerseq 1,227 and the logic 135 with its fault. CI of 92e6589, whose only change to the benches keeps the equaliser part's loop deck on plain Newton, ran on a clean clone held to 2 cores in 79 minutes and logged 8,821 CPU s, SIGNOFF OPEN.
**The rounds fed a failed solve's NaN to every later mode (design review R31).** A test such as change < 0.1 K is false for NaN, so the alter lines set every dtemp to NaN. Each solve is now checked (sim_status, and the powers for NaN), a failed solve ends its mode by name, every mode starts from ambient, and the runner judges each mode's last change against 0.1 K, naming the device.

**Latch pairs froze one side hot (design review R30).** With the clock at its common mode a latch settles to one side, and that device ran hot for the whole transient. Each latch, clock and next-stage pair now takes its two states' powers weighted by its decision duty, which the lane derives from the symbols it sends. The phase-0 upper slicer's decision margin at ss went from 5 to 100 mV.

**A latch with no input solved at its balanced point in one round and settled in the next,** which moved hold pairs 0.59 K in the lane's last round at ss. Each pair keeps the powers of its most switched solve, and the rounds may take a third solve.

**Skipping the plain Newton solve in the slicer part's search decks lost an operating point at ss.** Gmin stepping, source stepping and the pseudo-transient all failed on a secant op. The slicer decks keep the plain solve first; the response and bias decks skip it, which saves 4.1 s a deck with node voltages unchanged at tt.
**The latches' clock pairs moved 0.2 to 0.4 K in the last round.** With the clock at its common mode a clock pair's split follows the latch's state, which changes from round to round where the latch sits near its switching point (a slicer search deck, and the lane's slave clock pairs at tt and ss). Each clock pair now takes the pair's mean power, since the clock switches it half the time whatever the decision.


**A slicer search deck needed a fourth heating round at a crossed corner.** At fast passives with slow HBTs the slave hold pair of one slicer in the threshold search deck moved 12.4, 0.64, 0.72 and 0.37 K over the rounds and settled (under 0.0001 K) only in the fourth, so the deck failed the 0.1 K bound after three. The rounds now stop at four at most; a deck that settles sooner ends as before, so no figure of the locked corners moved.

**An operating-point code set needed a sixth heating round.** After the foot level of 6cb5219, code set 7 of the operating-point bench at tt (ff 14, fb 26, slicer 0 at threshold code -3) stopped after four rounds with 0.64 K of change on slicer 0's slave track pair, and op_convergence read 1 of 8 in CI. A run with eight rounds allowed (schematic, outside CI) printed changes of 15.6 K after the isothermal solve, then 1.13, 0.63, 0.23 and 0.64 K in the first four rounds and 0.002 K in the fifth. The rounds now stop at six at most, one to spare; a deck that settles sooner ends as before, and the operating-point bench at tt then read 0 of 8.

## Constant-gm front end

**Open: the constant-gm and swing-reference bias met the tap reach, and the front end stopped converging.** The new bias (a Delta-Vbe core with a start-up injection, a Vbe/R cell, followers in closed loops and sg13_hv mirrors and pass switches) held code 31 of both taps between -0.503 and -0.646 at every corner and both temperature ends, and the swing lines within 2.2%. With it the lane front end's operating point failed for 7 of 8 drawn code sets at tt and all 8 at ss and ff, the slicer bench's at ss and ff, and the powerseq transient stopped on a time step in the swing follower. The lane could not run, so the front end went back to the first lane's and the new one stays in the history until its operating point converges.

A reduction on the slicer bench's decks points at the new bias lines. Each line is a follower whose base is a high-impedance node (an hv pmos drain against the reference collector), loaded by about 600 unit bases. With ideal sources on the three lines all 23 slicers of that bench converge at ss, and with the real lines they fail; holding the three top nodes at their solved values also converges. A two-junction clamp from each top node to its line let the slicer bench's operating points converge at tt and ss, but not its DC sweep (every slicer balanced at its threshold) nor ff, where the latches fail the fast gmin stepping even on ideal bias, and the lane front end then failed all 8 drawn code sets at tt. On this front end the self-heating NaN message appears on the first Newton iteration even in decks that go on to converge, so it is not the cause there. AC coupling in the latch's hold pair was weighed and not built, because a hold pair with a DC loop gain under 1 loses its hold drive within about 18 clock cycles of equal decisions, and PRBS7 PAM4 has runs that long at the threshold slicers.

**Open: replica stacks converged no better, and let the lines sag under load.** The second attempt kept the constant-gm core and the Vbe current, and drove each line open loop from a replica stack (the mirrored current through a diode for the follower's Vbe, a diode for the unit's Vbe and the unit's rppd). The bias bench read 504, 503 and 502 uA on the three lines at tt, with the wake ramp at 94 ns. The lane front end's operating point still failed for 5 to 6 of the 8 drawn code sets at tt, whatever the variant: a 20 kohm base resistor in each follower, the hv pmos pass and pull switches removed from the mirror gates, minimum pmos clamps on every switched-off tail and DAC cell. Single decks that a variant cleared failed again under the next one, so only the 8-set bench decides. With the first lane's bias lines and the new iir, 4 of 8 failed. Open loop, a line also sagged 35 mV under seven slicers and 77 mV under the slicer bench's 23, which took the DAC's full scale from 278 to 215 mV. The branch's DAC clamps also carry a fault: in the bank whose sign is on, a zero bit's two clamps and its sign switch form a path from the swing line to ground of about 16 uA a cell. The next step is the closed-loop line with the pass switches left out and its wake ramp shaped at the top node. That work is kept on the branch constant-gm-front-end.

**The slicer bench loaded one bias block with 23 slicers and their next-stage tails.** That is three times the lane's load on the swing line. The bench on the branch gives each group of seven slicers its own bias block and loads each output with the lane's next-stage stand-in.

**Constant-gm alone did not hold the taps over process.** Code 31 still spread from -0.52 (ss) to -0.88 (ff), about 7% a stage, from the HBT emitter resistance (about 41 ohm for one emitter, scaled 0.73 and 1.27 by the corners) and from resistor pairs of unequal length. Two-emitter pairs, equal lengths, six delay stages and a 110 ohm tap load brought it to about 3% a stage.

**A level shift held the new bias core near 3.5 uA.** The pass-switch driver's base resistor left the disable line at 1.7 V, so the pull switch half conducted. An hv nmos driver replaced it.

**The taps read 1.5% off at 10 MHz** because of the HBTs' self-heating corners, so the tap bench reads them at 100 Hz.

**ngspice splits long echoed lines in its log,** and one device went missing from an operating-point read. Values now go through print to a file.

**Open: the current-mode bias meets the tap reach and the loop, and is not landed.** A constant-gm core of 4 unit npn13G2 against 32 in common centroid and a swing reference (a Vbe current plus a PTAT share) send each block its own 0.5 mA from hv pmos mirrors, the data group through hv nmos mirrors whose gates ramp over 60 ns, and a local reference in each block (one unit at a tail's density and degeneration, and a follower fed through 750 ohm) drives that block's tails. The bias bench holds a unit's gm times rppd within 1.5% and each swing unit's drop over rppd within 2.3% at every corner and at 0 and 100 C. With the monotonic taps and the all-pass delay element, code 31 reaches -0.58, -0.52 and -0.64 (feed-forward) and -0.58, -0.51 and -0.65 (feedback) at 100 MHz at tt, ss and ff, the loop's largest gain from DC to 1 GHz is 0.62, 0.54 and 0.69, the peaking 20.5, 18.0 and 23.2 dB, and op_convergence holds 0 of 8 at every corner. Three things keep it on its branch. The powerseq bench stops on a time step at 1.1 us of the vcc-first sequence in the core's narrow array, as the blocks' lines come up, so the sequence rows, met today, would go unmeasured. Every operating point costs two to three times as much: the operating-point bench took 778, 1,566 and 1,058 CPU s at tt, ss and ff on the branch against 390 to 496 in the last CI run, and the equaliser part 693 against 242 CPU s at tt in two runs side by side here, and 1,011 at ss, which takes CI far past its budget. And the bias draws 9.9 mA against 2.3 mA, which the lane's vcc current at tt still holds within 10% of 87.6 mA (94.7 mA, lane run on the branch). The first version, with a switched start-up and followers fed straight from vcc, failed code set 2 of the operating-point bench by every stepping method; the local loops in iir, iir_delay, sbuf and clk_buf were the cause, and a standing start-up current with the 750 ohm follower feed cleared it.

**Constant gm alone did not hold the taps on the first delay chain.** On the seven-stage delay element the same bias left code 31 at -0.56 (ss) and -0.99 (ff): each degenerated stage spread about 3.7% from the emitter resistance (36, 44 and 29 ohm at tt, ss and ff with base effects) and from load and degeneration resistors of unequal length. The four-stage all-pass element of the branch delay, with equal-length resistors and two-emitter pairs in its driver and gain stage, brings the spread inside the row.

**Every cell's schematic must hold the subcircuits it uses.** signoff reads each cell from its own file, so a local reference defined in bias.spice left iir, iir_delay, sbuf, slicer and clk_buf without it, and every bench that holds them stopped before simulating. The local reference is its own leaf cell, bias_local, which in the landed tree still only links each block to the first lane's bias lines.

## Model and logic

**The 2:1 stage took the same word twice.** Pairing the held 250 MHz word at the shared rising edge gave one word twice when the 125 MHz clock came one step after the 250 MHz one. The lines are now taken on the falling edge of the 250 MHz clock.

**The loops were too slow to settle from closed-eye presets.** With three reversals at the full average count, level tracking took up to 11,600 words and timed out from the corner codes. A loop now steps at a quarter of its average count until it has reversed twice, and training takes 1,200 to 8,000 words.

**Slow paths at the slow corner.** The unrolled PRBS generator feeding a 256-bit count came to about 21 ns. The generator is unrolled at elaboration with its bits registered, the count runs in two stages, and the loop counts, targets, trim decision and sequencer outputs are registered.

**PRBS errors were counted after wake.** The checker counted the word that straddled invalid and valid lines. It counts only words whose lines arrived five words or more after ready.

**Noise was never applied in the model.** A function with an inout state argument gave no noise under Verilator 5.046. Tasks that update the generator state replaced it, and the logic bench checks the noise against the PRBS count.

**The model's harness hung at exit** when the model was freed after its context. It frees the model first.

**The first register write after reset was lost** to the logic's reset synchroniser. The harness waits four cycles, and the host set-up stops if the logic's trim differs from the parameter file's.

**Training ended on the feedback rail or on the eye's ridge.** Sign-sign LMS on b zero-forces cursor 2 through a weight of only about (a + b) h0, so it slid along the eye's flat ridge or pinned b at a rail, and a pinned tap counted as settled (design review R17). In a development run on the constant-gm front end the logic trained to 0/31 with 102 mV where the grid's best was 120 mV. The feedback code is now chosen by a search scored on the middle eye's inner edges, which the error slicer measures as quantiles, and a tap that ends on a rail the search did not choose ends in failure 6.

**Thresholds from the outer levels alone sat off the middle eye.** Over a Gray PRBS7 period the symbol three UI earlier averages +1 under the inner levels and about -1 under the outer ones, so a residual third cursor moved the thresholds about twice that cursor off the eye centres (20 mV on one transistor file, design review R18). The error slicer now tracks all four levels and each threshold sits at the midpoint of its neighbours.

**A level whose samples balanced never turned.** In the training bench a level that sat exactly on its samples stepped neither way, never counted a turn and timed out in failure 3. A phase with samples and no step now counts as a turn.

**Thresholds sat half a code high.** Rounding the midpoints half up moved every threshold up by half a code (2.31 mV on the training bench's R18 case). The levels are now kept in quarter codes with the error slicer dithered between the codes either side, and the midpoints round to the nearest code.

**The rail case trained to ready.** With every pinned code ranked below every free one, the logic bench's lane whose best pair is 31/6 trained to 30/7, 5% short, with no flag. The search now keeps the best pinned code apart and takes it when its figure beats the best free one by more than 1/64, and a feed-forward tap still on its rail then ends in failure 6.

**Open: thresholds 4.6 mV off their eye centres on the residual case.** The offset trim's residual (up to 1.7 mV a slicer, the error slicer's opposite in sign) and whole-code levels first left slicers 0 and 2 3.3 mV off; the trim's last decision now keeps the nearer of its last two codes, and the quarter-code levels took those slicers within 1 mV. Slicers 3 and 5 stay 4.58 and 3.65 mV off because that case's seven DAC gains spread from 1.951 to 2.036 mV a code, and a trim at code 0 cannot see a gain difference at the 64 codes of the outer thresholds. The same case with equal gains reads 1.87 mV. The row logic_threshold_centring holds it.

**The search went on loading codes after its time-out.** After failure 7 the tap search kept stepping; it now stops where it is, and the training bench checks that every code holds.

**Yosys read_slang refused a signed port bound to an unsigned net.** Fixed at the port.

**Open: the model's burst at (31, 31) misses its agreement.** The model ran the loop linearly; at full code the transistor loop compresses at the burst's full amplitude (peaks near 450 mV) and its edges lag the model's. At a third of the amplitude the linear model agrees within 0.34%. The refined model (loop fitted at the trained code, a summer limit X tanh(u/X) fitted over the bursts) reads 5.14, 3.55 and 7.51% at tt, ss and ff against 3%, and meets the row at the trained pair. Three attempts on the last CI run's decks: the kernel fitted at (31, 31) from its own pulse (5.66, 3.21, 9.83%), that with a summer limit fitted to that burst alone (4.50, 2.90, 6.79%), and a limit on the loop's input (3.64, 1.71, 5.85%), which needs a parameter the model does not have. Fitting the summer limit over every burst also raises the trained pair's error from 0.33 to 0.98% at tt and from 0.25 to 1.80% at ff.

**One response deck costs 90 CPU s at tt.** The pulse deck of feedback bit 4 takes about 980 trapezoidal steps of 0.1 ps before the transmitter's first breakpoint at 90 ps, against 6 to 10 s for the same deck at ss and ff. Gear integration runs it in 5.5 s and xmu = 0.45 in 7.9 s, but they move the pulse by 4.7 and 3.7% of its peak, so neither was applied. It is open, and it takes the responses bench to about 232 CPU s at tt against the plan's 200.

**The feed-forward polarity patch no longer applied** to the iir of the heated benches; it was written again on today's iir, with its first lines saying it is a deliberate test bug.

**A 0 V ammeter on the next-stage stand-ins held the lane's transient at ss at its start.** The energy sum reads those stand-ins' current apart, and with a 0 V source in their supply the ss lane took steps of 0.014 ps from its first picoseconds (47 ps in 40 CPU minutes in the CI run of fae687f, which its 60-minute limit then stopped), while tt and ff ran at their usual pace. A copy of that deck with the source removed ran 6.8 ns in 100 s, and with a 0.1 ohm sense resistor instead 2.3 ns in 100 s. The lane reads the current across 0.1 ohm, under 1 mV at 8 mA.

## Deserialiser chain

**The retiming latch held phase-1 data by only 1.5 to 2.5 ps.** ck8 comes from clk_buf's divider branch, which carries a div2 and seven latches and its route, and it crosses 5.3 to 8.6 ps after the slicer clocks. A 400 ohm and 20 fF delay ahead of the latch gives 10.2 to 14.5 ps at its input at every corner and temperature (demux14 scratch deck, schematic).

**demux14's first level sampled late at ss.** ck4 arrives one div2 and one clock buffer after the falling edge of ck8, and the next phase-1 bit came 24.5 ps after the ck4 edge. A 400 ohm and 35 fF centring delay behind the retiming latch puts it 35.7 ps away.

**deser18 with d retimed on the falling edge of ck2 made 10 errors in 82 bits at tt.** ck1g came 360 to 430 ps after ck2, and the first level sampled just after the bit changed. d is retimed on the rising edge, and ck2 clocks deser_clk's first stage directly.

**ck500 toggled on the wrong edge of ck1g.** deser_clk's three-inverter driver inverts, and the next stage took its output. The next stage now takes the driver's first inverter, which has the output's polarity.

**The clock c2c lost ck2 at ss.** A single 48 um pmos finger rose in 117 ps into 255 fF at ss and 100 C, against 50 ps in 3 um fingers, and a divider compensated only to its DC ratio gave a 36% duty cycle. Every wide device is fingered, and the input divider is overcompensated. A tail of half the current also lost ck2 at ss and 0 C.

**The deser bench's 2 GHz divider output shared its net names with a slicer clock branch,** and the operating point failed. The divider's nets are renamed, and a test checks that the chain uses none of the clock tree's branch nets.

**The clock c2c could not take the second div2's output.** div2's output followers put its 2 GHz lines at 1.38 to 1.66 V at tt, one Vbe under a latch output, and the c2c's own input followers and 0.53 divider then held its receiver gates at 0.28 to 0.49 V against about 0.9 V on a data c2c. Its output stayed at vddl, so no tree was clocked, and the CMOS deck's clock source at vdd hid it. The clock converter is now c2c_clock in circuits/c2c.spice. It takes div2's output straight into the level shift and shares its receiver and inverters with the data c2c as c2c_receiver, so its gates sit where a data c2c's do. With div2 unbiased at 2.625 V its gates reach 1.03 V at 100 C (isothermal op, tt, ss and ff at 0, 27 and 100 C). The CMOS deck drives it through div2's own output followers. At tt it rises 4 times after the settling time, 253 ps after div2's output, with a 52% duty cycle, and 347 ps at ss (deser power, schematic).

**With the clock converter on div2's output, the CML deck's heated rounds failed at ff and at two crossings.** Each solve of the rounds starts Newton from scratch, and after one or two rounds that solved, the next failed plain Newton, gmin and source stepping and the transient operating point at ff, slow_cold and fast_passives_slow_hbt. The balanced dividers are not the cause alone. A .nodeset at each div2 latch's balanced level (vdd less 0.15 V) and its followers' outputs failed the isothermal solve at ff, and a 20 mV static bench clock difference, and even 0.5 V, still failed the solve after round 2 at ff (scratch decks, schematic). The deck now solves its circuit once with self-heating off and starts every later solve from those levels, a .nodeset at each of its 1,301 named nodes. ff, tt and all four crossings then reach their heated operating point, and the tt figures are unchanged (deser power, schematic).

**Open: the CML deck's levels cost CPU at tt.** The rounds and the transient's own operating point still take gmin stepping at tt, and the CML deck takes 69 CPU s against 18 s before, so deser power takes 116 CPU s at tt against 64 s. At ff, where the rounds converge at once, it takes 12 CPU s.

**The deser power CML deck launched its data too late, and demux14's retiming latch lost 6 of 16 bits at tt.** The deck took 25 ps of slicer clock to output against the slicer bench's 12.2 ps at tt, and the latch is open for only 62.5 ps from the rising ck8. The deck launches at 12 ps, and demux14 carries its 16 bits with none wrong at tt and at three crossings.

**The deser power CMOS deck's fixed 100 ps data launch put the tree's retiming edge 32 ps from a data edge at slow and cold,** where the clock c2c takes 333 to 340 ps. The deck now launches the data as late after the clock as the CML deck's data c2c outputs came at the same corner (306 to 319 ps at tt, 394 to 431 ps slow and cold).

**Open: the deser bench's operating point does not solve.** With both clock inputs at their common mode, as the heated rounds need them, each div2 is a ring with no stable DC point, and plain Newton, gmin and source stepping fail on the front end with both dividers. ngspice's transient operating point with the bench clock's 100 nF coupling left the slicers unbiased after 50 ns, so nothing toggled (about 1,600 CPU s at tt). With the clock coupled at DC and the data idle until its first bit, the isothermal solve failed at tt in 2 ns and in 1 ns steps (about 1,200 and 1,300 CPU s). A scratch copy with the data at one level at time 0 solved in 58 CPU s. A .nodeset at each divider's balanced levels is the next attempt. The transient costs 30 to 58 CPU s a nanosecond at tt with 3,900 sg13_lv devices in the deck, so the 36 ns that compare 256 bits would take 1,100 to 2,000 CPU s against the plan's 200.

## Logic flow

**The first detailed-routing pass left 8,844 violations, 6,045 of them Metal2 shorts and spacing.** At 0.60 utilisation and 0.70 placement density the global router filled Metal2 and Metal3 to about 46% and Metal4 and Metal5 to 5%. Utilisation 0.45, density 0.55 and a 0.45 cut on Metal2 let routing converge to 0.

**Antenna repair after routing could not place its diodes (DPL-0036),** because fillers placed before routing had taken every free site. Fillers now come from the stock step after routing, and the antenna count is 0.

**report_worst_slack takes no corner in this OpenROAD,** so the bench reads each corner's slack from per-corner path-group tables (report_checks with its scenes).

**The tap search missed setup at the slow corner by 0.719 ns.** About 70 cell levels ran in one 8 ns word from the count of samples outside the eye, through the share product, the edge sum, the step compare and the edge level's plus or minus 1, into the 19-bit edge sums. The count stage now registers the weighted counts, and the sums take a carry select, so the step only picks one of three totals. Behaviour and latency are unchanged (the search and training benches print the same lines, and the logic bench the same figures), and the tap search's worst path is +0.65 ns at slow.

**Without metal fill the first routed run broke 24 density and fill-coverage rules.** The flow now fills by the platform's rules (USE_FILL), which leaves 13: those rules hold no Activ fill, and their 2 by 5 um shapes rarely fit in the routed core (Activ 29.7%, Metal1 25.1%, Metal2 15.4%, Metal3 18.1%, Metal4 30.8% against at least 35%). The kit's own KLayout fillers for Activ, GatPoly and metal are not in the flow yet.

**Open: hold repair on the register port breaks setup at slow.** The host inputs carry a minimum input delay of 0 against about 1.0 to 1.3 ns of propagated clock, so hold repair puts five delay cells (about 3.4 ns at slow) on address into read_data, which then misses setup by 0.094 ns (0.13 ns in the run before, hidden behind the tap search). Registering the port's inputs would add a cycle to its read.

## Device limits

**lv_stress read 2.21 V with vcc up first.** The iir trim switches' pull-down gates sat on vddl, so their cap bottom plates floated toward vcc until vddl rose. The pull-downs now take their gate from a divider on vcc (1.0 V at 2.5 V, 1.05 V at 2.625 V), and the powerseq bench reads 1.205 V at tt in both orders.

**A slicer preamp lost its Vce at full DAC code with a +3 run held.** That side's load drops about 0.63 V, and at 100 C the preamp's Vbe falls while sbuf's output stays. A shared 40 ohm rppd above sbuf's loads now lowers the slicer input by about 160 mV, and the oppoint bench holds the die at the plan's supply (2.337 V at ss). Headroom is met at every corner at 0 and 100 C; the smallest is 25.6 mV on the master latch tail at ss and 0 C (oppoint bench, schematic).

**With the preamp lowered, the slave latch's off side held -10 mV at tt and 100 C.** On one unit at 1.25 mA the on clock device's ohmic drop took 50 mV of the clock swing, so the off side leaked over 2 uA. The slave's clock pair is on two units. Two units on the master's pair too delayed sampling by 2 ps and pushed phase 1 past the blocks bench's sampling sweep, so the master stays on one; its off side leaks 1.6 uA at tt and 100 C, under the 2 uA that counts a device as biased.

**Denser tails on bits 3 and 4 alone cut the 15 to 16 carry to 0.45 of a step at ff and 100 C.** Bits 2 to 4 of the feed-forward tap now share one tail density, four times bit 0's, which keeps 0.8 of a step.

**The first preamp headroom deck held its summer at 0.40 V at every corner** and read -7.4 mV at ff and 100 C on the clean design, where the summer's +3 level is 0.29 V. The deck takes the summer's levels by corner from the oppoint bench.

**Fresh operating points of the whole front end stalled on the bias loops,** so the oppoint bench ran its cases in one transient from zero rails. With the heated operating points each mode now has its own operating point.

**Powerseq with 1 ns marks after the en fall and 3 ns steps stopped on a time step** at 1.50124 us at ff and 100 C. The en edge's first 5 ns keep 0.25 ns marks and the largest step stays 2 ns; the wakes take 1 ns marks, and both orders run in one deck from one heated operating point, which took the bench from 505 to 286 CPU s over its four runs (one at a time, schematic) with every figure within 1.7 mV.

**A shorter power sequence lost reverse_vbe's slow peak** on iir's fb4 pair about 300 ns after a wake, 21 mV low at ss. The sequence times stay.

**Open: the operating-point bench cannot reach its line of 200 CPU s a corner with heated rounds.** Each code set is three solves of the whole front end, each ending in dynamic gmin stepping from scratch (about 900 iterations, 7 to 9 CPU s). Three attempts are recorded: a .nodeset of the last code set's 5,599 node voltages made one solve take 297 CPU s; solver options (itl1, itl2, gminfactor, gminsteps, noopiter) moved the iterations by -24% to +38% or failed, and noopiter leaves 5.4 uV across a balanced pair; itl2=100 on the whole bench saved under 2% and would solve this deck differently from the lane's. It read 182, 238 and 254 CPU s at tt, ss and ff, run one at a time.
