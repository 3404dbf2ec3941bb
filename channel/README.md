# Channel model

The channel is the project's own model of a 100 ohm edge-coupled stripline on an FR4-class laminate, 204.6 mm long, with one connector 81.9 mm from the transmitter end. channel/fit.py holds the per-metre parameters, solves the length that gives an Sdd21 of -9.0 dB at 8 GHz connector to connector, and writes channel/channel.spice. Do not edit that netlist by hand, change fit.py and run it again.

The conductor loss follows the skin effect, R = Re(r_dc sqrt(1 + j f / fs)), which grows as the square root of frequency above a few MHz and carries its own internal inductance. The dielectric is a wideband Debye permittivity, so the loss tangent is nearly flat, G grows with frequency and the model stays causal. Sdd21 comes from ABCD matrices of the odd mode, and Scc21 from those of the even mode.

| Parameter | Value |
|---|---|
| Odd and even mode impedance | 50 and 58 ohm (100 ohm differential) |
| Dk and Df at 1 GHz | 3.9 and 0.020, Debye band 10 kHz to 100 GHz |
| Conductor | 7.8 ohm/m at DC, 66 ohm/m at 1 GHz (roughness included) |
| Connector | pi of 90 fF per line and 15 fF line to line each side, 0.55 nH pins with k = 0.2, 20 mohm |
| Length | 204.6 mm, 82 mm before the connector |

## Netlist

You get `.subckt channel inp inn outp outn gnd`, made of R, L, C, K and T elements only (LTRA stalls, and TXL and CPL have no valid AC). Each of the two trace segments is a ladder of lumped pi sections of at most 2.5 ps, followed by a coupled lossless T line pair (rel=10) that takes 88% of the delay. Each lumped section holds the coupled inductance, a chain of parallel R-L skin cells in series with each line, and series R-C dielectric branches in shunt with every capacitance. The T line impedance is taken from the lossy line at 8 GHz. A bounded trim of the branch values then matches the ladder's own Sdd21 to the line model.

The 180 fF of pad and ESD capacitance at each end of each line is not in the channel. Add `.subckt pads inp inn gnd` from channel/pads.spice at both ends.

| Port | Meaning |
|---|---|
| inp, inn | transmitter side |
| outp, outn | receiver side |
| gnd | board reference |

## Check

`python3 channel/check.py [OUT] [--plot doc/img/channel_loss.png]` runs ngspice in OUT with one thread, into 50 ohm per line from a 50 ohm source per line. The pulse is one 62.5 ps symbol with 20 ps edges of the full 800 mVppd swing, and the cursors are sampled at the peak and one and two symbols either side.

| Figure | Netlist in ngspice |
|---|---|
| Sdd21 at 8 GHz | -8.99 dB (model -9.00 dB) |
| Largest Sdd21 error to 16 GHz | 0.021 dB |
| Largest pulse error | 0.26% of the peak |
| DC loss | -0.14 dB |
| Pre-cursor, main, first and second post-cursor | 20.8, 470.3, 130.4, 48.1 mV |
| Delay of the pulse peak | 1352 ps |
| Sdd21 at 8 GHz with both pads (model) | -9.41 dB |

The channel is passive and has no corner. tests/test_channel.py checks the line algebra against known answers, the netlist's loss at 8 GHz and its polarity by a nodal solution in Python, and that a missing or garbled netlist or parameter raises.
