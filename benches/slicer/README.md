# Slicer and clock buffer

The data slicer is an npn13G2 CML decision circuit. A degenerated preamp takes the sbuf output at collector level, a threshold DAC sums a differential current into the preamp load, and a CML master-slave flip-flop decides on the rising edge of ckp - ckn. The output qp - qn is high when dp - dn is above the threshold, and a positive code (dac7 = 1) moves the threshold to a positive input.

The clock buffer terminates each bench clock line in 50 ohm of rppd tied to vcc, so the input common mode is vcc and the bench source must sit at vcc. One CML input stage on ibclk drives five CML branches, each followed by emitter followers. The divider branch runs from ibclk and stays on in idle. The four slicer branches run from ib.

## Ports

| Cell | Port | Meaning |
|---|---|---|
| slicer | dp, dn | data input, common mode vcc - 0.1 to vcc - 0.3 V |
| slicer | ckp, ckn | clock from clk_buf, decides on the rising edge of ckp - ckn |
| slicer | qp, qn | CML output at collector level |
| slicer | dac7 | threshold sign, 1 for a positive threshold |
| slicer | dac6 to dac0 | threshold magnitude in 2 mV steps, 125 is 250 mV |
| slicer | ib, vcc, vddl, gnd | data bias line, 2.5 V rail, 1.2 V rail, ground |
| clk_buf | ckinp, ckinn | bench clock, terminated in 50 ohm to vcc |
| clk_buf | ck0p, ck0n | two phase-0 data slicers |
| clk_buf | ck1p, ck1n | third phase-0 data slicer and the error slicer |
| clk_buf | ck2p, ck2n | two phase-1 data slicers, wired with p and n swapped |
| clk_buf | ck3p, ck3n | third phase-1 data slicer, wired with p and n swapped |
| clk_buf | ckdp, ckdn | first divide-by-two |
| clk_buf | ib, ibclk, vcc, gnd | slicer branches, input stage and divider branch, rail, ground |

## Slicer design

| Stage | Current | Load | Note |
|---|---|---|---|
| preamp | 2 x 0.6 mA split tails | 446 ohm | 600 ohm between the emitters, gain 1.3 |
| DAC, each sign | 6.4 uA a step, 0.8 mA at code 125 | preamp load through a cascode | bits 4 to 6 are copies of one 102 uA cell |
| master latch | 1.0 mA | 300 ohm | transparent while ckn is high |
| slave latch | 1.25 mA | 250 ohm | transparent while ckp is high, drives the next stage |

Each DAC bit is an npn13G2 source on ib with an rppd emitter resistor and two sg13_lv NMOS switches in series below it, one on the magnitude bit and one on the sign. The switch widths scale with the bit current, so their share of each leg stays the same. A cascode per side, biased at 0.77 vcc, keeps the eleven source collectors of each bank off the preamp load. Every MOS terminal stays below about 1.1 V.

## Bench

Run the bench with a corner header and both netlists:

```
python3 benches/slicer.py --header HEADER --netlist circuits/slicer.spice circuits/clk_buf.spice --out DIR
```

Without arguments it takes SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. It writes its decks, logs and dac_transfer.txt (code against threshold in mV) into the out folder and prints each figure as `name = number`. It exits non-zero when ngspice fails or a figure is missing.

The threshold of each code is found with the clock held low, so the master latch tracks. Each code gets its own slicer, and two runs of a secant search move its input until the preamp difference is zero. The master difference at the last point is logged as a check. The operating point of both clock states gives min_vce_mv over every npn13G2 with more than 2 uA of collector current, and the supply currents.

The transient drives clk_buf from a 50 ohm source per line at 8 GHz with 25 ps edges and 400 mVppd at the pins. It loads clk_buf with all seven slicers (codes 0, +100, -100, +125 on ck0 and ck1, codes 0, -125, +64 on ck2 and ck3 with p and n swapped) and ckd with an npn13G2 Nx=2 pair and 20 fF. Each slicer has its own 50 ohm data source with 15 ps edges at vcc - 0.2 V, stepping 10 mV above and below its measured threshold every 125 ps. Each slicer output drives an npn13G2 Nx=2 pair with a 1 mA tail and 15 fF per line. Every decision after the first three edges is checked 100 ps after the clock edge at the slicer.

## Results

The final sizing was run at ff and ss_cold. The tt and ss rows come from the run before the DAC current was raised by 10 percent. Their DAC rows were not rerun and will grow by about 8 percent (the raise moved ff from 227 to 246 mV). Their other rows do not depend on the DAC.

| Figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| threshold_lsb_mv | 1.99 | 2.27 | 1.96 | 2.19 |
| threshold_full_scale_mv | 250.9 | 282.3 | 245.6 | 282.5 |
| clk_to_q_ps | 12.9 | 19.1 | 9.9 | 15.0 |
| decisions_wrong (of 119) | 0 | 0 | 0 | 0 |
| q_swing_mvppd at the next stage | 623 | 654 | 583 | 668 |
| min_vce_mv | 495 | 404 | 527 | 325 |
| slicer current, code 0 and code 125 (mA) | 3.39, 4.04 | 3.35, 4.00 | 3.43, 4.13 | 3.36, 4.03 |
| clk_buf current (mA) | 15.9 | 15.9 | 16.1 | 15.8 |
| clock common mode at the slicer (V) | 1.496 | 1.404 | 1.622 | 1.289 |
| clock swing at the slicer (mVppd) | 556 | 574 | 523 | 596 |
| clock rise 20 to 80 percent (ps) | 11.3 | 14.5 | 9.3 | 12.5 |
| dp input capacitance at 8 GHz (fF) | 3.3 | 3.7 | 3.0 | 3.5 |

The clock common mode sits about 1.0 V below vcc (1.05 V at ss_cold). The smallest Vce at ss_cold is the slave tail source with the clock high (325 mV). Full scale at ff is 245.6 mV, 1.8 percent short of the 250 mV range, because the DAC current is fixed by the bias line while the threshold follows the 600 ohm rppd degeneration, which is 10 percent low at ff. Shortening the DAC emitter resistors by another 2 percent closes it, and was not run.

The input capacitance of dp is taken from an AC run of one slicer with the master tracking. It holds the preamp device and the 50 ohm source is left out. Add the wiring from sbuf to get the load on sbuf.
