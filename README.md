# Delquar

Delquar is a 16 GBd PAM4 receiver slice (32 Gb/s) for accelerator chips linked over a short board trace, designed at transistor level on IHP SG13G2. The data path is npn13G2 current-mode logic on a 2.5 V rail, and the codes and control run on 1.2 V sg13_lv CMOS. Its equaliser is a one-delay IIR filter, H(z) = (1 + a z^-1)/(1 - b z^-1), which stands in for a multi-tap FFE with one delay element, two 5-bit taps and a 4-bit delay trim.

```
bench TX ── pad ── channel ── pad ── rx_term ── iir ──┬── sbuf0 ── 3 data slicers + error slicer, phase 0
800 mVppd        9 dB at 8 GHz                         └── sbuf1 ── 3 data slicers, phase 1
bench 8 GHz clock ── clk_buf ── 7 slicer clocks, div2 stand-in
package 0.5 nH + 0.2 ohm, neighbour 30 mA at 2 GHz ── vcc ── decap 200 pF ── bias (clock and data groups)
real-number lane (model) ── 192 data lines + 8 error lines at 250 Mb/s ── logic: 2:1, decoder, aligner, PRBS7, registers, training
```

The logic trains the taps, thresholds and offsets through its register port on the real-number model, and the lane on transistors then runs with the codes it found. The demultiplexer, converters and 1:8 trees between the slicers and the logic are not built yet, so the model stands in for them.

## Results

Every figure below comes from the schematic. The lane, iir, bias, oppoint and powerseq figures come from the last CI run that finished (`make test`, on 8b4b205), since this change renamed nets only in those blocks. The slicer and blocks figures come from this change's own blocks bench runs (the slicer bench runs inside it): at tt the blocks bench stops on one response deck, so those rows have no figure, and at ss it was stopped before its end outside CI. The operating-point row gives the figures before the runner retried a failed operating point from its second start; the CI run of this change has them with the retry. SIGNOFF OPEN is the verdict: the rows that are met pass, and every other row is on the pending list.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 symbol errors, Gray PAM4 at 16 GBd through the 9 dB channel with supply bounce | 0 | 0 | 3 | 0 | lane |
| Symbols compared after 20 of warm-up | at least 127 | 138 | 138 | 138 | lane |
| Middle-eye height at the slicer input | at least 40 mV | 140.0 mV | 99.2 mV | 130.6 mV | lane |
| Middle-eye width at the slicer input | at least 0.30 UI | 0.555 UI | 0.555 UI | 0.537 UI | lane |
| Outer levels at the slicer input, phase 0 | | +252, -243 mV | +240, -241 mV | +247, -236 mV | lane |
| vcc current of the lane, neighbour excluded | | 87.6 mA | 72.1 mA | 97.1 mA | lane |
| Lane CPU time (a target, not a limit) | under 900 s | 532 s | 632 s | 518 s | lane |
| Peaking at 8 GHz over DC, both taps at full code | at least 12 dB | 22.0 dB | 13.1 dB | 37.1 dB | iir |
| Pad signal at the slicer buffers with cal high, DC | at most -60 dB | -95.9 dB | -86.3 dB | -88.3 dB | iir |
| Trim span of the loop delay | at least 34 ps | 39.6 ps | 17.6 ps | 39.4 ps | iir |
| Largest trim step | at most 2.3 ps | 3.35 ps | 3.70 ps | 3.05 ps | iir |
| Smallest Vce of a biased npn13G2 in the front end | at least 300 mV | 602 mV | 570 mV | 618 mV | iir |
| Data bias ramp after en, 10 to 90% | at least 50 ns | 92 ns | 109 ns | 74 ns | bias |
| Data bias line with en low and vddl absent | at most 50 mV | 7.0 mV | 6.5 mV | 7.2 mV | bias |
| Smallest Vce less 0.3 V of a biased npn13G2, 0 C | at least 0 | 10.1 mV | 1.2 mV | 45.7 mV | oppoint |
| Smallest Vce less 0.3 V of a biased npn13G2, 100 C | at least 0 | no figure | no figure | no figure | oppoint |
| Largest floating-base Vce, 0 C | at most 1.4 V | 0.56 V | 0.57 V | 0.55 V | oppoint |
| Largest reverse Vbe, 0 C | at most 1.0 V | 0.45 V | 0.39 V | 0.49 V | oppoint |
| Largest sg13_lv terminal voltage, either order | at most 1.32 V | 1.205 V | no figure | 1.265 V | powerseq |
| Slicer DAC threshold at code 127, seven slicers a bias block (R14) | at least 250 mV | 268.4 mV | 255.8 mV | 263.5 mV | slicer |
| Peaking at 8 GHz over DC, both taps at full code | at least 12 dB | no figure | not run here | 37.1 dB | blocks |
| Middle-eye height on the model at the codes the logic trained | at least 40 mV | no figure | not run here | 19.4 mV | blocks |
| Wake from idle with kept codes to error-free data, model with transistor bias settling | at most 1000 ns | no figure | not run here | 2269 ns | blocks |
| Model pulses against transistors, largest difference over the peak (R7) | at most 5% | no figure | not run here | 3.72% | blocks |
| Model PRBS7 burst against transistors, RMS over the swing (R7) | at most 3% | no figure | not run here | 10.0% | blocks |
| Drawn code sets with no operating point | 0 of 8 | 3 | 0 | 0 | operating_point, before the retry |

The logic bench runs once, on the model with synthetic responses, and prints no corner.

| Figure (model) | Limit | Result | Run |
|---|---|---|---|
| Failed checks of the logic bench (R1 cursor sets from four corner codes, 15 mV offset, drift, idle and wake, four divider seeds) | 0 | 0 | logic |
| Calibration that can't succeed ends in its failure code | flagged | flagged | logic |
| Unknown output bits after reset, Icarus | 0 | 0 | logic |
| Wake from idle with kept codes to error-free data | at most 1000 ns | 144 ns (synthetic responses, not a row yet) | make model |
| Horizontal margin at 1e-12, estimate | at least 0.2 UI | 0.404 UI (synthetic responses, not a row yet) | make model |

The lane's tap, trim, threshold and clock codes still come from files in tests/cases, one a corner, whose headers say how each code was found. The blocks bench now exports the equaliser's transistor responses, the slicers' DAC transfer and the bias settling at each corner and trains the logic on the model with them, but the lane does not go on from it yet: at tt one of its response decks (feed-forward bit 2) reaches no operating point, so that corner has no blocks figures, and at ff training ends on the feedback rail with a closed model eye. The constant-gm front end that met the tap-reach rows stays in the history (8688e59), and the landed front end is the first lane's. "No figure" means the bench stopped before it printed the figure, and the row stays on the pending list. At ss the lane leaves 3 errors, because the slicers' thresholds in the lane sit up to 50 mV off the DAC scale that the hand-picked codes assumed. The specification judges eye height, eye width and peaking on an extracted layout, and no block is drawn yet.

![Lane eye at tt](doc/img/lane_eye_tt.png)

The training trace and the statistical eye below come from `make model-plots`, on the synthetic responses of tests/cases/model_synthetic.params, not from transistor runs.

![Training trace on the model](doc/img/model_training_trace_synthetic.png)

![Eye and bathtub on the model](doc/img/model_bathtub_synthetic.png)

The schematic is ngspice on the hand-written transistor netlists, with the kit's junction models and estimated wire loads. The lane compares 138 symbols, which proves no low error rate, because ngspice's devices are silent in transient. doc/datasheet.md has the block figures, and doc/design_review.rst and doc/failures.md say what was found on the way.

## Set-up and commands

You need the machine's ngspice, Icarus Verilog, Verilator and Yosys, the IHP SG13G2 kit under PDK_ROOT, Python 3 with the packages pinned in requirements.txt, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff` means signed off; SIGNOFF OPEN means every failure is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | the whole lane on transistors at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | unit tests, the channel netlist check, then `signoff run signoff/delquar.toml`, then the pending list |
| `make iir`, `make slicer`, `make bias` | one block bench at `CORNER` |
| `make blocks` | the blocks bench at `CORNER`: the block benches again, the transistor responses, the model's parameter file and training on the model |
| `make crossed-corners` | each block bench once at the four crossed corners (slow and cold, fast and hot at 2.375 V, passives against transistors both ways), outside CI, into build/crossed |
| `make channel` | regenerate the channel netlist and its check and plot |
| `make eye` | the typical lane's eye plot into doc/img |
| `make model` | the logic trained on the real-number model, then the budget and bathtub, into build/model_run |
| `make model-plots` | `make model`, then its training trace and bathtub into doc/img |
| `make logic-check` | the logic's unit benches and reset test, then synthesis with no latch |
| `make logic-bench` | the self-checking logic bench on the model |

`make lane` first runs the blocks bench at that corner (the iir, slicer and bias benches, the transistor responses and training on the model), unless a blocks bench on the same corner, netlist and sources has already left its result under build/blocks, and then the lane on transistors with the codes that the logic found. It prints the bench's progress, then signoff's line for each row that the lane feeds, and last the lane's own comparison (for example `lane: aligned at lag 41, 138 symbols compared, 0 wrong`). It exits nonzero whenever one of those rows is missed or not measured. Today energy is never measured by the lane, so `make lane` exits nonzero even after an error-free lane; read its last line for the lane's result.

`.ci/run` installs make and python3-venv where they are missing, checks for the tools above, and calls `make test`. The Makefile keeps the pinned Python packages in a venv under build/ and puts it first on PATH for every bench.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | leaf blocks, one hand-written SPICE subcircuit a file |
| afe/ | rx_afe.spice, the front end that joins the leaves |
| lane/ | the package model |
| channel/ | the channel generator, its netlist and its check |
| benches/ | the lane bench, the blocks bench, the block benches, the operating-point, oppoint and powerseq benches, and their shared runner (runner.py) |
| measure/ | decoding, alignment, eye and waveform code used by the benches |
| logic/ | the training logic in SystemVerilog, its register table and its unit benches |
| model/ | the real-number lane under Verilator, its harness, the budget and the logic bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with the inputs the project writes in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, plots |
