Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and each finding below was worked as a concrete
failing case. A second reading of the plan added the cases S1 to S6. After
the first lane its netlists were read for faults with short operating-point
and mismatch decks, and the revised plan was reviewed once more, which added
R11 to R15. A third round, after the training logic and the model, read
the landed netlists, benches, logic and model and added R16 to R28. A fourth
round, after the heated benches, ran the oppoint bench on the landed tree
and on the backed-out taps and delay element, read the CI run's logs, and
added R29 to R34. The
trim rule of the lesser notes (at least 34 ps in steps of at most 2.3 ps) is
held by the project rows trim_span and trim_step on the iir bench. The table
gives the fix and the test or run that covers each one. "Not built yet" means
the part that carries the test comes later, and the case then stands in the
pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Updating both taps with the same sign makes the zero-forcing point a
       saddle (the Jacobian of the residual cursors has determinant
       -h0 h1). A 9 dB channel trains from (0, 0) to a = 0, b = -0.5 with
       a closed middle eye.
     - blocks the lane
     - The feedback tap is updated with the opposite sign.
     - The logic bench trains both cursor sets from all four corner codes
       on the model, each ready, error-free and within 10% of the best eye
       over the code grid (logic_bench), since the feedback code is now
       searched (R17). The fault logic_feedback_sign makes the search keep
       its worst eye figure and is caught there.
   * - R2
     - Trimming slicer offsets without the equaliser's currents leaves its
       offset (6 to 9 mV sigma) in, and tracking only the +3 level moves the
       lower threshold by 5/3 of it.
     - errors on many parts
     - The trim runs with every equaliser current flowing and a twin input
       pair at vcm. Both outer levels are tracked and the thresholds are
       centred on their midpoint.
     - The twin pair is in the equaliser (cal input). The logic bench trains
       error-free with a 15 mV data-path offset in the model. The offset deck
       is not built yet.
   * - R3
     - A follower into a degenerated preamp lacks about 120 mV of headroom at
       2.337 V and 0 C with the slow HBT.
     - fails in range
     - Every stack is sized at 2.337 V, wcs, 0 C. The slicer buffer is a
       degenerated CML stage, not a follower, so the preamp input sits at
       collector level.
     - The project row iir_headroom (iir bench), and the locked row headroom
       on the oppoint bench at 0 and 100 C at every corner.
   * - R4
     - One register-driven bias enable also stopped the logic's only clock,
       so the slice could neither start nor wake.
     - blocks start-up
     - The bias block has an always-on clock group started by the rail and a
       data group gated by en.
     - The project row wake_ramp (bias bench, start-up from the rail ramp and
       the en ramp). The wake row's model run is not built yet.
   * - R5
     - In idle, released current sources sit near 2.1 V of Vce with their
       bases floating, and off trim caps float toward vcc.
     - breaks a device
     - Rail-powered shunts hold every gated bias line at gnd unless en is
       high. Every trim cap's bottom plate has a pull-down.
     - The project row idle_shunt (bias bench, line with en low and vddl
       absent), and the locked row lv_stress on the powerseq bench.
   * - R6
     - Each 1:8 tree with its own divider wakes in an independent phase that
       no word rotation can undo.
     - training fails
     - One deser_clk chain clocks every tree.
     - The model starts every divider in a seeded state, and the logic bench
       locks for four seeds with both 2:1 pairings. The deser bench with two
       trees on the shared chain is not built yet.
   * - R7
     - A model with scalar gains and pure delays disagrees with the pole-made
       transistor delay by 13 to 80% on middle-eye height.
     - blocks model agreement
     - The model convolves with the equaliser's pulse responses exported for
       each code.
     - The model convolves with per-bit responses that the blocks bench
       exports from transistor runs at each corner, and the project rows
       model_pulse_agreement and model_burst_agreement compare them. At ff
       the pulses agree within 3.7% of the peak and the burst misses at 10%
       of the swing at codes (31, 31); at tt the bench stops on one response
       deck.
   * - R8
     - With n equal poles trimmed to -180 degrees the loop keeps 0.42 of its
       gain at 8 GHz for n = 6, which leaves about 13 dB of peaking before the
       main path's own roll-off.
     - blocks iir_peaking
     - At least six loop stages or stages kept flat to 8 GHz.
     - The iir bench prints the loop's gain and phase at 8 GHz for every trim
       code, and the peaking. The locked row iir_peaking waits for the blocks
       bench.
   * - R9
     - One lane run took 30 to 40 minutes and CI about 60.
     - fails every lane row
     - The lane runs alone (no deser chain, no block benches), the neighbour
       starts at its mean, and the lane bench has 60 minutes.
     - The lane bench logs its CPU seconds.
   * - R10
     - A 300 mVppd floor at the slicer input leaves no margin on the 40 mV
       middle eye.
     - blocks eye_height at ss
     - At least 400 mVppd at the slicer input at ss with trained taps.
     - The lane at ss prints the outer levels and the eye height.
   * - S1
     - Phase-1 slicer data changes half a bit away from phase-0 data, but
       every demux14 shares one 4 GHz clock, which leaves about 31 ps to a
       transition.
     - half the lines fail
     - A CML retiming latch on the bench clock's phase (clk_buf's divider
       branch) moves phase-1 data to the phase-0 edge at the input of
       demux14. Every demux14 carries it, so phase-0 data passes it while it
       is transparent and both phases leave with one latency, and a 400 ohm
       and 20 fF delay ahead of it holds the data past the closing edge.
     - The demux14 scratch deck with a real phase-1 slicer, clk_buf and both
       div2 (outside CI, schematic): phase-1 lines leave one symbol earlier,
       as the line-to-symbol table expects, with 0 errors at every corner
       and temperature, and a hold margin of 10.2 to 14.5 ps. The deser
       bench (make deser) checks the order against that table; its
       operating point does not solve yet.
   * - S2
     - Live data enters through the feed-forward tap during offset trim, so
       the search finds the data's median, not the offset.
     - errors on many parts
     - With cal high the main Gm and the feed-forward tap both take their
       input from the twin pair at vcm.
     - The project row calibration_leak holds the pad signal at the slicer
       buffers under -60 dB at DC with cal high (iir bench, every corner).
       The offset deck with PAM4 data on the pads is not built yet.
   * - S3
     - The 2:1 stage inside the logic and its capture from deser18 are in no
       bench, so flow slack can pass under an invented input delay.
     - corrupt words
     - The model drives the logic at 250 Mb/s through the real 2:1 stage, and
       the flow constrains those inputs with delays measured by the deser
       bench.
     - Not built yet.
   * - S4
     - No row holds the npn13G2 breakdown and reverse-Vbe limits, so a
       missing shunt can leave a floating-base device at 2 V of Vce.
     - breaks a device
     - Project rows for the largest floating-base Vce (1.4 V) and reverse Vbe
       (1.0 V), measured in oppoint and powerseq, with powerseq also at bcs,
       2.625 V and 100 C.
     - The project rows float_vce and reverse_vbe (oppoint bench, every
       corner, 0 and 100 C) and float_vce_sequence and reverse_vbe_sequence
       (powerseq bench, fast corner at 0 and 100 C).
   * - S5
     - The deser bench loads each shared clock with one chain, and the energy
       sum adds one chain's power.
     - energy and timing
     - The shared clocks carry the input devices and wiring of all seven
       demux14 and 25 deser18, and each block's power is multiplied by its
       instance count.
     - Not built yet (deser bench, energy row).
   * - S6
     - Level tracking and tap adaptation stop at ready, so a part trained cold
       loses its margin when it warms.
     - errors after warm-up
     - Both loops keep running in ready and are frozen in idle and until the
       bias has settled after wake.
     - The logic bench's case drifts levels and cursors after ready, then
       idles and wakes, and no kept code moves while the loops are frozen.
   * - R11
     - The twin pairs are other devices than the main pair, and the kit gives
       every npn13G2 a 10% area sigma whatever its Nx, so the offset trim
       leaves a common data-path residual (16.6, 2.9 and -9.5 mV at tt in
       three samples of the first lane) against 6 mV.
     - fails the offset row
     - The level centring that follows the trim takes it up, because the
       error slicer measures the true levels through the main pair and both
       phases share the equaliser.
     - The offset deck (slicer_offset) runs the trim and then the centring.
       Not built yet.
   * - R12
     - Retimed phase-1 data pairs s[2n+1] with s[2n+2]. A logic that reads
       phase 0 first gets a symbol order that no rotation undoes, and an LMS
       that takes d[k-1] from the previous slot trains a to its rail.
     - training fails
     - One line-to-symbol table, read by the model and the logic.
     - The logic bench trains on the model's lines, which follow that table.
       The deser bench's order check is not built yet.
   * - R13
     - Zero forcing on the 9 dB cursors asks for b = +0.045, outside 0 to
       -0.5, so b trains to code 0, where a swapped feedback tap carries no
       current and moves no row.
     - the faults check fails
     - The circuit fault that must move a model row swaps the feed-forward
       tap's polarity.
     - The fault iir_feedforward_polarity on the blocks bench
       (model_eye_height). The patch is built for the landed iir; it is not
       in the configuration yet, and it was not run.
   * - R14
     - Eight degenerated stages on one bias spread the full-code tap from
       -0.46 (ss) to -0.89 (ff), and the DAC's full scale fell to 246 mV at
       ff, where the error slicer cannot reach the outer levels.
     - tap range and resolution
     - A constant-gm bias for the linear stages and a swing reference for the
       DAC, latches and clocks.
     - Project rows for code 31 of each tap within -0.5 to -0.65 at every
       corner, at 0 and 100 C, and for the DAC full scale (dac_full_scale on
       the slicer bench, which now gives each group of seven slicers its own
       bias block). The constant-gm front end met the tap rows, but the
       lane's operating point does not converge on it, so it is not in the
       landed tree.
   * - R15
     - After wake, the words sampled while the shunted chain held every line
       low reach the loops as all -3, and every update has one sign.
     - kept codes move on every wake
     - The loops stay frozen for a count of words after the bias settles.
     - The logic bench's drift, idle and wake case.
   * - R16
     - From a zero start, Newton drives an npn13G2 thermal node thousands of
       kelvin below ambient, where the model returns NaN. Decks of the
       operating-point bench, a blocks-bench response deck, the constant-gm
       front end and the 100 C oppoint and powerseq transients failed.
     - blocks benches
     - Every deck solves isothermally (selft off on every npn13G2) and sets
       each device's temperature from its own power in rounds of dtemp and
       op, at most two, ending early once every temperature agrees with its
       power within 0.1 K; the deck prints what the last round left.
       Analyses run at those temperatures. The retry from a second start and
       the thermal nodesets are gone.
     - op_convergence on the operating-point bench (eight drawn code sets at
       every corner, no retry), and the blocks, oppoint and powerseq figures
       at every corner and at 100 C.
   * - R17
     - Sign-sign LMS on the feedback tap slides along the eye's flat ridge or
       pins b at a rail, and a pinned tap still reaches ready.
     - eye 25 to 57% below the best
     - A coarse search over b scored by an eye figure, b held in ready, a
       feedback limit register and a failure code for a tap on a rail.
     - Logic bench cases with both taps' steps 25% short and 25% long and a
       first post-cursor beyond the feed-forward tap's reach, each scored
       against the best over the 32 x 32 code grid on the same responses
       (logic_eye_shortfall, worst 2.02%), a case whose best pair sits on
       the feed-forward rail ending in failure 6, and the same lane under a
       feedback limit of 3. The blocks bench's training_shortfall holds the
       same on each corner's transistor responses.
   * - R18
     - Thresholds set from the outer levels alone sit about twice the third
       cursor off the middle eye.
     - margin on every part
     - The error slicer tracks all four levels and each threshold sits at
       the midpoint of its neighbours.
     - A logic bench case with a residual third cursor of 0.05 of the main
       and outer levels compressed to 0.95 (logic_threshold_centring, at
       most 2 mV): it reads 4.58 mV, because that case's DAC gains spread
       by 4% and the offset trim nulls each slicer only at code 0; it stands
       in the pending list.
   * - R19
     - The model cuts each pulse at 40 UI and superposes small-signal loop
       bits with no limiting.
     - model_agreement
     - Pulses run until the loop's tail is under 1e-3 of the peak, the loop
       is fitted at the trained code pairs, and the summer's limiting comes
       from the burst.
     - The blocks bench runs the pulse and burst at the trained pair,
       refines the model there and trains again on it; model_pulse_agreement
       and model_burst_agreement include the trained pair at each corner.
       The burst at (31, 31) still misses (pending, three attempts).
   * - R20
     - One voltage bias line spreads the full-code taps from -0.39 (ss) to
       past 1 in loop gain (ff), and the constant-gm attempt failed in its
       distribution.
     - tap range and training
     - A PTAT core from unit arrays in common centroid sending currents to
       local references in each block.
     - Both tap-reach rows (code 31 at 100 MHz at every corner at 0 and
       100 C, on a short reach bench), with op_convergence on the same front
       end. The current-mode bias, its local references and the bench are
       built on branches and meet the reach at tt, ss and ff with the new
       taps and delay element, but are not landed: the powerseq bench stops
       in the bias core and every operating point costs two to three times
       the CPU (Design failures, Constant-gm front end). The landed blocks
       already hang on the local reference cell.
   * - R21
     - The iir bench took its DC at 10 MHz, on the HBT thermal pole, read the
       peaking after the slicer buffer, and lacked rx_afe's loads on the
       summer. At ss that read 13.06 dB where the summer over 100 Hz gives
       11.75 dB.
     - iir_peaking passes falsely
     - The peaking is read at the summer with rx_afe's wire loads, over a DC
       from two heated operating points, and AC serves only from 100 MHz.
     - iir_peaking on the blocks bench's equaliser part, and the project row
       feedback_loop_band (the loop's largest gain from DC to 1 GHz at full
       feedback code, at most 0.7).
   * - R22
     - Every tap slice is one Nx=1 pair, so the emitter resistance takes 14
       to 17% of the top slice's weight and code 16 reads less than code 15.
     - training starts on a backward step
     - Slices at one current density, or one steered quad a tap.
     - tap_backward_step, the largest step against the code's direction of
       either tap over all 32 codes at 100 MHz, each code from its own heated
       operating point, on the blocks bench's equaliser part, and the slicer
       DAC's 15 to 16 step on its slicer part. Both are built on branches
       with the monotonic DACs and not landed yet (Design failures,
       Equaliser and Slicer).
   * - R23
     - The lane reads its middle eye at its best phase near the clock
       crossing, never at the latch's sampling instant, and shows 99 mV at ss
       on a run with 3 symbol errors.
     - eye rows pass on a failing lane
     - The slicer part measures the aperture, and the lane reads all three
       eyes at that instant against the thresholds actually set.
     - The lane reads all six eyes (three a phase) at the sampling instant
       that the chain's sampling deck measures, against the thresholds set
       (code times gain plus offset), as twice the smaller margin, so an
       eye with errors reads shut; eye_height and eye_width are read that
       way, on the codes that the logic trained at each corner.
   * - R24
     - The delay trim trims the loop gain too (0.58 at code 0 to 0.05 at
       code 15 at tt), and its steps shrink as it grows.
     - trim_span counts delay with no loop
     - Trim that holds the stage bandwidth, with graded thermometer units or
       interpolation.
     - trim_span and trim_step read on the delay element itself, and
       loop_gain_spread (the loop's gain at 8 GHz across the 16 trim codes,
       at most 3 dB). The all-pass element, which sits in the history at
       90ec3d6 and 1546851, met the steps and the spread, and its span is
       short of 34 ps after three recorded attempts (Design failures,
       Equaliser). The landed switched-cap trim is graded (R29).
   * - R25
     - At frozen temperatures an AC run has no thermal pole, so its 100 Hz
       point is the gain above it and reads the taps 10 to 19% high.
     - tap and loop rows read wrong
     - A DC figure is the difference of two heated operating points at input
       plus and minus delta, each with its own rounds, and AC serves only from
       100 MHz. The tap rows are stated in the data band.
     - The equaliser part's DC gain, feed-forward tap and loop gain at DC,
       and feedback_loop_band. The tap-reach rows at 100 MHz come with the
       new bias.
   * - R26
     - Rounds solved with the clock static and the data at one level freeze
       one side of every pair about 11 K hot for the whole transient.
     - offsets frozen into every run
     - Every data and clock source carries a dc value at zero differential
       and its common mode, so the rounds solve balanced while the transient
       starts from its waveform. The lane's transmitter and clock, and the
       blocks bench's pulses, now reach the pins through the board's coupling
       capacitors, so their operating points are balanced whatever the
       sources hold, and the transmitter idles at zero differential until
       its first symbol.
     - The lane at tt run both ways, with the difference in switching points
       and eye in Design failures, Heated operating points.
   * - R27
     - The psrr deck no longer holds the parts that carry the ripple.
     - psrr reads the wrong circuit
     - The deck holds rx_term, iir, iir_delay, sbuf and the bias block with
       its local references on the package and decap.
     - psrr on that deck. Not built yet.
   * - R28
     - Equal-density tap slices load both loop nodes with about 100 fF more,
       which costs 2 to 4 dB and 15 to 25 ps of loop at 8 GHz.
     - peaking and trim range
     - Count the slices' capacitance in the loop budget, or steer one quad a
       tap from a DAC outside the signal path.
     - The loop-gain table at ss and 0 C: equal-density slices held the loop
       at 63.3 ps at trim code 0 with 10.5 dB of peaking, and slices with
       their degeneration shortened by the emitter resistance gave 0.252 at
       8 GHz and 15.5 dB at the same reach, so the branch uses them (Design
       failures, Equaliser).
   * - R29
     - A 4-bit passive trim cannot hold a 34 ps span and 2.3 ps steps at
       every corner, since every RC product moves about -19% to +21% from
       ff to ss.
     - trim rows that cannot both hold
     - trim_step keeps its limit and is met by a graded switched-cap trim
       (each bit's cap 1.62 fF a unit of weight plus 1.04 fF, a fixed
       3.5 fF a side). trim_span keeps its limit, stands unmet and carries
       out_of_reach with three records. The project row loop_delay_reach
       holds the function that the span served.
     - trim_step, trim_span and loop_delay_reach on the blocks bench's
       equaliser part, which also prints the chosen code's drift at 0 and
       100 C; tests/test_iir_bench.py covers the reading.
   * - R30
     - Latches freeze one side hot, and identical slicers then switch up to
       46 mV apart at ss.
     - thresholds off by tens of mV
     - Each latch and clock pair, and each next-stage pair, takes its two
       states' powers weighted by its decision duty, which the lane derives
       from the symbols it sends (0.739, 0.511, 0.261 and 0.131 for the
       lower, middle, upper and error slicers).
     - The lane prints each slicer's switching point and
       lane.phase_split_mv at every corner; tests/test_lane_bench.py covers
       the duties and the split.
   * - R31
     - A failed solve's NaN is applied as every device's temperature and
       fails every later mode of the deck.
     - one failure hides every later figure
     - Each solve is checked before its powers are read, a failed solve ends
       its mode by name, every mode starts from ambient, and the runner
       judges every mode's last change against one bound of 0.1 K, naming
       the device.
     - tests/test_runner.py runs a two-HBT deck whose middle mode cannot
       solve: that mode is named, the others print, and the bench fails.
   * - R32
     - The slicer preamp saturates at 100 C, and the headroom bench's die sat
       19 mV above the plan's supply.
     - headroom lost at 100 C
     - The oppoint bench holds the die at the corner's supply less 38 mV. A
       shared 40 ohm rppd above sbuf's loads lowers the slicer input by about
       160 mV; the latch and tap tails are resized for 0 C.
     - headroom at every corner at 0 and 100 C on the oppoint bench, and the
       project row preamp_headroom on a short deck, which the sbuf load slip
       fault fails at every corner.
   * - R33
     - The equaliser's split counted the summer's wire twice and the tap
       node's and y's return routes not at all.
     - loop moved by extraction
     - Each route between cells has one estimate, in rx_afe, and every bench
       that joins cells without rx_afe takes the same estimates from it.
     - tests/test_wire_loads.py, and the loop table at tt before and after:
       the loop delay moved +0.31 to +0.39 ps over the 16 codes and the loop
       gain at 8 GHz by at most 0.0011.
   * - R34
     - A fault reruns its whole row at every corner, and the CPU table had
       booked faults at a fraction of that.
     - CI past its time on 2 cores
     - Each fault aims at a short bench, and each bench holds its line of the
       plan's CPU table.
     - The CPU tally that every CI run prints, and the sbuf load slip on the
       preamp_headroom deck. The responses bench for the model fault is not
       built yet.
