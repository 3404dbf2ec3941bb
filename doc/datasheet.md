# Delquar datasheet

Delquar receives 16 GBd PAM4 (32 Gb/s) from a short board trace. The pads are terminated in 50 ohm to a common mode one Vbe below vcc, and the one-delay IIR equaliser follows. Two slicer buffers drive seven HBT slicers, three data slicers on each clock phase and one error slicer on phase 0. A bench clock at 8 GHz is terminated in 50 ohm to vcc and buffered to every slicer. Phase-0 slicers decide on its rising edge and phase-1 slicers on its falling edge, so each slicer decides once every 125 ps.

The demultiplexer, the CML-to-CMOS converters, the 1:8 trees, the logic, the real-number model and the layout are not built yet. Every figure here comes from the schematic: ngspice on the hand-written transistor netlists with estimated wire loads and the kit's junction models.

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

The lane bench (`make lane`) runs the bench transmitter, the channel with its pads, the package with the neighbour's 30 mA steps at 2 GHz, and the whole front end on transistors, with each slicer output loaded by a stand-in for the next stage's input pair. It reads the decisions of all six data slicers just before each update, decodes the thermometer code, aligns it to the Gray-coded PRBS7 sent and compares the symbols after a 20-symbol warm-up. The middle eye is read from the slicer-input waveform at its own best phase, as the lowest sample of symbols +1 and +3 less the highest sample of symbols -1 and -3 over every symbol compared, and its width is the span of phases over which that height stays above zero. ngspice's devices are silent in transient, so the comparison proves no low error rate.

LANE_TABLE

## Equaliser

`make iir` runs the iir bench: AC from the pads (50 ohm source and 180 fF a line) to the slicer-buffer output, loaded by both buffers and slicer input stand-ins.

IIR_TABLE

The trim steps are binary-weighted caps on seven loop nodes, and the largest step is 3.1 to 3.7 ps against the 2.3 ps that the design review asks for. Full-code taps reach -0.68 at tt, -0.46 at ss and -0.89 at ff at DC, because the tap node load was raised until ss kept 12 dB of peaking.

## Slicer and clock buffer

`make slicer` runs the slicer bench: the threshold DAC by a search on the preamp difference, a transient of 119 decisions at 8 GHz with inputs 10 mV either side of the threshold, and the operating point.

SLICER_TABLE

## Bias

`make bias` runs the bias bench with 120 units' worth of load on ib and 30 on ibclk.

BIAS_TABLE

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
