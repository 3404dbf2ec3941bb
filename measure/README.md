# Lane measurement

The measure package turns what the lane bench sends and what ngspice saves into symbols, error counts and the middle eye. It uses numpy only. The bench builds the transmitter waveform with `pam4_pwl`, reads the saved vectors with `read_wrdata`, decides each slicer with `decisions`, joins the three slicers of a phase with `thermometer_symbols`, lines the received symbols up with the sent ones with `align`, and reads the eye at the slicer input with `middle_eye`.

## Functions

| Function | Returns |
|---|---|
| `prbs7(count, state=PRBS7_START)` | `count` bits of b[k] = b[k-6] xor b[k-7] (x^7 + x^6 + 1) |
| `gray_symbols(bits)` | symbols of bit pairs, MSB first: 00 to -3, 01 to -1, 11 to +1, 10 to +3 |
| `symbols_to_bits(symbols)` | the bit pairs of the symbols, MSB first |
| `thermometer_symbols(low, middle, high)` | symbols by the count of ones, and the bubble count |
| `read_wrdata(path, names)` | dict of `time` and each named vector |
| `sample(times, values, at)` | values interpolated linearly at `at` |
| `decisions(times, differential, instants, margin)` | sign bits at `instants`, and the undecided count |
| `align(sent, received, max_lag, min_compared)` | `(lag, compared, errors)` |
| `middle_eye(times, volts, symbols, ui, first_centre, steps=64, lag_range=(0, 0))` | `Eye(height, phase, width, heights)` |
| `outer_levels(times, volts, symbols, ui, first_centre, phase)` | `OuterLevels(upper, lower)`, mean samples of +3 and -3 |
| `slicer_thresholds(upper, lower)` | c - 2L/3, c, c + 2L/3 |
| `sweep_phases(ui, steps)` | the phases behind `Eye.heights` |
| `eyes_on_thresholds(times, volts, symbols, instants, thresholds, ui, steps=64)` | lower, middle and upper `SlicerEye(height, width, above, below)` of one phase against its thresholds |
| `worst(eyes)` | the smallest height and the smallest width over the eyes given |
| `middle_height(times, volts, symbols, instants)` | the middle eye with each symbol at its own instant |
| `outer_levels(times, volts, symbols, instants)` (slicer_eyes) | mean samples of +3 and -3 at their instants |
| `level_margin(full_scale, levels)` | how far the outer levels stay inside the DAC full scale |
| `relative_error_pct(model, transistor)` | the model's distance from the transistors' figure, in percent of it |
| `pam4_pwl(symbols, ui, edge, amplitude, start)` | (time, value) rows of the transmitter waveform |
| `write_pwl(path, points)` | a file of `time value` lines |
| `write_pwl_source(path, name, positive, negative, points)` | an includable PWL voltage source |

Every function raises `ValueError` on garbled input, and `read_wrdata` raises `FileNotFoundError` on a missing file.

## Conventions

The PRBS7 state holds the last seven bits sent, the newest in bit 0. `PRBS7_START` is all ones, so the sequence opens with six zeros and a one. A Gray symbol stream of PRBS7 repeats every 127 symbols.

Slicer decisions are 1 above zero. A triple of low, middle and high decisions that is not a thermometer code, such as high = 1 with middle = 0, counts as a bubble and still maps to a symbol by its count of ones.

`align` looks for received[k] = sent[k - lag]. It ranks the lags by the ratio of errors to symbols compared, because a longer lag compares fewer. Every lag tried must compare at least `min_compared` symbols. When `sent` repeats every 127 symbols, a lag and that lag plus 127 are one alignment, and only the first is tried. Two best lags that are not a multiple of 127 apart raise.

The middle eye follows the architecture document, section Model: at t_k = first_centre + k ui + phase, the lowest sample of symbols +1 and +3 less the highest sample of symbols -1 and -3, over every symbol given. The phase steps from -ui/2 to one step short of +ui/2. The width is the span around the best phase where the height stays above zero, with each edge interpolated to zero and no wrap at the ends of the sweep, in UI. Each whole-UI lag in `lag_range` (inclusive) shifts every instant by lag ui, and the phase returned includes it. Of equal heights, the first phase wins.

The slicer eyes (slicer_eyes) follow design review R23: every symbol is read at the instant that its slicers sample, and each eye against the threshold actually set. An eye's height is twice the smaller of its two margins, the lowest sample of the symbols above less the threshold and the threshold less the highest sample below, so a threshold outside the eye or one sample across it reads at or under zero, and a lane with symbol errors cannot show an open eye. The width sweeps the instants over one UI and keeps the open span that holds the sampling instant.

`pam4_pwl` puts symbol s at s/3 amplitude, so 800 mVppd is amplitude 0.4 V. Symbol k fills start + k ui to start + (k + 1) ui, and the first symbol holds from time 0. Each change of level is a linear edge centred on the UI boundary.

## ngspice

ngspice-45 on this machine refuses `pwl file=`. Include the source written by `write_pwl_source`, or read the `write_pwl` lines with the XSPICE `filesource` model, which drops to zero after its last line, so end the points past the run. `read_wrdata` expects the default wrdata layout, a time column before every vector and no header, so leave `wr_singlescale` and `wr_vecnames` unset.

## Tests

`python3 -m pytest -v tests/test_measure_*.py` runs in about a second. One case runs ngspice on a short source, and `tests/cases/wrdata_rc.txt` is the ngspice output of `tests/cases/wrdata_rc.cir`.
