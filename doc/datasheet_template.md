# Delquar datasheet

You are reading a generated file. `make datasheet` writes it from doc/datasheet_template.md and the results of the last sign-off run, so edit the template and never this file.

Delquar receives 16 GBd PAM4 (32 Gb/s) from a short board trace. The pads are terminated in 50 ohm to a common mode one Vbe below vcc, and the one-delay IIR equaliser follows. Two slicer buffers drive seven HBT slicers, three data slicers on each clock phase and one error slicer on phase 0. A bench clock at 8 GHz is terminated in 50 ohm to vcc and buffered to every slicer. Phase-0 slicers decide on its rising edge and phase-1 slicers on its falling edge, so each slicer decides once every 125 ps.

Behind the slicers, a CML retiming latch moves the phase-1 decisions to the phase-0 edge, and one CML 1:4 demultiplexer for each slicer, clocked by two CML divide-by-two stages, brings the 24 data lines and the error line to 2 Gb/s. CML-to-CMOS converters and sg13_lv 1:8 trees, clocked by one shared divider chain from the 2 GHz clock, bring them to 250 Mb/s. The logic takes the lines through its 2:1 stage at 125 MHz, decodes and aligns 128-symbol words, and runs training, adaptation and the register block. The results table says which of these parts a run has measured.

Every figure names its source. A schematic figure comes from ngspice on the hand-written transistor netlists with estimated wire loads and the kit's junction models, an extracted-layout figure from the extracted netlist of a drawn block, and a model figure from the real-number lane and the logic, on transistor responses that the same run measured at the same corner unless its row names synthetic responses.

Every bench reaches its operating point the same way. It solves with self-heating off in every npn13G2, then sets each device's temperature from its own power (3.26e3 (4/Nx)^0.9 K/W) in up to six rounds of solves, ending early once every device agrees with its power within 0.1 K, with every data source at zero differential and every clock input at its common mode. Its analyses then run at those temperatures. A DC figure is the difference of two such operating points at input plus and minus 10 mV, because at frozen temperatures an AC run has no thermal pole (near 9 MHz), and AC figures are read from 100 MHz up.

## Ports

rx_afe.spice joins the front end's leaf blocks. Its codes are 1.2 V CMOS levels and are static while data runs.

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

The logic, delquar_logic, runs on the 125 MHz clock from the divider chain and drives the front end's codes.

| Port | Direction | Meaning |
|---|---|---|
| clock250 | in | 250 MHz word clock of the lines, from the divider chain |
| clock | in | 125 MHz, its rising edges on rising edges of clock250 |
| reset_n | in | asynchronous assert, synchronous release |
| data_lines[191:0] | in | data lines at 250 Mb/s, in the order of the line-to-symbol table |
| error_lines[7:0] | in | error slicer line at 250 Mb/s |
| address[7:0], write_data[15:0], write_enable | in | register port in the 125 MHz domain |
| read_data[15:0] | out | registered, valid the cycle after the address |
| feedforward_code[4:0], feedback_code[4:0] | out | tap codes, code c gives tap value -0.5 c/31 |
| trim_code[3:0] | out | loop delay trim |
| dac_codes[55:0] | out | slicer K in bits 8K+7 to 8K, sign and magnitude |
| calibrate | out | the front end's cal |
| bias_enable | out | the front end's en |
| ready | out | training has ended in ready |

## Registers

You reach the logic through its synchronous port in the 125 MHz domain. Writes in the first two cycles after reset_n rises are lost to the reset synchroniser. Training runs the bias settle, the offset trim, tracking of all four levels with each threshold at the midpoint of its neighbours, the search of the feedback code up to feedback_limit with the feed-forward tap settling at each code, and PRBS lock, and ends in ready or in one of the failure codes below. You write the trim code and the feedback limit, both from the blocks bench's loop table at the part's corner.

{{registers}}

A word is one 125 MHz cycle (8 ns, 128 symbols). Training ends in state 15 with one of these failure codes in status, every code held where it ended.

{{failures}}

## Idle and wake

Write 1 to the idle bit of control (bit 1) to idle the slice. The logic drops bias_enable, so the data group's bias lines fall to gnd, and it freezes the level loop and the tap loop. Every trained code stays in its register, the two tap codes, the trim code, the seven DAC codes and the four tracked levels alike. The clock group is biased from vcc power-good and never from a register, so the clock buffer's input stage and divider branch, both dividers, the clock converter and the divider chain keep running, and the logic keeps its 125 MHz clock and its word alignment. Idle written during training acts when training reaches ready.

Write 0 to the idle bit to wake. The logic raises bias_enable and keeps both loops frozen for settle_words and then drain_words words, so no word sampled while the bias was settling moves a kept code, and it then returns to ready without training. The wake row times this in the model at each corner, with the bias settling time from the blocks bench's bias part at the same corner. The model idles the trained lane, wakes it and takes the later of ready and the start of error-free data, both from the wake write. Idle power is the slice's power in idle over its active power, with every code kept. In idle the front end runs with en low, the clock group's deser blocks run, and the data group's converters and trees draw what they draw with their inputs down.

{{idle_figures}}

Sign-off judges idle power at every corner, while the blocks bench reads it at tt alone, so the row reads not measured at every corner. The blocks bench's own log gives its figure at tt, which the README's results and the project's pending list quote.

## Results

{{run}} Each corner's column gives its figure, and a row judged at two temperatures gives both. An empty cell is a corner that the row does not cover. The status is the sign-off tool's own verdict on the row over every corner, and a stretch row gates nothing.

### Rows of the specification

{{specification_results}}

### Project rows

These rows hold the design to the plan and to the findings of the design review.

{{project_results}}

### Rows not met

Each row below is missed or not measured in this run, with the reason that the project's pending list gives.

{{open_rows}}

## Lane

The lane bench (`make lane`) first trains at its corner. It runs the equaliser's loop deck for the trim code nearest one UI and the loop's band gain, the bias part for the settling time, the front end's pulse responses and the sampling deck for each phase's sampling instant, and one slicer search deck for the DAC gain, offset and full scale. It writes the model's parameter file, sets the feedback limit to the largest code whose loop band gain stays at most 0.7, and trains the logic on the model. Then it runs the bench transmitter and the bench clock, each line through 50 ohm and a 100 nF coupling capacitor as on a board, the channel with its pads, the package with the neighbour's 30 mA steps at 2 GHz, and the whole front end on transistors with the trained codes, with each slicer output loaded by a stand-in for the next stage's input pair.

It reads the decisions of all six data slicers just before each update, decodes the thermometer code, aligns it to the Gray-coded PRBS7 sent and compares the symbols after a 20-symbol warm-up. Each of the six eyes is read at its slicer's sampling instant against the threshold that its DAC code sets, as twice the smaller of the two margins over every symbol compared, so a slicer that makes errors reads a shut eye. Its width is the span of sampling instants over which that eye stays open. ngspice's devices are silent in transient, so the comparison proves no low error rate.

{{lane_figures}}

The error slicer sits at whichever of the four levels it was tracking when training ended, so its code is a level, not a threshold. The first line of the table gives where the feedback tap b settles on the project's channel at each corner.

{{lane_eyes}}

## Deserialiser

The deser bench runs real phase-0 and phase-1 slicers on the shared clock, each driven with PRBS data at 8 Gb/s through a real source, then the retiming latch, demux14, c2c, deser_clk and deser18, and compares at least 256 bits with those sent. It checks their order against the line-to-symbol table that the model and the logic read (design review R12). Every shared clock is loaded with the clock input devices and estimated wiring of all seven demux14 and 25 deser18 (second review S5). The retiming latch closes on the edge that launches the next phase-1 bit, so its hold margin is the slicer's clock to output less the clock skew. The bench's operating point does not solve yet, because with the clock at its common mode each div2 is a ring with no DC point, so sign-off does not run it and no bit has been compared through the whole chain.

{{deser_figures}}

The slice holds 2 div2, 7 demux14, 25 c2c (24 data lines and the error line), one c2c_clock for the 2 GHz clock, 1 deser_clk and 25 deser18. c2c takes a latch output through followers of its own, while c2c_clock takes div2's output, which div2's followers already hold one Vbe down, straight into the same receiver. Only slot 0 of the error slicer's demux14 is used. Energy per bit is the lane's vcc and vddl power less the neighbour's current and the next-stage stand-ins, plus each block's power times its count, over 32 Gb/s. The lane bench reads each block's power at tt from two short power decks that run the blocks at their own rates. They also check what the blocks carry: 16 bits through demux14 and its data c2c, 8 bits through deser18 in the line order and latency the cells promise, and the clock converter's edges on div2's real output. They do not run the whole chain, so they stand in for no row of the deser bench.

Data line L of the logic's data_lines is (4k + j) 8 + i for slicer k, demux14 slot j and deser18 output i.

| Slicers k | Clock phase | Symbol of line L in the 64-symbol word at 250 MHz |
|---|---|---|
| 0, 1, 2 (lower, middle, upper) | 0 | 8i + 2j |
| 3, 4, 5 (lower, middle, upper) | 1 | 8i + 2j - 1, where -1 is symbol 63 of the word before |

Error line i carries the error slicer's sample of symbol 8i. Retiming pairs each phase-1 symbol with the next phase-0 symbol, so the table, and not the slicer order, gives each line's place in time. The logic's 2:1 stage joins two such words into its 128-symbol word.

## Logic

The logic goes through the kit's stock OpenROAD flow by one short script, timed at the flow's slow and fast corners with a 5% derate. Its inputs are constrained with an estimate of 0 to 1.00 ns from the rising edge of ck125 (flow/input_delays.sdc), which the deser bench's earliest and latest output delays replace once it runs. The flow's rows give the routing and DRC violations and the worst slack at each corner. The flow's own LVS step fails as installed, so no LVS of the logic is claimed.

## Equaliser

The blocks bench's equaliser part drives the pads through a 50 ohm source and 180 fF a line into rx_term, iir and both slicer buffers, biased from the bias block, with rx_afe's wire loads on the summer and the slicer inputs and the lane's slicer-input stand-ins as loads. The peaking is read at the summer.

{{equaliser_figures}}

The main Gm takes 4 mA a side with 125 ohm between its emitters into a 106 ohm summer load. The delay element and the summer's loads form their own cell, iir_delay, which is the block to be drawn. The tap node drives eight CML delay stages, seven of them with 4-bit trim caps whose bottom plates have pull-downs, and the last stage feeds the summer. In calibration the main Gm and the feed-forward tap take twin pairs whose bases sit at vcm, while the feedback tap and the delay stages keep their codes.

## Slicer and clock buffer

The blocks bench's slicer part finds the threshold DAC's transfer from heated operating points, runs 63 decisions at 8 GHz with inputs 10 mV either side of the threshold, and measures the aperture against the clock crossing at each slicer's own clock pins. The window is the 10 to 90% width of the sampling function, read as setup plus hold time at 10 mV of overdrive. Each group of seven slicers takes its own bias block, and each slicer output drives the lane's next-stage stand-in.

{{slicer_figures}}

## Bias

The blocks bench's bias part loads the bias block with 120 units' worth of load on ib and 30 on ibclk. Its power-up decks solve their heated operating point at the powered state and then run from zero rails at those temperatures. Each line comes from its own Vbe multiplier fed by a resistor from vcc and buffered by a follower, and vcc-powered npn shunts hold the data line at gnd unless en is high.

{{bias_figures}}

## Crossed corners

The locked corners pair slow transistors with slow passives, a low supply and 100 C, and fast with fast, a high supply and 0 C. `make crossed-corners` runs each block's short bench once, outside CI, at the crossings that the specification's ranges also allow: slow and cold at 2.375 V, fast and hot at 2.375 V, and slow passives with fast HBTs and the reverse at 2.5 V and 27 C. The table gives the runs on the schematic, the equaliser, slicer and bias parts of 6cb5219 and the deser power decks of 988eee7.

| Figure | slow, 0 C | fast, 100 C, 2.375 V | slow passives, fast HBT | fast passives, slow HBT |
|---|---|---|---|---|
| Peaking at 8 GHz, both taps at full code (dB) | 22.4 | 28.5 | 28.2 | 16.2 |
| Feed-forward tap and loop at DC, full code | -0.741, -0.745 | -0.873, -0.869 | -1.243, -1.286 | -0.609, -0.596 |
| Pad signal at the slicer buffers with cal high, DC (dB) | -128.7 | -80.1 | -108.4 | -151.0 |
| Trim span and largest step (ps) | 24.2, 2.06 | 20.6, 1.63 | 27.0, 2.26 | 20.8, 1.65 |
| Smallest Vce in the equaliser (mV) | 487 | 545 | 572 | 632 |
| Slicer DAC full scale (mV), largest step (mV) | 254.3, 2.04 | 278.1, 2.31 | 261.7, 2.10 | 272.3, 2.19 |
| Wrong decisions of 63 at 8 GHz, clock to q (ps) | 0, 14.5 | 0, 11.6 | 0, 10.7 | 0, 14.2 |
| Aperture window, phase 0 and 1 (ps) | 36.0, 37.0 | 27.5, 28.5 | 32.0, 31.1 | 32.0, 31.0 |
| Bias unit current (uA), data ramp (ns) | 443.8, 111.6 | 549.3, 76.6 | 470.3, 112.2 | 531.0, 73.8 |
| Bits through demux14 and deser18, wrong | 16 and 8, 0 | 16 and 8, 0 | 16 and 8, 0 | 16 and 8, 0 |
| Clock converter edges, its delay (ps) | 4, 357.8 | 4, 229.2 | 4, 254.4 | 4, 253.7 |
| div2 and demux14 power (mW) | 3.79 and 3.88, 8.72 | 4.58 and 4.78, 10.86 | 4.09 and 4.20, 9.41 | 4.88 and 5.05, 11.36 |

Every block carries data at every crossing. Bringing the deser cells to the crossings found that the clock converter, then a data c2c on div2's output, never toggled at any corner, locked or crossed, because its receiver gates sat at 0.28 to 0.49 V, once the power decks began to check what the blocks carry. c2c_clock now takes div2's output straight into the receiver. With cal high the off tail switches let 58.2 dB of the pad through at fast and hot before the foot level of 6cb5219, so that case stays in CI as the project row `calibration_leak_hot_low_supply`, read at the fast process with 100 C and 2.375 V. Slow passives with fast HBTs put both full-code taps past 1 at DC, because the landed bias lets the tap gains follow process, so there the lane rests on the feedback limit that training sets from the loop table. The loop's band gain at full code also misses the project row's 0.7 at slow and cold and at fast and hot, as it does at tt and ff. The trim span misses at every crossing, as at the locked corners.

## Model

The real-number lane runs the logic on the transistor responses that the blocks bench measured at the same corner. The training trace shows the codes and levels as training runs at tt. The bathtub is the statistical eye's horizontal margin at tt under the budget's stated noise, clock jitter, rail ripple and threshold error, at the trained codes, so it is an estimate and not a measured error rate.

{{model_plots}}

## Channel

`make channel` regenerates the channel netlist and checks it in ngspice. The channel is a 204.6 mm, 100 ohm edge-coupled stripline on an FR4-class laminate with one connector, 9.0 dB down at 8 GHz connector to connector, with 180 fF of pad and ESD capacitance on each line at each end. No compliance with any standard is claimed.

{{channel_plot}}

## Layout

{{layout}}
