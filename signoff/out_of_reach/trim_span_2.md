# trim_span, attempt 2: two all-pass sections

Two all-pass sections of attempt 1's kind, both on the same thermometer lines. Each corner was read with the iir bench on the delay element.

| Corner | Span | Largest step | Loop gain spread at 8 GHz |
|---|---|---|---|
| tt, ss and ff | 37 to 41 ps | 2.7 to 2.9 ps | 3.2 to 4.0 dB |

The span reached 34 ps, but every step grew in proportion and missed trim_step's 2.3 ps. The second section drew 9.9 mA more, and at ss the loop sat at 67.8 ps already at code 0, so no code reached 62.5 ps there.

The span and the steps scale together in any resistor-capacitor trim, so doubling the sections trades one row for the other (design review R29).

Source: Delquar design failures, Equaliser; design review R29.
