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

**Open: the bias bench's power-up deck stops at ss when en falls in 100 ns.** ngspice reports a NaN in the VBIC thermal node of the bench's unit sense transistor at 100 C and then a time-step failure. With a 1 us fall the deck completes. The lane never toggles en, so its runs are unaffected.
