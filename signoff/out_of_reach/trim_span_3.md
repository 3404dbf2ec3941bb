# trim_span, attempt 3: the driver's load pole as the lowpass

One all-pass section whose lowpass is the driver's own load pole, with the cap units graded against their off capacitance. Each corner was read with the iir bench on the delay element.

| Corner | Span | Largest step | Loop gain spread at 8 GHz |
|---|---|---|---|
| tt, ss and ff | 36.3 to 39.1 ps | 2.6 to 3.0 ps | at most 2.0 dB |

The span met its row and the steps missed theirs. Any step of this trim follows the corner's RC product, while 34 ps in 15 steps of at most 2.3 ps puts every step between 2.27 and 2.3 ps at every corner, within 1.5% of each other.

The function the span serves is that some code puts the loop at one UI at every corner. The project row loop_delay_reach judges that directly (design review R29).

Source: Delquar design failures, Equaliser; design review R29.
