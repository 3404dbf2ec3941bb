# Delquar logic

The logic takes the 192 data lines and 8 error lines of the deserialiser at 250 Mb/s and runs the receiver's training and adaptation on the 125 MHz clock. It holds the 2:1 stage, the thermometer-to-Gray decoder, the word aligner, the PRBS7 generator and checker, the register block, the training sequencer, the offset trim, the level loop, the tap loop and the tap search, one module a file. The line-to-symbol table is the package `delquar_lines` (delquar_lines.sv), which the model imports too.

## Data path

The 2:1 stage takes the lines on the falling edge of `clock250`, so the 125 MHz domain reads registers that never change on a rising edge, and pairs the last two words in time order. The decoder counts the ones n of each symbol's three decisions (symbol 2n - 3) and gives its Gray pair. Position 0 of the 128-symbol word is symbol 63 of the word before, which the phase-1 slot-0 lines carry, so the word covers 128 consecutive symbols with no other history. The aligner takes 128 symbols from the previous and current words at a rotation; the checker compares them with a free-running PRBS7 generator and slips the rotation by one symbol (two bits) after each word with more than 8 mismatches, then skips the four words still counted at the old rotation. Four good words in a row lock it, and eight words in a row with more than 64 mismatches in ready drop the lock. Since the period of 127 bits is odd, every phase is reached within 127 slips. Locked, it adds every bit mismatch of a word in ready to a saturating count.

## Training

Writing 1 to bit 0 of control starts training from any state; the loops start again from the presets, the error_level register and zero offsets. Idle acts in ready and in wake; written earlier, it acts when training reaches ready. Each step ends in a failure code when it runs past its time-out, counted in units of timeout_scale words.

| State | Step | Ends when | Time-out (units) | Failure |
|---|---|---|---|---|
| 1 | bias settle: bias_enable high, wait settle_words and drain_words | a data line is high | 8 | 1 |
| 2 | offset trim: calibrate high, binary search of all seven DAC codes for half ones, then the odd or even last code whose count sat nearer half | nine decisions | 16 | 2, also when a code runs off ±127 (no crossing) |
| 3 | level tracking: the error slicer tracks +3, +1, -1 and -3 in turn, each on the symbols decided at it | every level turned twice | 64 | 3 |
| 4 | tap search, then adaptation of a at the chosen b, levels tracking | the search is done and a has turned twice | the search's own, then 128 from its end | 7 for the search, 4 after it, 6 for a tap on a rail |
| 5 | PRBS lock, both loops running | checker locked | 16 | 5 |
| 6 | ready: levels and a run while adapt is 1, b holds, errors counted | idle written | | |
| 7 | idle: bias_enable low, loops frozen, every code kept | idle cleared | | |
| 8 | wake: bias_enable high, loops frozen for settle_words and drain_words | the wait is over, back to 6 | | |
| 15 | failed, with the failure code in status and every code held where it ended | train written | | |

| Failure | Meaning |
|---|---|
| 0 | none |
| 1 | no data line rose within the settle time-out |
| 2 | the offset trim found no crossing, or ran past its time-out |
| 3 | a level did not turn twice within the level time-out |
| 4 | a did not turn twice within the tap time-out after the search |
| 5 | the PRBS checker did not lock within its time-out |
| 6 | at the end of the tap step the feed-forward code sits on 0 or 31, or the feedback code sits on 0 or 31 and the search did not choose it |
| 7 | the search ran past its own time-out |

### Levels and thresholds

The level loop tracks the four levels in turn, phase_words words at each, on the symbols decided at that level (design review R18). Every usable error sample adds +1 (above) or -1 to the level's accumulator. Until a level has turned twice it moves one code when the accumulator reaches a quarter of ±level_average; after that it moves a quarter code at the same count, so it keeps its slew and gains resolution. The levels are held in quarter codes, and the error slicer takes the level's code plus one in as many words of four as the quarters say, so a level settles where its samples balance between two codes. A phase with usable samples and no step counts as a turn too, since a noiseless PRBS can balance the samples at one code for ever; a phase with no usable sample moves its level one code toward zero. Each data threshold sits at the midpoint of its two neighbouring levels, (L-3 + L-1)/2, (L-1 + L+1)/2 and (L+1 + L+3)/2, taken from the quarter codes and rounded to the nearest code (a half away from zero), the same for both phases and each plus its slicer's offset code; the error slicer sits at its level plus its own offset code. The thresholds see each slicer's offset but not a difference in DAC gain between a data slicer and the error slicer, which moves a threshold by its code times that difference. After each switch of the error slicer and whenever a loop is enabled, the loops discard drain_words words plus two words of their own pipeline (the DAC code register and the word capture); after each trim code change the trim discards drain_words plus three. The loops apply a word's counts the word after, and a level step reaches the data thresholds two words later, which keeps those paths short for the 125 MHz cycle.

### Taps

The tap loop adapts the feed-forward code a alone, by sign-sign LMS on the usable samples of whichever of the four levels is tracked: a positive sum of sign(e) sign(d[k-1]) lowers a, so the code rises, since code c is tap value -0.5 c/31. It steps at ±tap_average, a quarter of that until it has turned twice, and 4 tap_average usable samples without a step count as a turn. A push against a rail is no turn, so a pinned tap never counts as settled (design review R17).

The feedback code b is chosen by the tap search. It tries b = 0, search_step, 2 search_step and so on up to feedback_limit, then every code within search_fine of the best one not yet tried. At each code the tap loop loads b and a from its preset, and a settles by LMS for search_settle_words words while the levels track, stepping coarsely again. Then the levels and a freeze and the error slicer measures the middle eye's two inner edges. The upper edge is the level below which 1 in edge_share + 1 of the symbols decided +1 fall: each such sample below it steps it down one code, and edge_share samples above step it up one. The lower edge is the mirror on the symbols decided -1. Each edge starts from its tracked inner level, is drained like a level switch, tracks for edge_words words and is averaged over 2^edge_average words. The eye figure is the upper edge less the lower, in sixteenths of a DAC code. The search keeps the best code whose a settled inside its range and, apart, the best whose a ended its settling on 0 or 31 (a pinned code); a code whose edge saw no symbol decided at its level scores as shut and counts as pinned. It chooses the pinned code only when its figure beats the free one's by more than 1/64, because the eye's ridge often gives a pinned and a free code the same eye, while a pinned code that is clearly better means the feed-forward tap's range limits the eye. The search loads the chosen code with the a it settled to and lets both loops run search_settle_words words more; a still on a rail then ends training in failure 6. In ready b holds and a keeps tracking.

The search sizes its own time-out when it starts: the words of each code it may try (the coarse codes and twice search_fine), those of one more code, the final settling and 256 words. With the reset values one code takes 720 words and the search 14 codes, about 10,500 words (84 µs); training reached ready after 12,200 to 12,900 words (98 to 103 µs) on the model with the transistor responses of the last CI run at tt, ss and ff.

## Registers

Sixteen-bit registers on the synchronous port (address, write_data, write_enable at a rising edge of `clock`); read_data is registered and valid the cycle after the address. Codes marked two's complement read sign-extended.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | control | 0 train, 1 idle, 2 adapt | 0x0004 | train: write 1 to start training (reads 0); idle: 1 idle, 0 wake; adapt: the levels and a run in ready. Write 0x0005 to train with adapt on |
| 0x01 | status | 3..0 state, 7..4 failure, 8 ready, 9 prbs_locked | 0x0000 | read only |
| 0x02 | taps | 4..0 feed-forward code, 12..8 feedback code | 0x0010 | written by training; a host write sets both codes |
| 0x03 | preset | 4..0 feed-forward, 12..8 feedback | 0x0010 | codes that training starts from (16 is about a = -0.25); the search starts a from this preset at every code, and b holds its preset until the search |
| 0x04 | trim | 3..0 | 0x0008 | delay trim code, written by the host |
| 0x05 | error_level | 7..0, two's complement | 0x0040 | error slicer level before tracking; training starts the outer levels from ±\|error_level\| and the inner ones from a third of it, and overwrites it with the level it tracks |
| 0x08..0x0E | dac_code 0..6 | 7 sign (1 positive), 6..0 magnitude | 0x0080, then the targets | applied DAC code of slicer 0..6, read only |
| 0x10..0x16 | offset 0..6 | two's complement | 0x0000 | offset code found by the trim, read only |
| 0x18 | level_centre | two's complement | 0x0000 | (L+3 + L-3)/2 in DAC codes, read only |
| 0x19 | level_half_span | two's complement | 0x0040 | (L+3 - L-3)/2 in DAC codes, read only |
| 0x1A | prbs_errors | 15..0 | 0x0000 | saturating bit error count in ready; a write clears it |
| 0x1B | settle_words | 15..0 | 0x0020 | words to wait after bias_enable rises |
| 0x1C | drain_words | 7..0 | 0x0005 | words discarded after settling |
| 0x1D | timeout_scale | 15..0 | 0x0100 | words per time-out unit |
| 0x21 | level_average | 7..0 | 0x0020 | net samples for one level step |
| 0x22 | tap_average | 7..0 | 0x0020 | net samples for one tap step |
| 0x23 | phase_words | 7..0 | 0x0020 | words at each error slicer level before it switches |
| 0x24 | trim_words | 7..0 | 0x0020 | words counted for each trim decision (16 samples a word a slicer) |
| 0x25 | rotation | 6..0 | 0x0000 | aligner rotation in symbols, read only |
| 0x26 | mismatches | 8..0 | 0x0000 | bit mismatches of the last checked word, read only |
| 0x27 | feedback_limit | 4..0 | 0x001F | highest feedback code that the tap search tries |
| 0x28 | search_step | 4..0 | 0x0004 | code step of the coarse search, 0 acts as 1 |
| 0x29 | search_fine | 4..0 | 0x0003 | codes on each side of the best coarse code that the fine pass tries, 0 for none |
| 0x2A | search_settle_words | 15..0 | 0x0180 | words for the levels and the feed-forward tap to settle at each searched code, and again at the chosen one |
| 0x2B | edge_words | 15..0 | 0x0060 | words that each eye edge tracks before it is averaged |
| 0x2C | edge_average | 3..0 | 0x0006 | each eye edge is averaged over 2^n words (n up to 10) |
| 0x2D | edge_share | 7..0 | 0x001F | samples inside the edge for one step out; one sample outside steps it in, so 1 in n + 1 falls outside |
| 0x2E | search_figure | 15..0, two's complement | 0x0000 | eye figure of the chosen code in sixteenths of a DAC code, -32768 for a shut eye, read only |
| 0x2F | search_codes | 4..0 feed-forward, 12..8 feedback | 0x0000 | the chosen feedback code and the feed-forward code it settled to, read only |
| 0x30..0x33 | level 0..3 | 7..0, two's complement | 64, 21, -21, -64 | tracked levels in DAC codes, rounded from quarter codes: upper outer, upper inner, lower inner, lower outer, read only |

A word is one 125 MHz cycle (8 ns, 128 symbols).

## Benches

Run from the project root. `logic/tests/run_benches.sh` runs them all (lint, reset, decoder, prbs, lms, trim, level, search, training) or the ones named, builds into build/logic and exits nonzero on any failure.

| Bench | Simulator | Checks |
|---|---|---|
| reset_test.sv | Icarus | every output bit known after reset and on every register address; prints reset_unknowns = N |
| decoder_bench.sv | Icarus | symbols through the line table on both phases, symbol -1, a bubble, random pairs |
| prbs_bench.sv | Icarus | lock from three start phases, zero errors on a clean stream, an exact count of 7 planted errors |
| lms_bench.sv | Icarus | the feed-forward step direction for every error sign and decision history with b held, a pinned tap never settled, two turns settling it, freeze |
| trim_bench.sv | Icarus | seven switching points between codes with 0.4 code of noise: every code within 0.6 code of its point, and a point beyond the DAC range ending in failure |
| level_bench.sv | Icarus | four levels between codes (40.3, 13.6, -13.2 and -39.7) with half a code of noise, seen by the error slicer seven words late: settled, each quarter-code level within 0.3 code of its true level, the data targets at the midpoints to the nearest code, a frozen loop holding |
| search_bench.sv | Icarus | the tap search on a stub eye whose +1 and -1 samples spread evenly from known edges: the figure within one code of the eye, the best code chosen when it comes first and when it comes last, a pinned feed-forward code losing to a free one of the same eye and winning when clearly better, a code with no +1 decisions scoring as shut, the codes loaded with the fine pass clipped at the limit and on both sides of the best coarse code |
| training_bench.sv | Verilator | training on a cursor lane, each trained eye within 10% of the best over the code grid of the same lane and the search figure within 20% of the noiseless eye at the chosen pair: cursors 1, 0.31, 0.11 with offsets, idle and wake, cursors 1, 0.5, 0.12 from both feed-forward rails and under a feedback limit of 6, a third cursor of 0.05 with outer levels compressed to 0.95 and every threshold within 2 mV of its eye's centre, a first post-cursor of 0.6 with a feedback limit of 0 ending in failure 6 with the codes held, a search lengthened after it sized its time-out ending in failure 7, no crossing in the DAC range |

The project's logic bench, around the real-number lane with the measured block responses, belongs to the model.
