# Delquar datasheet

Delquar receives 16 GBd PAM4 (32 Gb/s) from a short board trace. The pads are terminated in 50 ohm to a common mode one Vbe below vcc, and the one-delay IIR equaliser follows. Two slicer buffers drive seven HBT slicers, three data slicers on each clock phase and one error slicer on phase 0. A bench clock at 8 GHz is terminated in 50 ohm to vcc and buffered to every slicer. Phase-0 slicers decide on its rising edge and phase-1 slicers on its falling edge, so each slicer decides once every 125 ps.

The demultiplexer, the CML-to-CMOS converters, the 1:8 trees and the layout are not built yet; the logic and its real-number model are. Every transistor figure here comes from the schematic: ngspice on the hand-written transistor netlists with estimated wire loads and the kit's junction models. Figures marked as the model's come from the real-number lane on those transistor responses.

Every bench reaches its operating point the same way. It solves with self-heating off in every npn13G2, then sets each device's temperature from its own power (3.26e3 (4/Nx)^0.9 K/W) in up to four rounds of solves, ending early once every device agrees with its power within 0.1 K, with every data source at zero differential and every clock input at its common mode. Its analyses then run at those temperatures. A DC figure is the difference of two such operating points at input plus and minus 10 mV, because at frozen temperatures an AC run has no thermal pole (near 9 MHz), and AC figures are read from 100 MHz up.

## Ports of the front end

rx_afe.spice joins the leaf blocks. Its codes are 1.2 V CMOS levels and are static while data runs.

| Port | Direction | Meaning |
|---|---|---|
| padp, padn | in | line from the channel, terminated in 50 ohm a line |
| ckinp, ckinn | in | 8 GHz bench clock, terminated in 50 ohm a line to vcc |
| q0p/q0n to q2p/q2n | out | phase-0 data slicers at the lower, middle and upper threshold (CML) |
| q3p/q3n to q5p/q5n | out | phase-1 data slicers at the lower, middle and upper threshold (CML) |
| q6p, q6n | out | error slicer, phase 0 (CML) |
| ckdp, ckdn | out | 8 GHz clock to the first divide-by-two (always on) |
| en | in | data-group bias enable |
| cal | in | offset calibration: the main path and the feed-forward tap take the twin pair at vcm |
| ff4 to ff0 | in | feed-forward tap a, 0 to -0.5 nominal in 32 codes |
| fb4 to fb0 | in | feedback tap b, 0 to -0.5 nominal in 32 codes |
| trim3 to trim0 | in | loop delay trim |
| dacK_7 | in | slicer K threshold sign, 1 for a positive threshold |
| dacK_6 to dacK_0 | in | slicer K threshold magnitude, about 2 mV a code |
| vcc, vddl, gnd | supply | 2.5 V HBT rail, 1.2 V CMOS rail, ground |

## Lane results

The lane bench (`make lane`) first trains at its corner. It runs the equaliser's loop deck for the trim code nearest one UI and the loop's band gain, the bias part for the settling time, the front end's pulse responses (main path, each bit of both taps, both slicer buffers) and the sampling deck for each phase's sampling instant, and one slicer search deck for the DAC gain, offset and full scale. It writes the model's parameter file, sets the feedback limit to the largest code whose loop band gain stays at most 0.7, and trains the logic on the model. Then it runs the bench transmitter and the bench clock, each line through 50 ohm and a 100 nF coupling capacitor as on a board, the channel with its pads, the package with the neighbour's 30 mA steps at 2 GHz, and the whole front end on transistors with the trained codes, with each slicer output loaded by a stand-in for the next stage's input pair. The model's clock phase maps to the bench clock's source delay through the clock's delay to the pins, which the bench checks on the waveform.

It reads the decisions of all six data slicers just before each update, decodes the thermometer code, aligns it to the Gray-coded PRBS7 sent and compares the symbols after a 20-symbol warm-up. Each of the six eyes (lower, middle and upper on each phase) is read at its slicer's sampling instant against the threshold that its DAC code sets (code times gain plus offset), as twice the smaller of the two margins over every symbol compared, so a slicer that makes errors reads a shut eye. Its width is the span of sampling instants over which that eye stays open. The middle eye for the model's agreement is measured the same way on both: the lowest sample of symbols +1 and +3 less the highest of -1 and -3 at the sampling instant. ngspice's devices are silent in transient, so the comparison proves no low error rate.

All figures come from the CI run of this change on 2155e3b (`make test`), on the schematic, with the codes from the model.

| Figure | tt | ss | ff |
|---|---|---|---|
| taps a/b, trim code, feedback limit (model) | 8/5, 7, 24 | 17/3, 2, 31 | 4/6, 13, 16 |
| DAC codes of slicers 0 to 6 (model) | -80 1 80 -80 1 80 119 | -81 1 81 -81 1 81 -39 | -79 2 79 -79 2 79 41 |
| tracked levels in DAC codes (model) | 118, 41, -39, -121 | 121, 42, -39, -122 | 117, 41, -38, -120 |
| DAC gain, and the sampling instant after the clock at the pins, phase 0 and 1 | 2.161 mV, 3.3 and 4.1 ps | 2.100 mV, 6.7 and 7.6 ps | 2.111 mV, 2.8 and 2.0 ps |
| symbols compared, after 20 of warm-up | 138 | 138 | 138 |
| symbol errors | 0 | 0 | 0 |
| eyes of phase 0, lower, middle, upper | 136.8, 141.4, 137.4 mV | 127.1, 127.0, 116.4 mV | 129.8, 130.4, 132.8 mV |
| eyes of phase 1 | 136.7, 154.3, 140.1 mV | 131.6, 137.8, 127.9 mV | 139.2, 143.3, 136.6 mV |
| smallest eye and its width | 136.7 mV, 0.490 UI | 116.4 mV, 0.484 UI | 129.8 mV, 0.473 UI |
| middle eye, transistors and model, and their difference | 143.5, 140.8 mV, 1.88% | 128.9, 141.0 mV, 9.39% | 136.6, 134.1 mV, 1.85% |
| outer levels, phase-0 slicer input | +252.4, -256.5 mV | +240.9, -245.2 mV | +245.1, -250.5 mV |
| outer levels inside the DAC full scale | 18.0 mV | 19.6 mV | 17.6 mV |
| switching points of slicers 0 to 2 (phase 0) | -172.1, +1.3, +173.3 mV | -166.9, +6.3, +166.0 mV | -167.6, +1.2, +168.2 mV |
| switching points of slicers 3 to 5 (phase 1) | -169.4, +1.6, +172.9 mV | -165.2, -0.2, +165.5 mV | -163.6, +1.3, +167.3 mV |
| largest split between the phases at one code, and the split the decisions resolve | 2.8, 145.8 mV | 6.5, 139.3 mV | 4.1, 139.9 mV |
| vcc ripple on the die, peak to peak | 24.7 mV | 22.9 mV | 27.1 mV |
| clock delay to the slicer pins, branches ck0 to ck3 | 15.7, 15.7, 15.7, 14.0 ps | 19.6, 19.6, 19.6, 17.3 ps | 13.1, 13.1, 13.1, 11.7 ps |
| skew of the four clock branches | 1.73 ps | 2.28 ps | 1.37 ps |
| vcc current, neighbour excluded | 87.3 mA | 71.9 mA | 96.9 mA |
| CPU time, training chain and transient | 220 and 243 s | 222 and 333 s | 189 and 229 s |

The error slicer sits at whichever of the four levels it was tracking when training ended (codes 119, -39 and 41), so its code is a level, not a threshold. The heating rounds weight each latch, clock and next-stage pair by its decision duty, from the symbols sent. The outer levels sit 17.6 to 19.6 mV inside the DAC full scale, short of the plan's 20 mV (pending). No energy figure is given until div2, demux14, c2c, deser_clk and deser18 are in the sum.

Each clock branch of clk_buf is timed at the slicer pins against the bench clock at the front end's pins: ck0 and ck1 at their rising crossing, ck2 and ck3, which the phase-1 slicers take inverted, at their falling crossing against the bench clock's falling edge. ck3 drives one slicer and has the lighter pull-down, so it is the early one.

## Equaliser

`make blocks` runs the blocks bench, whose equaliser part drives the pads through a 50 ohm source and 180 fF a line into rx_term, iir and both slicer buffers, biased from the bias block, with rx_afe's wire loads on the summer and the slicer inputs and the lane's slicer-input stand-ins (four on phase 0, three on phase 1) as loads. Every DC figure is the difference of two heated operating points at plus and minus 10 mV at the pads, and the AC figures come from 100 MHz up. The peaking is read at the summer.

The figures in the table below come from the CI run on 7d15a63, on the schematic; the trim figures of this change are in the README's results (CI run of 7a62651).

| Figure | tt | ss | ff |
|---|---|---|---|
| peaking at 8 GHz over DC at the summer, both taps at full code | 30.5 dB | 13.5 dB | 25.7 dB |
| the same after the slicer buffer | 30.0 dB | 13.5 dB | 25.5 dB |
| DC gain at codes (0, 0), pads to slicer input | 0.81 dB | -0.01 dB | 1.29 dB |
| feed-forward tap at code 31, DC | -0.880 | -0.496 | -1.297 |
| loop gain at full feedback code, DC and 100 MHz | -0.904, -0.766 | -0.489, -0.421 | -1.343, -1.122 |
| trim code nearest 62.5 ps of loop delay | 5 | 2 | 8 |
| trim span, largest step | 40.1 ps, 3.35 ps | 17.8 ps, 3.74 ps | 39.6 ps, 3.05 ps |
| level compression at 720 mVppd (RLM), summer and slicer input | 0.993, 0.980 | 0.990, 0.975 | 0.993, 0.978 |
| pad signal at the slicer buffers with cal high, DC and 8 GHz | -86, -31 dB | -85, -30 dB | -79, -31 dB |
| smallest Vce of a biased npn13G2 | 602 mV | 570 mV | 618 mV |
| vcc current of iir, each sbuf, rx_term | 35.3, 4.1, 0.32 mA | 30.1, 3.5, 0.29 mA | 38.4, 4.4, 0.36 mA |
| CPU time of the part | 59 s | 168 s | 90 s |

The main Gm takes 4 mA a side with 125 ohm between its emitters into a 106 ohm summer load. The delay element and the summer's loads form their own cell, iir_delay, which is the block to be drawn. The tap node drives eight CML delay stages, seven of them with 4-bit trim caps whose bottom plates have pull-downs, and the last stage feeds the summer. Each trim bit's cap is 1.62 fF a unit of weight plus 1.04 fF (2.7, 4.3, 7.5 and 14.0 fF), since a switched-off plate keeps about 1 fF, and a fixed 3.5 fF a side centres the range on one UI. Each route between cells has one wire estimate, in rx_afe, at 0.2 fF a micrometre. The pull-downs take their gate from a divider on vcc (1.0 V at 2.5 V), so an off plate stays at gnd while vcc is up before vddl. In calibration the main Gm and the feed-forward tap take twin pairs whose bases sit at vcm, while the feedback tap and the delay stages keep their codes.

At DC the full-code taps and the loop reach past the -0.5 to -0.65 of design review R14 at tt and ff and fall short of it at ss, and they read 1.17 to 1.20 times their 100 MHz values, so the loop's largest gain up to 1 GHz is at DC and the project row feedback_loop_band (at most 0.7) is missed at tt and ff. The graded trim's largest step is 1.95, 1.93 and 1.79 ps at tt, ss and ff, and its span 24.0, 21.9 and 22.6 ps against 34 ps, which no passive trim reaches together with the steps (design review R29). The code chosen at each corner puts the loop within 0.75, 0.87 and 0.18 ps of one UI (CI run of 7a62651). A current-mode bias and a steered threshold DAC were built on branches that never landed, and the monotonic tap DACs and the all-pass trim sit in the history at be486c3, 90ec3d6 and 1546851; signoff/pending gives their figures.

## Slicer and clock buffer

The blocks bench's slicer part finds the threshold DAC's transfer from heated operating points, by a secant search on the preamp difference at 13 codes with the clock held low and high, runs 63 decisions at 8 GHz (nine a slicer) with inputs 10 mV either side of the threshold, and measures the aperture. Each group of seven slicers takes its own bias block, whose line also carries stand-ins for the equaliser, both slicer buffers, the clock tree and the slicers that a deck leaves out, and each slicer output drives the lane's next-stage stand-in. The aperture is taken against the clock crossing at each slicer's own clock pins: the sampling instant is the mean of the step times at which the decision flips for a rising and a falling step of 10 mV, and the window is the 10 to 90% width of the sampling function, read as setup plus hold time at 10 mV of overdrive against 90 mV on the other side.

All figures come from the CI run on 7d15a63, on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| threshold step at small codes, smallest and largest step | 2.13, 2.09 to 2.13 mV | 2.12, 1.94 to 2.12 mV | 2.08, 2.06 to 2.10 mV |
| threshold at code 125, and at code 127 | 266, 270 mV | 252, 257 mV | 262, 266 mV |
| decisions wrong of 63 at 8 GHz, +-10 mV about the threshold | 0 | 0 | 0 |
| clock to output | 12.2 ps | 20.3 ps | 9.2 ps |
| sampling instant from the clock crossing at the pins | -10.3 ps | -10.3 ps | -10.3 ps |
| aperture window, 10 to 90%, phase 0 and phase 1 | 33.0, 39.0 ps | 38.0, 45.0 ps | 28.0, 26.5 ps |
| output swing at the next-stage stand-in | 595 mVppd | 454 mVppd | 632 mVppd |
| smallest Vce of a biased npn13G2 | 488 mV | 396 mV | 484 mV |
| slicer current at code 0 and code 125 | 3.25, 3.92 mA | 2.39, 2.91 mA | 3.71, 4.46 mA |
| clk_buf current | 15.4 mA | 12.1 mA | 17.3 mA |
| CPU time of the part | 406 s | 518 s | 344 s |

The DAC's full scale at code 127 is the project row dac_full_scale (at least 250 mV), met at every corner.

## Bias

The blocks bench's bias part loads the bias block with 120 units' worth of load on ib and 30 on ibclk. Its power-up decks solve their heated operating point at the powered state and then run from zero rails at those temperatures.

All figures come from the CI run on 7d15a63, on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| unit current on ib and ibclk (target 500 uA) | 506, 492 uA | 419, 434 uA | 555, 532 uA |
| vcc ripple from the neighbour, with the decap | 17.9 mV | 16.2 mV | 20.0 mV |
| ib ramp after en, 10 to 90% | 92 ns | 109 ns | 74 ns |
| ib settled to 1% after en | 257 ns | 295 ns | 210 ns |
| ib with en low, and with vddl absent | 7.0 mV | 6.5 mV | 7.2 mV |
| largest sg13_lv terminal-pair voltage | 1.20 V | 1.14 V | 1.26 V |
| bias vcc current | 2.29 mA | 2.13 mA | 2.71 mA |

Each line comes from its own Vbe multiplier fed by a resistor from vcc and buffered by a follower. The multiplier has one operating state, so the block needs no start-up circuit, and a resistor from vcc into its base cancels the first-order supply slope. The data line's follower base charges through 20 kohm into 2 pF, which gives the ramp, and vcc-powered npn shunts hold it and the line at gnd unless en is high. Each block's tails hang on its own local reference cell, bias_local, which for now links the block to the data or clock line of the bias block.

## Rail

The decap holds 200 pF of cap_cmim on vcc. Six of its 25 cells of 8 pF each sit behind their own 9.7 ohm of rppd, 1.6 ohm in all, which damps the package's 0.5 nH against the decap at 503 MHz. The rail bench (`python3 benches/rail.py --header HEADER --netlist DECAP --out FOLDER`, outside CI) holds the board supply, the package, the decap and the front end's 87.6 mA as a DC sink, and reads the rail's impedance and the neighbour's steady ripple from 40 to 50 ns. Its figures below come from runs of this change's decap and of the all-direct decap before it, at each corner's header, on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| impedance peak, all-direct decap | 12.45 ohm at 504 MHz | 11.32 ohm at 479 MHz | 13.82 ohm at 531 MHz |
| impedance peak, damped decap | 8.72 ohm at 507 MHz | 7.80 ohm at 484 MHz | 9.86 ohm at 534 MHz |
| impedance at 2 GHz, all-direct and damped | 0.425, 0.480 ohm | 0.384, 0.444 ohm | 0.475, 0.524 ohm |
| neighbour's steady ripple, all-direct and damped | 17.9, 20.4 mV | 16.2, 18.8 mV | 20.0, 22.3 mV |

Damping lowers the ring that a current step starts and raises the neighbour's 2 GHz ripple, because only the direct cells hold the rail there. The lane's die ripple at tt reads 24.6 mV with the damped decap (CI run of this change) against 23.6 mV with the all-direct one (CI run on 7d15a63).

## Device limits

The oppoint bench solves each mode of the whole front end with its die rail held by an ideal source at the corner's supply less the plan's 30 mV of mean IR drop and 8 mV of ripple trough (2.462, 2.337 and 2.587 V at tt, ss and ff), each mode from its own heated operating point started from ambient, at 0 and 100 C: the taps at their preset and at full code, calibration and idle, each balanced and then with a +3 run and the clock held at one level at the same temperatures. A mode whose solve fails is named and fails the bench after the others print. The preamp_headroom deck solves sbuf and the slicer preamps it drives at one heated operating point, balanced and on long +3 and -3 runs with the DAC at full code. The powerseq bench ramps the rails in both orders from zero in one deck, wakes, idles and wakes again, at the temperatures of the powered, balanced state. Headroom is the smallest Vce less 0.3 V of an npn13G2 carrying bias current in an active mode.

All figures come from the CI run on 7a62651, on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| headroom, 0 C (at least 0) | 138.1 mV | 25.7 mV | 129.7 mV |
| headroom, 100 C (at least 0) | 51.6 mV | 55.9 mV | 65.2 mV |
| device that sets it, 0 and 100 C | master latch tail, phase-1 lower preamp | master latch tail, phase-1 upper master hold | delay stage 7, phase-1 lower preamp |
| sbuf and preamp headroom, 0 and 100 C (at least 0) | 122.7, 55.9 mV | 128.9, 79.8 mV | 141.2, 62.9 mV |
| largest floating-base Vce, 0 and 100 C (at most 1.4 V) | 0.43, 0.20 V | 0.44, 0.21 V | 0.43, 0.19 V |
| largest reverse Vbe, 0 and 100 C (at most 1.0 V) | 0.34, 0.16 V | 0.40, 0.16 V | 0.33, 0.15 V |
| largest sg13_lv terminal-pair voltage, both power-up orders (at most 1.32 V) | 1.202 V | 1.142 V | 1.262 V |
| largest floating-base Vce through both orders, idle and wake | 0.784 V | 0.724 V | 0.810 V at 0 C, 0.701 V at 100 C |
| largest reverse Vbe through both orders, idle and wake | 0.474 V | 0.490 V | 0.512 V at 0 C, 0.467 V at 100 C |

The sequence figures at ss and tt come from the lv_stress runs at each corner's own temperature. A shared 40 ohm rppd above sbuf's loads lowers the slicer input by about 160 mV, so the preamp side that carries the DAC's current at full code keeps its Vce at 100 C; the latch tails and the feed-forward tap's upper bits were resized for 0 C on the plan's supply (Design failures, Device limits).

## Crossed corners

`make crossed-corners` runs the blocks bench's equaliser, slicer and bias parts once at each crossing that the specification's ranges allow and the locked corners leave out. It is not part of CI. The figures below come from one such run on the schematic with the heated operating points, on b79e409 for the equaliser and bias parts and on 218a152 (four heating rounds) for the slicer part.

| Figure | slow and cold (ss, 2.375 V, 0 C) | fast and hot (ff, 2.375 V, 100 C) | slow passives, fast HBT (27 C) | fast passives, slow HBT (27 C) |
|---|---|---|---|---|
| peaking at 8 GHz, both taps at full code (at least 12 dB) | 22.4 dB | 28.5 dB | 28.2 dB | 16.2 dB |
| feed-forward tap and loop at code 31, DC | -0.74, -0.74 | -0.87, -0.87 | **-1.24, -1.29** | -0.61, -0.60 |
| pad signal at the slicer buffers with cal high, DC (at most -60 dB) | -132 dB | **-58.2 dB** | -92.6 dB | -95.5 dB |
| trim span (at least 34 ps), largest step (at most 2.3 ps) | **24.2 ps**, 2.06 ps | **20.6 ps**, 1.63 ps | **27.0 ps**, 2.26 ps | **20.8 ps**, 1.65 ps |
| smallest Vce in the iir bench | 487 mV | 545 mV | 572 mV | 632 mV |
| slicer threshold at full code, largest step | 254 mV, 2.04 mV | 278 mV, 2.31 mV | 266 mV, not read | 277 mV, not read |
| slicer decisions wrong at 8 GHz | 0 | 0 | not read | not read |
| unit current on ib and ibclk (target 500 uA) | 444, 439 uA | 549, 528 uA | 470, 451 uA | 531, 530 uA |
| data bias ramp after en (at least 50 ns) | 112 ns | 77 ns | 112 ns | 74 ns |

Figures in bold miss a limit. The fast and hot crossing at low supply lets 58.2 dB of the pad signal through with cal high, 1.8 dB short of the -60 dB project row, which passes at every locked corner. The trim span misses as at the locked corners (trim_span stands out of reach, design review R29). With slow passives and fast HBTs the full-code loop passes 1 at DC, the tap reach that issue 15's bias is to hold. The slicer part stops at both passive crossings on its phase-1 aperture: the one slicer that alternates setup and hold steps decides once against the trend 3 ps past its setup flip, so the bench reads no aperture and prints none of its figures after the threshold search. The first run at fast passives and slow HBTs also stopped earlier, on a search deck whose slave hold pair still moved 0.37 K in the third heating round; a fourth round settles it (Design failures, Heated operating points).

## Registers

The logic is reached through a synchronous port in the 125 MHz domain (address, write_data, write_enable, read_data), and read_data is valid the cycle after the address. Writes in the first two cycles after reset_n rises are lost to the reset synchroniser. Training runs the bias settle, the offset trim, tracking of all four levels with each threshold at the midpoint of its neighbours, the search of the feedback code up to feedback_limit with the feed-forward tap settling at each code, and PRBS lock, and ends in ready or in one of the failure codes below; logic/README.md gives the states and their time-outs. The host writes the trim code and the feedback limit, both from the blocks bench's loop table at the part's corner.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | control | 0 train, 1 idle, 2 adapt | 0x0004 | train: write 1 to start training (reads 0); idle: 1 idle, 0 wake; adapt: the levels and a run in ready. Write 0x0005 to train with adapt on |
| 0x01 | status | 3..0 state, 7..4 failure, 8 ready, 9 prbs_locked | 0x0000 | read only |
| 0x02 | taps | 4..0 feed-forward code, 12..8 feedback code | 0x0010 | written by training; a host write sets both codes |
| 0x03 | preset | 4..0 feed-forward, 12..8 feedback | 0x0010 | codes that training starts from (16 is about a = -0.25); the search starts a from this preset at every code, and b holds its preset until the search |
| 0x04 | trim | 3..0 | 0x0008 | delay trim code, written by the host |
| 0x05 | error_level | 7..0, two's complement | 0x0040 | error slicer level before tracking; training starts the outer levels from ±\|error_level\| and the inner ones from a third of it, and overwrites it with the level it tracks |
| 0x08..0x0E | dac_code 0..6 | 7 sign (1 positive), 6..0 magnitude | 0x0080, then the targets | applied DAC code of slicer 0..6, read only |
| 0x10..0x16 | offset 0..6 | two's complement | 0x0000 | offset code found by the trim, read only |
| 0x18 | level_centre | two's complement | 0x0000 | (L+3 + L-3)/2 in DAC codes, read only |
| 0x19 | level_half_span | two's complement | 0x0040 | (L+3 - L-3)/2 in DAC codes, read only |
| 0x1A | prbs_errors | 15..0 | 0x0000 | saturating bit error count in ready; a write clears it |
| 0x1B | settle_words | 15..0 | 0x0020 | words to wait after bias_enable rises |
| 0x1C | drain_words | 7..0 | 0x0005 | words discarded after settling |
| 0x1D | timeout_scale | 15..0 | 0x0100 | words per time-out unit |
| 0x21 | level_average | 7..0 | 0x0020 | net samples for one level step |
| 0x22 | tap_average | 7..0 | 0x0020 | net samples for one tap step |
| 0x23 | phase_words | 7..0 | 0x0020 | words at each error slicer level before it switches |
| 0x24 | trim_words | 7..0 | 0x0020 | words counted for each trim decision (16 samples a word a slicer) |
| 0x25 | rotation | 6..0 | 0x0000 | aligner rotation in symbols, read only |
| 0x26 | mismatches | 8..0 | 0x0000 | bit mismatches of the last checked word, read only |
| 0x27 | feedback_limit | 4..0 | 0x001F | highest feedback code that the tap search tries |
| 0x28 | search_step | 4..0 | 0x0004 | code step of the coarse search, 0 acts as 1 |
| 0x29 | search_fine | 4..0 | 0x0003 | codes on each side of the best coarse code that the fine pass tries, 0 for none |
| 0x2A | search_settle_words | 15..0 | 0x0180 | words for the levels and the feed-forward tap to settle at each searched code, and again at the chosen one |
| 0x2B | edge_words | 15..0 | 0x0060 | words that each eye edge tracks before it is averaged |
| 0x2C | edge_average | 3..0 | 0x0006 | each eye edge is averaged over 2^n words (n up to 10) |
| 0x2D | edge_share | 7..0 | 0x001F | samples inside the edge for one step out; one sample outside steps it in, so 1 in n + 1 falls outside |
| 0x2E | search_figure | 15..0, two's complement | 0x0000 | eye figure of the chosen code in sixteenths of a DAC code, -32768 for a shut eye, read only |
| 0x2F | search_codes | 4..0 feed-forward, 12..8 feedback | 0x0000 | the chosen feedback code and the feed-forward code it settled to, read only |
| 0x30..0x33 | level 0..3 | 7..0, two's complement | 64, 21, -21, -64 | tracked levels in DAC codes, rounded from quarter codes: upper outer, upper inner, lower inner, lower outer, read only |

Training ends in state 15 with one of these failure codes in status, every code held where it ended.

| Failure | Meaning |
|---|---|
| 0 | none |
| 1 | no data line rose within the settle time-out |
| 2 | the offset trim found no crossing, or ran past its time-out |
| 3 | a level did not turn twice within the level time-out |
| 4 | a did not turn twice within the tap time-out after the search |
| 5 | the PRBS checker did not lock within its time-out |
| 6 | at the end of the tap step the feed-forward code sits on 0 or 31, or the feedback code sits on 0 or 31 and the search did not choose it |
| 7 | the search ran past its own time-out |

## Channel

`make channel` regenerates the channel netlist and checks it in ngspice. The channel is a 204.6 mm, 100 ohm edge-coupled stripline on an FR4-class laminate with one connector, 9.0 dB down at 8 GHz connector to connector, with 180 fF of pad and ESD capacitance on each line at each end.

![Channel loss](img/channel_loss.png)

| Figure | Value |
|---|---|
| Sdd21 at 8 GHz, netlist | -8.99 dB (line model -9.00 dB) |
| largest Sdd21 error of the netlist to 16 GHz | 0.021 dB |
| largest pulse-response error against the FFT of S21 | 0.26% of the peak |
| DC loss | -0.14 dB |
| pre-cursor, main, first and second post-cursor, 800 mVppd | 20.8, 470.3, 130.4, 48.1 mV |
| delay of the pulse peak | 1352 ps |
