# Delquar

Delquar is a 16 GBd PAM4 receiver slice (32 Gb/s) for accelerator chips linked over a short board trace, designed at transistor level on IHP SG13G2. The data path is npn13G2 current-mode logic on a 2.5 V rail, and the codes and control run on 1.2 V sg13_lv CMOS. Its equaliser is a one-delay IIR filter, H(z) = (1 + a z^-1)/(1 - b z^-1), which stands in for a multi-tap FFE with one delay element, two 5-bit taps and a 4-bit delay trim.

```
bench TX ── pad ── channel ── pad ── rx_term ── iir ──┬── sbuf0 ── 3 data slicers + error slicer, phase 0 ──┐
800 mVppd        9 dB at 8 GHz                         └── sbuf1 ── 3 data slicers, phase 1 ────────────────────┤
                                                                                                              │
   ┌──────────────────────────────────────────────────────────────────────────────────────────────────────────┘
   └── 7 demux14 (retiming latch, 1:4) ── 25 c2c ── 25 deser18 ── logic: 2:1, decoder, aligner, PRBS7, registers, training
       25 lines at 2 Gb/s                          200 lines at 250 Mb/s   384 lines at 125 MHz
bench 8 GHz clock ── clk_buf ── 7 slicer clocks, ck8 ── div2 ── div2 ── ck4, ck2 to demux14
                                                        2 GHz ── c2c_clock ── deser_clk ── 1 GHz, 500, 250 MHz to deser18, 125 MHz to the logic
package 0.5 nH + 0.2 ohm, neighbour 30 mA at 2 GHz ── vcc ── decap 200 pF, 48 pF of it behind 1.6 ohm ── bias (clock and data groups)
```

The logic trains the taps, thresholds and offsets through its register port on the real-number model, whose responses come from transistor runs at each corner, and the lane on transistors runs on the codes that the logic found there. The dividers, demultiplexers, converters and 1:8 trees between the slicers and the logic are built as cells (circuits/div2, demux14, c2c, deser_clk and deser18), and the deser bench chains them from a phase-0 and a phase-1 slicer (`make deser`). That bench's operating point does not solve yet, so sign-off does not run it, and the model stands in for the chain between the slicers and the logic.

## Results

Figures below come from the CI run of 4a1ccdb (`.ci/run`, which calls `make test`, on a clean clone with an empty HOME, 8 cores, 51 minutes), from the schematic where the run is a transistor bench and from the model where it says so. doc/datasheet.md is generated from the same run. Each bench reaches its operating point with self-heating off in every npn13G2 and then sets each device's temperature from its own power in up to six rounds of solves, with the data at zero differential and the clocks at their common mode. Each latch, clock and next-stage pair takes its two states' powers weighted by its decision duty, every mode starts from ambient, and a bench fails if a solve fails or its last round moves a device by more than 0.1 K. SIGNOFF OPEN is the verdict: the rows that are met pass, and every other row is on the pending list with its figure.

The lane bench trains at its own corner before it runs. It measures the trim code and the loop table, the bias settling, the equaliser's pulse responses, the slicers' DAC scale and their sampling instant, writes the model's parameter file, sets the feedback limit from the loop table and trains the logic on the model, then runs the whole lane on transistors with the codes that the logic found. The eyes are read at each slicer's sampling instant against the threshold that its code sets, so an eye with errors reads shut.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Codes the logic trained: taps a/b, trim, feedback limit | | 8/5, 7, 24 | 17/4, 2, 31 | 4/6, 13, 16 | lane (model) |
| DAC codes of slicers 0 to 6 | | -80 1 80 -80 1 80 119 | -81 1 81 -81 1 81 -39 | -79 2 79 -79 2 79 41 | lane (model) |
| PRBS7 symbol errors, Gray PAM4 at 16 GBd through the 9 dB channel with supply bounce | 0 | 0 | 0 | 0 | lane |
| Symbols compared after 20 of warm-up | at least 127 | 138 | 138 | 138 | lane |
| Smallest of the six eyes at the sampling instant, against the thresholds set | at least 40 mV | 136.5 mV | 114.4 mV | 129.8 mV | lane |
| Its width | at least 0.30 UI | 0.490 UI | 0.480 UI | 0.473 UI | lane |
| Middle eye at the sampling instant, transistors and model | | 143.5, 140.8 mV | 129.2, 141.5 mV | 136.6, 134.1 mV | lane, and the model trained in it |
| Model against transistors on that eye | at most 20% | 1.87% | 9.51% | 1.84% | lane |
| Outer levels inside the DAC full scale (plan, 20 mV) | | 18.1 mV | 20.9 mV | 17.6 mV | lane |
| Largest split between the phases' slicers at one code, and the split their decisions resolve | | 2.8, 145.8 mV | 6.1, 140.1 mV | 4.1, 139.9 mV | lane |
| vcc current of the lane, neighbour excluded | 78.8 to 96.4 mA at tt | 87.3 mA | 72.0 mA | 96.9 mA | lane |
| vcc ripple on the die, peak to peak | | 24.6 mV | 22.9 mV | 27.0 mV | lane |
| Energy per bit at 32 Gb/s, the lane's own power and each deser block's times its count | at most 16 pJ/bit at tt | 10.07 pJ/bit | | | lane, with the deser power decks |
| Idle power over active power, every code kept (stretch) | at most 10% | 11.47% | | | blocks, with the deser power decks, from its own log |
| Bits through the deser chain, and their errors | at least 256, 0 | not measured | not measured | not measured | deser (its operating point does not solve) |
| Middle-eye height on the model trained from the responses bench's pulses | at least 40 mV | 140.8 mV | 141.5 mV | 134.1 mV | responses (model) |
| Peaking at 8 GHz over DC at the summer, both taps at full code | at least 12 dB | 31.7 dB | 14.0 dB | 26.0 dB | blocks |
| Loop gain at full feedback code, largest from DC to 1 GHz | at most 0.7 | 0.908 | 0.492 | 1.347 | blocks |
| Pad signal at the slicer buffers with cal high, DC | at most -60 dB | -116.7 dB | -98.9 dB | -127.8 dB | blocks |
| The same at the corner's process with 100 C and 2.375 V | at most -60 dB at ff | -97.1 dB | -98.9 dB | -80.1 dB | blocks |
| Trim span of the loop delay (out of reach, R29) | at least 34 ps | 24.0 ps | 21.9 ps | 22.6 ps | blocks |
| Largest trim step | at most 2.3 ps | 1.95 ps | 1.93 ps | 1.79 ps | blocks |
| Loop delay at the corner's chosen trim code, distance from 62.5 ps | at most 1.2 ps | 0.75 ps (code 7) | 0.87 ps (code 2) | 0.18 ps (code 13) | blocks |
| Smallest Vce of a biased npn13G2 in the equaliser | at least 300 mV | 602 mV | 571 mV | 618 mV | blocks |
| Slicer DAC threshold at code 127, seven slicers a bias block (R14) | at least 250 mV | 274.4 mV | 266.5 mV | 268.1 mV | blocks |
| Data bias ramp after en, 10 to 90% | at least 50 ns | 92 ns | 109 ns | 74 ns | blocks |
| Data bias line with en low and vddl absent | at most 50 mV | 7.0 mV | 6.5 mV | 7.2 mV | blocks |
| Middle-eye height on the refined model at the codes the logic trained | at least 40 mV | 141.5 mV | 140.6 mV | 134.3 mV | blocks (model) |
| Trained eye short of the best over all 32 x 32 code pairs, and the two pairs | at most 10% | 2.00%, 6/6 against 7/6 | 2.13%, 17/3 against 13/7 | 0.34%, 4/6 against 4/7 | blocks (model) |
| Wake from idle with kept codes to error-free data, with transistor bias settling | at most 1000 ns | 328 ns | 360 ns | 280 ns | blocks (model) |
| Horizontal margin at 1e-12, estimate (stretch) | at least 0.2 UI | 0.42 UI | 0.43 UI | 0.39 UI | blocks (model) |
| Model pulses against transistors, largest difference over the peak, the trained pair included (R7, R19) | at most 5% | 2.96% | 3.09% | 3.04% | blocks |
| Model PRBS7 bursts against transistors, RMS over the swing, the trained pair included | at most 3% | 5.16% | 3.56% | 7.51% | blocks |
| The same at the trained pair alone | | 1.02% | 0.49% | 1.83% | blocks |
| Drawn code sets with no operating point | 0 of 8 | 0 | 0 | 0 | operating_point |
| Smallest Vce less 0.3 V of a biased npn13G2, on the plan's die supply, 0 C | at least 0 | 138.1 mV | 25.7 mV | 129.7 mV | oppoint |
| The same at 100 C | at least 0 | 51.6 mV | 55.0 mV | 65.1 mV | oppoint |
| Smallest Vce less 0.3 V in sbuf and the preamps it drives, 0 and 100 C | at least 0 | 122.7, 55.9 mV | 128.9, 79.8 mV | 141.2, 62.9 mV | preamp_headroom |
| Largest floating-base Vce, 0 and 100 C | at most 1.4 V | 0.43, 0.20 V | 0.44, 0.21 V | 0.43, 0.19 V | oppoint |
| Largest reverse Vbe, 0 and 100 C | at most 1.0 V | 0.59, 0.59 V | 0.56, 0.56 V | 0.62, 0.62 V | oppoint |
| Largest sg13_lv terminal voltage, either power-up order | at most 1.32 V | 1.202 V | 1.142 V | 1.262 V | powerseq |
| Largest floating-base Vce and reverse Vbe through the sequences | 1.4 V, 1.0 V | 0.784, 0.600 V | 0.724, 0.570 V | 0.810, 0.630 V at 0 C; 0.701, 0.626 V at 100 C | powerseq |

The oppoint bench holds the die at the corner's supply less 30 mV of mean IR drop and 8 mV of ripple trough (2.337 V at ss).

The energy row sums the lane's own vcc power over whole neighbour periods, less the neighbour's mean and the next-stage stand-ins, with the power of each deser block from two short decks at its own rate, times its count. The lane bench runs those decks at tt: a CML deck of clk_buf, both div2, one demux14 on PRBS at 8 Gb/s with six clock loads, and four data c2c, and a CMOS deck of the clock converter c2c_clock on div2's output stage, deser_clk and one deser18 with 24 tree clock loads. The decks also compare 16 bits through demux14 and its data c2c and 8 bits through deser18 in line order and latency, and count the clock converter's edges.

| Block at tt (schematic) | Per instance | Instances | Slice |
|---|---|---|---|
| Lane front end (vcc, neighbour and stand-ins out) | 197.73 mW | 1 | 197.73 mW |
| div2 | 4.55 mW | 2 | 9.11 mW |
| demux14 with its retiming latch | 10.39 mW | 7 | 72.74 mW |
| data c2c | 1.41 mW | 25 | 35.30 mW |
| clock converter c2c_clock | 1.75 mW | 1 | 1.75 mW |
| deser_clk | 0.85 mW | 1 | 0.85 mW |
| deser18 | 0.19 mW | 25 | 4.65 mW |
| Slice | | | 322.14 mW, 10.07 pJ/bit |

In idle the front end draws 17.49 mW with the data group down, and the clock group (both div2, the clock converter and deser_clk) keeps running. Each of the 25 data c2c still draws 0.16 mW through its input followers and each deser18 0.15 mW with its clocks running, which takes idle to 11.5% of active power against the stretch row's 10%. Sign-off reads that row as not measured, because it judges the row at every corner and the blocks bench reads idle power at tt alone.

The blocks bench trains once on its bit-superposed model, runs the transistor pulse and burst at the pair it reached, fits the loop there and the summer's limit from the bursts, and trains again on that refined model; its rows read the second training, which ended on the same pair as the first at every corner. The bursts miss their agreement only at codes (31, 31), where the transistor loop compresses at full amplitude (Design failures, Model and logic). The lane trains on the bit-superposed model without the refit, and its model agrees with its transistors within 1.9 to 9.4% on the middle eye.

The logic bench runs once, on the model with synthetic responses, and prints no corner. The flow bench takes the logic through the kit's stock OpenROAD flow at its slow and fast corners with a 5% derate (routed logic). The flow's own make lvs fails as installed, so the bench never calls it.

| Figure (routed logic) | Limit | Result | Run |
|---|---|---|---|
| Routing and DRC violations (router 0, antenna 0, KLayout density and fill coverage 13) | 0 | 13 | flow |
| Worst slack at the slow corner (setup on the register port; hold +0.274 ns) | at least 0 | -0.094 ns | flow |
| Worst slack at the fast corner (hold on clock250; setup +0.894 ns) | at least 0 | +0.085 ns | flow |

| Figure (model) | Limit | Result | Run |
|---|---|---|---|
| Failed checks of the logic bench (R1 cursor sets from four corner codes, 15 mV offset, drift, idle and wake, four divider seeds, the rail cases, the feedback limit, slicer noise) | 0 | 0 | logic |
| Trained eye short of the grid's best, worst of taps 25% short, 25% long and a first post-cursor beyond the feed-forward tap's reach | at most 10% | 2.02% | logic |
| Largest distance of a data threshold from its eye's centre, third cursor of 0.05 and levels compressed to 0.95 | at most 2 mV | 4.58 mV | logic |
| Calibration that can't succeed ends in its failure code | flagged | flagged | logic |
| Unknown output bits after reset, Icarus | 0 | 0 | logic |

CI's fault run plants three bugs in copies of the project and reruns the row each one aims at: the feed-forward tap's polarity swapped in iir (responses bench at every corner), the sbuf load slip (preamp_headroom at every corner) and a tap search that keeps its worst eye figure (logic bench). Each was caught.

Each bench logs its CPU seconds, and `make test` prints their tally before the pending list. In the CI run their sum was 10,661 against the 7,650 that the tally holds the landed benches to (the plan's 11,850 less the deser, offset and psrr lines), and the lane, blocks and oppoint runs and the flow sat over their lines of the plan's table. signoff/pending lists these as cpu_lines.

| Bench | Runs | CPU seconds | Line of the plan |
|---|---|---|---|
| lane, with its training | tt, ss, ff | 792, 732, 672 | 800 each |
| blocks | tt, ss, ff | 833, 758, 643 | 500 each |
| responses, and the polarity fault on it | tt, ss, ff | 116, 153, 120, and 130, 179, 112 | 200 each |
| operating_point | tt, ss, ff | 124, 128, 95 | 200 each |
| oppoint | tt, ss, ff, each at 0 and 100 C | 124 and 137, 102 and 134, 135 and 202 | 150 each |
| preamp_headroom, and the sbuf load slip on it | tt, ss, ff at 0 and 100 C | 26 in all, and 56 | 50 a corner |
| powerseq | tt, ss, ff, and ff at 100 C | 137, 129, 101 and 50 | 150 each |
| logic, and its fault | once each | 60, 73 | 900 with the flow |
| flow | once | 3,608 | 900 with the logic |

The loop's gain at full feedback code still passes 0.7 at tt and ff, because the landed bias lets the loop and tap gains follow process; the feedback limit register keeps training below it (24 at tt, 16 at ff). The current-mode bias, the monotonic tap DACs, the all-pass delay element and the steered threshold DAC are not in the lane; signoff/pending and Design failures give what was measured of each and what stopped it. The specification judges eye height, eye width and peaking on an extracted layout, and no block is drawn yet.

The eye below is the phase-0 slicer input of the lane at tt in the same CI run, on the codes that the logic trained (`make datasheet` copies it).

![Lane eye at tt](doc/img/lane_eye_tt.png)

The training trace (codes against time) and the statistical eye and bathtub below come from the blocks bench at tt in the same CI run, on the refined model of its transistor responses (`make datasheet` writes them, as does `make model-plots` from a run of its own). The trace shows the offset trim, the level tracking, the coarse search of the feedback code up to its limit of 24 with the feed-forward tap settling at each code, the fine pass around the best, then lock and ready.

![Training trace on the model](doc/img/model_training_trace_tt.png)

![Eye and bathtub on the model](doc/img/model_bathtub_tt.png)

The schematic is ngspice on the hand-written transistor netlists, with the kit's junction models and estimated wire loads. The lane compares 138 symbols, which proves no low error rate, because ngspice's devices are silent in transient. doc/datasheet.md has the block figures, and doc/design_review.rst and doc/failures.md say what was found on the way.

## Set-up and commands

You need the machine's ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD and KLayout, the stock OpenROAD flow scripts at FLOW_HOME (/opt/orfs/flow when it is unset), the IHP SG13G2 kit under PDK_ROOT, Python 3 with the packages pinned in requirements.txt, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff` means signed off; SIGNOFF OPEN means every failure is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | the whole lane on transistors at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | unit tests, the channel netlist check, then `signoff run signoff/delquar.toml`, then the pending list |
| `make blocks` | the blocks bench at `CORNER`: its equaliser, slicer and bias parts, the transistor responses, the model's parameter file and training on the model |
| `make oppoint`, `make powerseq`, `make operating-point`, `make preamp-headroom` | the device-limit benches, the operating-point bench over drawn code sets and the short sbuf and preamp headroom deck, at `CORNER` |
| `make crossed-corners` | the blocks bench's equaliser, slicer and bias parts and the deser power decks once at the four crossed corners (slow and cold, fast and hot at 2.375 V, passives against transistors both ways), outside CI, into build/crossed; doc/datasheet.md gives the last run in its Crossed corners section |
| `make channel` | regenerate the channel netlist and its check and plot |
| `make eye` | the typical lane's eye plot into doc/img |
| `make model` | the logic trained on the real-number model, then the budget and bathtub, into build/model_run |
| `make model-plots` | the blocks bench at tt, then its refined model's training trace and bathtub into doc/img |
| `make responses` | the responses bench at `CORNER`: the chain that trains on the model, and its eye |
| `make logic-check` | the logic's unit benches and reset test, then synthesis with no latch |
| `make logic-bench` | the self-checking logic bench on the model |
| `make flow` | the logic through the kit's stock OpenROAD flow (platform ihp-sg13g2) at its slow and fast corners with a 5% derate, then its violations and slack; about 50 minutes and 5,200 CPU seconds |
| `make deser` | the deser bench at `CORNER`, outside sign-off: a phase-0 and a phase-1 slicer through the retiming latch, demux14, c2c and deser18, with the bits compared in the order of the line-to-symbol table |
| `make datasheet` | doc/datasheet.md and its plots in doc/img from the last `signoff run`; with no results it runs sign-off first, about 75 minutes on 8 cores. Edit doc/datasheet_template.md, never the generated file |

`make lane` trains at the corner on the model from the lane's own transistor runs and then runs the lane on transistors with the codes found. It prints the bench's progress, including the trained codes, each eye at the sampling instant and each slicer's switching point read from its own decisions, then signoff's line for each row that the lane feeds, and last the lane's own comparison (for example `lane: aligned at lag 42, 138 symbols compared, 0 wrong`). It exits nonzero whenever one of those rows is missed or not measured. At tt it also runs the deser power decks and prints the energy sum, a line for each block.

`.ci/run` installs make and python3-venv where they are missing, checks for the tools above, and calls `make test`. The Makefile keeps the pinned Python packages in a venv under build/ and puts it first on PATH for every bench.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | leaf blocks, one hand-written SPICE subcircuit a file |
| afe/ | rx_afe.spice, the front end that joins the leaves |
| lane/ | the package model |
| channel/ | the channel generator, its netlist and its check |
| benches/ | the lane bench, the training chain and responses bench (responses.py), the model's refit at the trained pair (refit.py), the blocks bench and its equaliser, slicer and bias parts, the operating-point, oppoint, preamp_headroom and powerseq benches, the rail bench that chose the decap's damped share, their shared runner (runner.py) and the heated operating point (thermal.py) |
| measure/ | decoding, alignment, eye, switching-point and waveform code used by the benches |
| logic/ | the training logic in SystemVerilog, its register table, its line-to-symbol table and its unit benches |
| flow/ | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| model/ | the real-number lane under Verilator, its harness, the budget and the logic bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with the inputs the project writes in tests/cases and the planted faults in tests/faults |
| doc/ | the datasheet's template and generator, the generated datasheet, design review, design failures, plots |
