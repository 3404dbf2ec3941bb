# trim_span, attempt 1: one all-pass stage

The delay element was a driver, one all-pass stage, a gain stage and the last stage into the summer. The all-pass stage adds two lowpassed copies of its input and subtracts one direct copy, so its gain holds while its phase follows the filter's time constant, set by 15 graded cap_cmim units decoded thermometer-wise. It was built on the branch delay, which sits in the history at 90ec3d6 and 1546851, and read with the iir bench on the element itself, from the tap node to the summer.

| Corner | Span | Largest step | Loop gain spread at 8 GHz |
|---|---|---|---|
| tt | 23.3 ps | 1.67 ps | 2.10 dB |
| ss | 22.1 ps | 1.51 ps | 2.28 dB |
| ff | 23.8 ps | 1.87 ps | 2.03 dB |

The all-pass phase, 2 atan(wt), flattens as the time constant grows, and the switched-off units add about a fifth of each unit's capacitance, so the codes cover a time-constant ratio of only about 5. This attempt met trim_step and put the loop within 0.8 ps of 62.5 ps at every corner and at 0 and 100 C.

Why no passive trim meets both rows (design review R29): rppd is 234, 260 and 286 ohm a square at bcs, typical and wcs, and cap_cmim 0.9, 1.0 and 1.1 times its area capacitance, so every RC product, and with it every step, moves about -19% to +21% between ff and ss. Fifteen steps of at most 2.3 ps span at most 34.5 ps, so 34 ps at every corner needs the steps to agree within 1.5% across the corners.

Source: Delquar design failures, Equaliser; design review R29.
