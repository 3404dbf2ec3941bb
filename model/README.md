# Delquar real-number model

The model is the lane from the transmitter to the lines of the deserialiser, written in SystemVerilog (`delquar_lane.sv`) and run under Verilator around the real logic (`delquar_logic` in logic/). `delquar_model_top.sv` joins the two, and a small C++ harness (`harness.cpp`) drives the clocks and the register port, hands the lane its parameters through DPI and keeps what the lane reports. Python drives the harness through a command pipe (`lane.py`).

Every 250 MHz word (4 ns, 64 symbols) the lane does the following:

1. It sends 64 Gray-coded PAM4 symbols of PRBS7 (b[k] = b[k-6] xor b[k-7] from all ones, bit pairs MSB first: 00, 01, 11, 10 give -3, -1, +1, +3), the same stream as measure/pam4.py.
2. It works out the equaliser output y at 16 samples a UI, y = X tanh(u/X) with the linear sum u = main*x + ff(a)*x + loop(b)*y, or y = u when the summer limit X is 0. The feed-forward term is the sum of the responses of the feed-forward bits that are set. The loop is a recursion on the limited output samples whose kernel is the sum of the kernels of the feedback bits that are set, or the fitted kernel loop_fit when the feedback code equals loop_fit_code.
3. It samples each slicer input s = sbuf*y (sbuf0 for phase 0, sbuf1 for phase 1) at its instant, linearly between samples. The phase-0 instants are the bench clock's rising crossings plus sample_delay_ps0, and the phase-1 instants are the falling crossings plus sample_delay_ps1.
4. It adds a Gaussian noise of noise_mv rms, drawn for each slicer and each decision from a seeded generator, and compares with the threshold dac_gain_mv[k] times the signed DAC code plus dac_offset_mv[k]. With calibrate high the input is shorted, so the slicer sees twin_offset_mv. Otherwise datapath_offset_mv adds to the signal.
5. It routes the decisions to the 192 data lines and 8 error lines by the shared line table (package delquar_lines) and hands them to the logic ten 250 MHz words (five 125 MHz words, 40 ns) after they were sampled. The logic's own 2:1 stage then builds its 128-symbol words.

While bias_enable is low, and until bias_settle_ns after it rises, every decision is 0. The codes, calibration and bias state that a decision uses are those of the word in which it was sampled.

The dividers start in a seeded random state. The seed picks the word's first symbol (an even offset of 0 to 62 symbols), which of the two 250 MHz words the 125 MHz clock pairs first, the transmitter's start within the PRBS7 period and the noise seed.

## Parameter file

A file holds the responses of one corner. The blocks bench writes it from transistor runs, and the test cases in tests/cases are synthetic, written by tests/cases/make_model_cases.py. It is plain text with one item a line, `name value [value ...]`, and `#` starts a comment. Every item must be present once. A missing item, an unknown or repeated name, a value that is not a finite number or a wrong count of values makes the reader (`parameters.py`) fail.

| Item | Values | Meaning |
|---|---|---|
| corner | name | corner of the block runs |
| samples_per_ui | 16 | sampling of every response (UI 62.5 ps) |
| trim | code | loop delay trim code of these responses, 0 to 15 |
| main | volts a sample | y for one isolated +1 symbol (133.3 mV differential, a third of the +3 level) with both taps at code 0, sample 0 at the symbol's launch |
| feedforward_bit0 .. feedforward_bit4 | volts a sample | change of that response with only that feed-forward bit on |
| loop_bit0 .. loop_bit4 | V/V a sample | recursion kernel of that feedback bit alone, y[n] += sum over m of loop[m] y[n-m], loop[0] = 0 |
| sbuf0, sbuf1 | V/V a sample | kernels from y to the phase-0 and phase-1 slicer inputs |
| sample_delay_ps0, sample_delay_ps1 | ps | bench clock crossing to the slicers' effective sampling instant |
| dac_gain_mv | 7 values, mV | threshold per code of slicers 0 to 6 |
| dac_offset_mv | 7 values, mV | switching point at code 0 of slicers 0 to 6 |
| dac_full_scale_mv | mV | smallest full scale over the seven slicers |
| noise_mv | mV rms | input-referred noise at the slicer input |
| bias_settle_ns | ns | data bias settling, from the bias bench |
| twin_offset_mv | mV | offset of the twin pairs at the slicer input (calibrate high) |
| datapath_offset_mv | mV | offset of the data path at the slicer input |
| summer_limit_mv | mV of y | summer limit X of y = X tanh(u/X), 0 for a linear summer |
| loop_fit_code | code | feedback code at which loop_fit replaces the bit sum, -1 for none |
| loop_fit | V/V a sample | fitted loop kernel at that code, loop_fit[0] = 0, up to 2048 samples; the single value 0 when loop_fit_code is -1 |

The model takes up to 4096 samples of the main and feed-forward responses and up to 2048 of each kernel. Trailing zeros cost nothing, because the lane stops each sum at the last nonzero sample of the current codes' response and kernel.

tests/cases/make_model_cases.py writes synthetic files in this format (a channel with cursors 0.05, 1, 0.31, 0.11, 0.06 of 60 mV, a six-pole loop, sbuf of gain 1.1 with one pole, and the two cursor sets of the design review's R1 finding on ideal one-UI taps). Those files are not block runs.

## Running it

You run the model through one entry point. It builds the Verilator model once for the content of its sources into build/model/, then trains and measures:

    python3 model/run.py --parameters FILE --out DIR [--case full|train] [--seed N] [--feedback-limit N]

The host sequence writes the trim code of the file, the settle count (bias_settle_ns in 8 ns words, rounded up), the feedback limit (FEEDBACK_LIMIT at 0x27, 0 to 31, 31 when you give none) and then the train bit, and waits at most 120,000 words for ready. The first clock phase is the peak of the phase-0 slicer pulse at the preset codes. After ready the clock moves to the middle eye's best phase, the loops run on for 2,000 words, and this repeats until the centre moves by less than 1 ps (three rounds at most). Errors are then counted over 1,000 words. The full case also idles for 1 µs and wakes.

| Figure | Meaning |
|---|---|
| training_ready | 1 when training reached ready |
| training_failure, failure_code | the failure code in status when training ended (0 at ready; 6 for a tap on a rail that the search did not choose, 7 for the search's time-out) |
| feedforward_code, feedback_code, trim_code | codes at the end |
| dac_code0 .. dac_code6 | signed DAC codes at the end (the error slicer's moves between the levels it tracks) |
| level_code0 .. level_code3 | the four tracked levels in DAC codes (0x30 to 0x33): upper outer, upper inner, lower inner, lower outer |
| clock_phase_ps | the bench clock's rising crossing within its 125 ps period, with the transmitter launching symbol k at k times 62.5 ps; phase-0 slicers then take the even symbols |
| eye_height_mv | middle eye at the sampling instant at the phase-0 slicer input, noiseless: lowest sample of +1 and +3 less highest of -1 and -3, over 512 symbols |
| eye_centre_ps, eye_width_ui | best phase of that eye after a symbol's launch, and its open width |
| outer_level_upper_mv, outer_level_lower_mv | mean samples of +3 and -3 at the eye centre |
| prbs_errors | the logic's PRBS error count over the 1,000 words |
| symbols_compared, model_symbol_errors | decisions of both phases compared with the symbols sent over the same words, and the wrong ones |
| training_words | 125 MHz words from the train write to ready |
| wake_ns | from the wake write to both ready and the last wrong decision (full case) |
| wake_ready_ns, wake_codes_kept, wake_prbs_errors | ready alone; 1 when no tap or data-slicer code moved from the idle write to ready; the logic's PRBS count over the 250 words after ready |

DIR receives training_trace.txt (every change of codes, calibration, bias or ready, with the state, against time) and its plot training_trace.png, the waveform dumps behind the eye and results.txt. A training that ends in a failure code is named as such in the log, and the eye is still read at the codes the logic holds. The script exits with 1 when training ends without ready, 2 on a parameter file it can't read, 3 when the build fails and 4 when the harness fails.

## Logic bench

model/logic_bench.py is the logic's self-checking bench on the model (`make logic-bench`, or the sign-off bench logic). It prints its progress, `failures = N`, `cal_fail_flagged = 0 or 1`, `eye_shortfall_pct` with each search case's own `eye_shortfall_pct_NAME`, the figure of the logic's reset test in Icarus (`reset_unknowns = N`) and `cpu_seconds = N`. Each case starts the clock at the pulse peak of the preset codes and runs from its own divider seed. A case is kept with its figures whether it passes or not, and every failed check counts in `failures`. `--only STEP ...` runs some steps while you work on them.

| Case | Parameter file | Checks |
|---|---|---|
| reference | model_synthetic at codes 21/10, as it is, with a summer limit of 150 mV, and with a fitted kernel (half the bit sum, four samples later) at code 10 | the phase-0 slicer input within 1e-6 of the peak of a plain reference equaliser; the limit and the fit each move the waveform by at least 5% of the peak |
| R1 cursor sets, 8 runs | model_r1_a, model_r1_b (cursors 1, 0.31, 0.11 and 1, 0.5, 0.12) | from presets 0/0, 0/31, 31/0 and 31/31: ready, locked and error-free over 500 words after 2,000 more, and the trained eye within 10% of the grid's best; zero forcing is printed, not judged |
| steps short, steps long | model_steps_short, model_steps_long (both taps' steps 0.75 and 1.25 of nominal) | ready, error-free, trained eye within 10% of the grid's best |
| reach | model_reach (first post-cursor 0.45 of the main, past the feed-forward tap's reach at code 31) | the same |
| rail | model_rail (one pole of 0.6 on ideal taps), no feedback limit | the grid's best pair has the feed-forward tap on a rail; training ends in state 15 with failure code 6 and the tap held on its rail |
| rail, limited | model_rail with FEEDBACK_LIMIT 3 | the same, with the best pair taken up to feedback code 3 |
| residual | model_residual (ideal taps at 16/12 leave a third cursor of 0.05 of the main; summer limit 422.8 mV compresses the outer levels to 0.95) | ready, error-free, every data threshold within 2 mV of its eye's centre at the sampling instant |
| feedback limit | model_synthetic with FEEDBACK_LIMIT 8 | reads 31 after reset and 8 after the write; no feedback code above 8 in the training trace; ready |
| data-path offset | model_offset_15mv | ready, locked and error-free |
| drift, idle and wake | model_synthetic | after ready the main response drops 10%, its first post-cursor rises by 0.04 and 3 mV of offset adds; the level loop follows and data stay error-free; then idle and wake: no tap or data-slicer code moves from the idle write to ready, no training state is visited, ready and error-free data within 1 µs, no PRBS error after ready, no code more than 3 steps from the kept one for 250 words |
| divider seeds | model_r1_a, seeds 21 to 24 | ready, locked and error-free, with four distinct starts and both pairings |
| slicer noise | model_noise_20mv | the logic's PRBS count within 10% of the lane's symbol errors (at least 50) |
| calibration failure | model_cal_fail (twin offset 300 mV) | training ends in state 15 with failure code 2 |
| reset | logic/tests/reset_test.sv | compiles and runs in Icarus, its figure is passed on |

The grid is model/training_grid.py's on the same responses: the noiseless middle eye of every one of the 32 x 32 code pairs, each at its best phase. `eye_shortfall_pct` is the worst of the three search cases, and the bench prints it only when all three gave a figure. An eye centre is the mean of the lowest sample of the symbol above it and the highest sample of the symbol below, at the sampling instant; a threshold is its DAC code times the slicer's gain plus its offset, referred to the slicer input. The residual case's phases share sbuf and sampling delay, so the phase-0 eye serves the phase-1 slicers too. A run takes about 70 CPU seconds once the model is built, six grids among them at about 6 s each, and the build about 25 more.

model/budget.py sizes swing, noise and ripple at one corner and estimates the horizontal margin at 1e-12 from the statistical eye:

    python3 model/budget.py --parameters FILE [--codes FEEDFORWARD FEEDBACK] [--out DIR]

## Training grid

model/training_grid.py scores every one of the 32 x 32 tap code pairs on one corner's responses and tells you how far training ended from the best of them:

    python3 model/training_grid.py --parameters FILE --codes FEEDFORWARD FEEDBACK [--out DIR]

For each pair it sends 512 symbols of Gray-coded PRBS7 through the phase-0 slicer response (the superposed feed-forward bits, the loop by recursion, then sbuf0), after enough symbols for every earlier response to be inside the waveform, and reads the noiseless middle eye at its best phase near the pulse peak with the model's own eye reader (eye.py). The trained pair's eye comes from the same grid, so a training that ends on the best pair reads 0. The blocks bench runs it at the codes that training reached and relays its figures. It runs no simulator and takes about 7 CPU seconds.

| Figure | Meaning |
|---|---|
| best_feedforward_code, best_feedback_code | pair with the largest middle eye; a tie keeps the lower codes |
| best_eye_mv | that eye |
| trained_feedforward_code, trained_feedback_code, trained_eye_mv | the pair given and its eye on the grid |
| training_shortfall_pct | best eye less the trained eye, over the best |

The script exits with 2 on a parameter file it can't read and 3 on trained codes outside 0 to 31, an eye that is not finite, or a grid whose best eye does not open. DIR receives grid_eyes.txt, one feed-forward code a row.

## Assumptions

| Quantity | Model run | Budget |
|---|---|---|
| Slicer noise | Gaussian, noise_mv rms, independent for each slicer and decision | the same, applied to every eye |
| Clock jitter | none, the clock phase is exact | 0.3 ps rms random, Gaussian |
| vcc ripple | none | 0.5 mV amplitude at the summer (8 mV on the die less 25 dB), a sinusoid at a random phase, times the sbuf gain |
| Thresholds | DAC codes as trained | at -2, 0 and +2 main cursors, off by 1 mV (half a DAC step) in the worse direction |
| Symbols | PRBS7 | independent and equiprobable |
| Taps | the responses of the file, superposed bit by bit, or the fitted loop kernel at its code | the same |
| Summer | y = X tanh(u/X) at summer_limit_mv, linear at 0 | linear |

The budget's figure is an estimate of the statistical eye, not a measured error rate. Note that Gray-coded PRBS7 is not a stream of independent symbols: the symbol three UI before a -1 or +1 averages +1, and before a -3 or +3 about -1. A residual cursor at 3 UI therefore moves the inner levels against the outer ones, which is why the logic tracks all four levels (design review R18). The model shows this, and the budget does not. Noise common to several slicers (that of the iir) is drawn independently for each slicer, which makes the model's decisions slightly more scattered than the transistors'.
