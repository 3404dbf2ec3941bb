# Delquar

Delquar is a 16 GBd PAM4 receiver slice (32 Gb/s) for accelerator chips linked over a short board trace, designed at transistor level on IHP SG13G2. The data path is npn13G2 current-mode logic on a 2.5 V rail, and the codes and control run on 1.2 V sg13_lv CMOS. Its equaliser is a one-delay IIR filter, H(z) = (1 + a z^-1)/(1 - b z^-1), which stands in for a multi-tap FFE with one delay element, two 5-bit taps and a 4-bit delay trim.

```
bench TX ── pad ── channel ── pad ── rx_term ── iir ──┬── sbuf0 ── 3 data slicers + error slicer, phase 0
800 mVppd        9 dB at 8 GHz                         └── sbuf1 ── 3 data slicers, phase 1
bench 8 GHz clock ── clk_buf ── 7 slicer clocks, div2 stand-in
package 0.5 nH + 0.2 ohm, neighbour 30 mA at 2 GHz ── vcc ── decap 200 pF ── bias (clock and data groups)
```

## Results

RESULTS_TABLE

Figures marked schematic come from ngspice on the hand-written transistor netlists with estimated wire loads; no block is drawn yet. The lane compares at least 127 symbols, which proves no low error rate: ngspice's devices are silent in transient.

## Set-up and commands

You need the machine's ngspice, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff` means signed off; SIGNOFF OPEN means every failure is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | the whole lane on transistors at the typical corner (`CORNER=ss` or `ff` for the others) |
| `make test` | unit tests, the channel netlist check, then `signoff run signoff/delquar.toml`, then the pending list |
| `make iir`, `make slicer`, `make bias` | one block bench at `CORNER` |
| `make channel` | regenerate the channel netlist and its check and plot |
| `make eye` | the typical lane's eye plot into doc/img |

`.ci/run` installs the Python packages and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | leaf blocks, one hand-written SPICE subcircuit a file |
| afe/ | rx_afe.spice, the front end that joins the leaves |
| lane/ | the package model |
| channel/ | the channel generator, its netlist and its check |
| benches/ | the lane bench and the block benches |
| measure/ | decoding, alignment, eye and waveform code used by the benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with the inputs the project writes in tests/cases |
| doc/ | datasheet, design review, design failures, plots |
