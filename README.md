# Delquar

Delquar is a 16 GBd PAM4 receiver slice (32 Gb/s) for accelerator chips linked over a short board trace, designed at transistor level on IHP SG13G2. The data path is npn13G2 current-mode logic on a 2.5 V rail, and the codes and control run on 1.2 V sg13_lv CMOS. Its equaliser is a one-delay IIR filter, H(z) = (1 + a z^-1)/(1 - b z^-1), which stands in for a multi-tap FFE with one delay element, two 5-bit taps and a 4-bit delay trim.

```
bench TX ── pad ── channel ── pad ── rx_term ── iir ──┬── sbuf0 ── 3 data slicers + error slicer, phase 0
800 mVppd        9 dB at 8 GHz                         └── sbuf1 ── 3 data slicers, phase 1
bench 8 GHz clock ── clk_buf ── 7 slicer clocks, div2 stand-in
package 0.5 nH + 0.2 ohm, neighbour 30 mA at 2 GHz ── vcc ── decap 200 pF, 48 pF of it behind 1.6 ohm ── bias (clock and data groups)
real-number lane (model) ── 192 data lines + 8 error lines at 250 Mb/s ── logic: 2:1, decoder, aligner, PRBS7, registers, training
```

The logic trains the taps, thresholds and offsets through its register port on the real-number model, whose responses come from the blocks bench's transistor runs at each corner. The lane on transistors still runs on hand-picked codes from tests/cases, one file a corner, and going on from the logic's codes is the next step. The demultiplexer, converters and 1:8 trees between the slicers and the logic are not built yet, so the model stands in for them.

## Results

Every figure below comes from the schematic, in the CI run of this change (`make test` on 7a62651, a clean clone with an empty HOME, 10 minutes on 8 cores). The bench transmitter and clock reach the pins through the board's coupling capacitors. Each bench reaches its operating point with self-heating off in every npn13G2 and then sets each device's temperature from its own power in up to four rounds of solves, with the data at zero differential and the clocks at their common mode. Each latch, clock and next-stage pair takes its two states' powers weighted by its decision duty, every mode starts from ambient, and a bench fails if a solve fails or its last round moves a device by more than 0.1 K. Its analyses run at those temperatures, and a DC figure is the difference of two such operating points. SIGNOFF OPEN is the verdict: the rows that are met pass, and every other row is on the pending list with its figure.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 symbol errors, Gray PAM4 at 16 GBd through the 9 dB channel with supply bounce | 0 | 0 | 0 | 0 | lane |
| Symbols compared after 20 of warm-up | at least 127 | 138 | 138 | 138 | lane |
| Middle-eye height at the slicer input | at least 40 mV | 136.4 mV | 113.4 mV | 122.3 mV | lane |
| Middle-eye width at the slicer input | at least 0.30 UI | 0.569 UI | 0.590 UI | 0.545 UI | lane |
| Outer levels at the slicer input, phase 0 | | +247.9, -250.6 mV | +243.9, -245.3 mV | +241.3, -244.1 mV | lane |
| Largest split between the phases' slicers at one code, and the split their decisions resolve | | 5.3, 140.2 mV | 9.9, 126.9 mV | 5.4, 128.1 mV | lane |
| vcc current of the lane, neighbour excluded | 78.8 to 96.4 mA at tt | 87.5 mA | 71.3 mA | 97.7 mA | lane |
| vcc ripple on the die, peak to peak | | 24.6 mV | 22.9 mV | 27.0 mV | lane |
| Skew of the four slicer clock branches | | 1.73 ps | 2.28 ps | 1.36 ps | lane |
| Peaking at 8 GHz over DC at the summer, both taps at full code | at least 12 dB | 31.7 dB | 14.0 dB | 26.0 dB | blocks |
| Loop gain at full feedback code, largest from DC to 1 GHz | at most 0.7 | 0.908 | 0.492 | 1.347 | blocks |
| Pad signal at the slicer buffers with cal high, DC | at most -60 dB | -94.4 dB | -87.1 dB | -88.7 dB | blocks |
| Trim span of the loop delay (out of reach, R29) | at least 34 ps | 24.0 ps | 21.9 ps | 22.6 ps | blocks |
| Largest trim step | at most 2.3 ps | 1.95 ps | 1.93 ps | 1.79 ps | blocks |
| Loop delay at the corner's chosen trim code, distance from 62.5 ps | at most 1.2 ps | 0.75 ps (code 7) | 0.87 ps (code 2) | 0.18 ps (code 13) | blocks |
| The same code's drift at 0 and 100 C | | -0.59, +1.82 ps | -4.00, 0 ps | 0, +1.34 ps | blocks |
| Smallest Vce of a biased npn13G2 in the equaliser | at least 300 mV | 602 mV | 571 mV | 618 mV | blocks |
| Slicer DAC threshold at code 127, seven slicers a bias block (R14) | at least 250 mV | 274.4 mV | 266.5 mV | 268.1 mV | blocks |
| Data bias ramp after en, 10 to 90% | at least 50 ns | 92 ns | 109 ns | 74 ns | blocks |
| Data bias line with en low and vddl absent | at most 50 mV | 7.0 mV | 6.5 mV | 7.2 mV | blocks |
| Middle-eye height on the model at the codes the logic trained | at least 40 mV | 131.9 mV | 140.2 mV | 131.5 mV | blocks |
| Trained eye short of the best over all 32 x 32 code pairs, on the model | at most 10% | 3.02% | 1.27% | 2.81% | blocks |
| Codes the logic trained (a, b), and the best pair | | (4, 11), (2, 11) | (10, 10), (13, 7) | (0, 10), (3, 7) | blocks |
| Wake from idle with kept codes to error-free data, model with transistor bias settling | at most 1000 ns | 328 ns | 360 ns | 280 ns | blocks |
| Horizontal margin at 1e-12, model estimate (stretch) | at least 0.2 UI | 0.39 UI | 0.40 UI | 0.36 UI | blocks |
| Model pulses against transistors, largest difference over the peak (R7) | at most 5% | 3.22% | 3.17% | 3.78% | blocks |
| Model PRBS7 burst against transistors, RMS over the swing (R7) | at most 3% | 6.15% | 3.83% | 10.38% | blocks |
| Drawn code sets with no operating point | 0 of 8 | 0 | 0 | 0 | operating_point |
| Smallest Vce less 0.3 V of a biased npn13G2, on the plan's die supply, 0 C | at least 0 | 138.1 mV | 25.7 mV | 129.7 mV | oppoint |
| The same at 100 C | at least 0 | 51.6 mV | 55.9 mV | 65.2 mV | oppoint |
| Smallest Vce less 0.3 V in sbuf and the preamps it drives, 0 and 100 C | at least 0 | 122.7, 55.9 mV | 128.9, 79.8 mV | 141.2, 62.9 mV | preamp_headroom |
| The same with the sbuf load slip planted (must fail) | | -231.9, -233.2 mV | -226.7, -226.2 mV | -239.6, -240.2 mV | preamp_headroom, run outside CI on 19fd16a |
| Largest floating-base Vce, 0 and 100 C | at most 1.4 V | 0.43, 0.20 V | 0.44, 0.21 V | 0.43, 0.19 V | oppoint |
| Largest reverse Vbe, 0 and 100 C | at most 1.0 V | 0.34, 0.16 V | 0.40, 0.16 V | 0.33, 0.15 V | oppoint |
| Largest sg13_lv terminal voltage, either power-up order | at most 1.32 V | 1.202 V | 1.142 V | 1.262 V | powerseq |
| Largest floating-base Vce and reverse Vbe through the sequences | 1.4 V, 1.0 V | | | 0.810, 0.512 V at 0 C; 0.701, 0.467 V at 100 C | powerseq |

The oppoint bench holds the die at the corner's supply less 30 mV of mean IR drop and 8 mV of ripple trough (2.337 V at ss). Its smallest headroom is set by the master latch tail at 0 C at tt and ss, a delay stage at ff and 0 C, and a phase-1 preamp or master hold device at 100 C. CI's fault run plants the sbuf load slip (a load drawn ten times too long) in a copy and reruns the preamp_headroom deck, which then fails at every corner; the slipped figures in the table come from runs of that deck on a patched copy outside CI, on 19fd16a.

Each bench logs its CPU seconds, and `make test` prints their tally before the pending list. In the CI run their sum was 3,088 against the landed benches' share of 7,500, each bench within its line of the plan's CPU table. The CI run of 4cace1a logged 9,557. Part of the fall comes from this change's cuts (Design failures, Heated operating points and Device limits) and part from the machine's load, which moves every bench's logged CPU, so only a run's own tally counts.

| Bench | Runs | CPU seconds | Line of the plan |
|---|---|---|---|
| blocks | tt, ss, ff | 405, 464, 345 | 500 each |
| lane | tt, ss, ff | 191, 220, 178 | 800 each |
| operating_point | tt, ss, ff | 158, 184, 152 | 200 each |
| oppoint | tt, ss, ff, each at 0 and 100 C | 73 and 71, 60 and 61, 63 and 71 | 150 each |
| preamp_headroom, and the sbuf load slip on it | tt, ss, ff at 0 and 100 C | 40 in all, and 52 | 50 a corner |
| powerseq | tt, ss, ff at 0 and 100 C | 57, 62, 62 and 63 | 150 each |
| logic | once, and once more for its fault | 28, 28 | |

The logic bench runs once, on the model with synthetic responses, and prints no corner.

| Figure (model) | Limit | Result | Run |
|---|---|---|---|
| Failed checks of the logic bench (R1 cursor sets from four corner codes, 15 mV offset, drift, idle and wake, four divider seeds) | 0 | 0 | logic |
| Calibration that can't succeed ends in its failure code | flagged | flagged | logic |
| Unknown output bits after reset, Icarus | 0 | 0 | logic |

The lane is error-free at every corner on its hand-picked codes, with the delay trim code that loop_delay_reach chose at each corner. The phases' slicers at one code agree within 10 mV, and that much lies inside what their decisions can resolve: the lane reads a switching point as the middle of the gap between inputs decided 0 and 1, which for a middle slicer spans the whole middle eye (Design failures, Lane). The loop's gain at full feedback code still passes 0.7 at tt and ff, because the landed bias lets the loop and tap gains follow process, and the model's burst misses its agreement where the loop gain nears 1. A current-mode bias with a local reference in each block and a steered threshold DAC were built and measured on branches that never landed, so no file of the repository holds them. The monotonic tap DACs and the all-pass delay element sit in the history (be486c3, 90ec3d6 and 1546851) and were backed out in d7eb05a. signoff/pending and Design failures give their figures and what stopped each. The specification judges eye height, eye width and peaking on an extracted layout, and no block is drawn yet.

The eye below is the phase-0 slicer input of a `make lane` run at tt on an earlier change (b74bfc6); the lane of this change at tt reads a middle eye of 136.4 mV and 0.569 UI.

![Lane eye at tt](doc/img/lane_eye_tt.png)

The training trace and the statistical eye below come from `make model-plots`, on the synthetic responses of tests/cases/model_synthetic.params, not from transistor runs.

![Training trace on the model](doc/img/model_training_trace_tt.png)

![Eye and bathtub on the model](doc/img/model_bathtub_tt.png)

The schematic is ngspice on the hand-written transistor netlists, with the kit's junction models and estimated wire loads. The lane compares 138 symbols, which proves no low error rate, because ngspice's devices are silent in transient. doc/datasheet.md has the block figures, and doc/design_review.rst and doc/failures.md say what was found on the way.

## Set-up and commands

You need the machine's ngspice, Icarus Verilog, Verilator and Yosys, the IHP SG13G2 kit under PDK_ROOT, Python 3 with the packages pinned in requirements.txt, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff` means signed off; SIGNOFF OPEN means every failure is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | the whole lane on transistors at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | unit tests, the channel netlist check, then `signoff run signoff/delquar.toml`, then the pending list |
| `make blocks` | the blocks bench at `CORNER`: its equaliser, slicer and bias parts, the transistor responses, the model's parameter file and training on the model |
| `make oppoint`, `make powerseq`, `make operating-point`, `make preamp-headroom` | the device-limit benches, the operating-point bench over drawn code sets and the short sbuf and preamp headroom deck, at `CORNER` |
| `make crossed-corners` | the blocks bench's equaliser, slicer and bias parts once at the four crossed corners (slow and cold, fast and hot at 2.375 V, passives against transistors both ways), outside CI, into build/crossed |
| `make channel` | regenerate the channel netlist and its check and plot |
| `make eye` | the typical lane's eye plot into doc/img |
| `make model` | the logic trained on the real-number model, then the budget and bathtub, into build/model_run |
| `make model-plots` | `make model`, then its training trace and bathtub into doc/img |
| `make logic-check` | the logic's unit benches and reset test, then synthesis with no latch |
| `make logic-bench` | the self-checking logic bench on the model |

`make lane` runs the lane on transistors with the corner's codes from tests/cases. It prints the bench's progress, including each slicer's switching point read from its own decisions, then signoff's line for each row that the lane feeds, and last the lane's own comparison (for example `lane: aligned at lag 42, 138 symbols compared, 0 wrong`). It exits nonzero whenever one of those rows is missed or not measured. Today energy and the model's agreement are never measured by the lane, so `make lane` exits nonzero even after an error-free lane; read its last line for the lane's result.

`.ci/run` installs make and python3-venv where they are missing, checks for the tools above, and calls `make test`. The Makefile keeps the pinned Python packages in a venv under build/ and puts it first on PATH for every bench.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | leaf blocks, one hand-written SPICE subcircuit a file |
| afe/ | rx_afe.spice, the front end that joins the leaves |
| lane/ | the package model |
| channel/ | the channel generator, its netlist and its check |
| benches/ | the lane bench, the blocks bench and its equaliser, slicer and bias parts, the operating-point, oppoint, preamp_headroom and powerseq benches, the rail bench that chose the decap's damped share, their shared runner (runner.py) and the heated operating point (thermal.py) |
| measure/ | decoding, alignment, eye, switching-point and waveform code used by the benches |
| logic/ | the training logic in SystemVerilog, its register table and its unit benches |
| model/ | the real-number lane under Verilator, its harness, the budget and the logic bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with the inputs the project writes in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, plots |
