Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who saw only the requirements and the plan. Each row is a failing case
that they worked by hand, with the fix taken into the plan and the test or run
that covers it. A second reading of the plan added rows S1 and S2, and a review
of the drawn core and the trim state machine added rows L1 to L5, and a review
of the settling repair, the drawn levels above aux_path and the CI budget
added rows M1 to M5. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Ripple read while VDD carries the 20 mV square wave shows 8 to 10 mV
       peak to peak, because the loop gain at 2 MHz is 0.05 and the output
       stage passes half a supply step.
     - costs a row
     - Ripple is taken in a quiet window of the same run. The square wave is
       switched on only for the offset windows.
     - chop, every corner (the quiet window is 30 to 34 us of the deck)
   * - R2
     - A square wave a quarter period after the clock edge averages to zero
       after the output chopper, so supply coupling in phase with the clock is
       never seen.
     - costs a row
     - Offset is taken with the wave in phase with the edge and a quarter
       period later. The aux_ota supply coupling is budgeted at 50 nS.
     - chop, every corner
   * - R3
     - A single tester reading carries 0.4 mV of noise, 0.35 to 0.46 % of gain
       at three sigma.
     - costs a row in production
     - Readings are averaged over at least 1 ms. trim_code refuses readings
       whose repeats spread by more than four times their expected noise.
     - tests of trim_code with noisy, unequal and garbled readings;
       make model-mc (1,000 samples, 100 % within 0.3 %, none refused, at
       commit 4ba0515)
   * - R4
     - The duty of CLK was missing from the offset budget. A duty d leaves
       (2d - 1) Vos4.
     - costs margin, or the row
     - Duty of 50 +- 0.5 % at the pin, clock_driver within 0.2 %, Vos4 at most
       2 mV at three sigma, bench pulse width of half a period less one edge.
     - chop; the whole mismatch run at 50.5 % duty outside CI, with the
       extracted aux_path (a scratch copy of the chop deck with the clock high
       for 50.5 % of the period, through `signoff sim` with its 30 samples at
       0 V common mode, at commit b31008d). Against the same sample at 50 %
       in CI at commit 15a9154, the duty moves each sample by -20.2 to
       24.8 uV at tt_1v80_27 and -32.3 to 24.2 uV at ss_1v62_105. The
       three-sigma offset at 50.5 % is -77.4 to 58.9 uV at tt_1v80_27 and
       -89.8 to 68.7 uV at ss_1v62_105, so the pin table keeps 50 +- 0.5 %
       with about 10 uV to spare.
   * - R5
     - A chopped run started from a static operating point lies a whole Vos4
       from the chopped state and needs about 140 us to settle at low f_x.
     - costs a row, or the CI time
     - Every chopped transient starts with the integrator at the mean of the
       two static states. A figure is printed only when two successive
       windows agree within 2 uV.
     - chop at every corner; test of settled_mean
   * - R6
     - At f_x of 10 kHz with 10 pF a 15 mV main-path offset needs 1.2 to
       1.5 V of integrator swing at ss_1v62_0.
     - costs a row
     - f_x CM3 of at least 250 kHz pF, integrator window and correction pair
       linear range as block targets.
     - block bench of ripple_integrator at ss_1v62_0; chop
   * - R7
     - gm3 / (2 pi CM3) below the chopping frequency lets the chopped aux
       current feed through CM3 as a square wave.
     - costs the ripple margin
     - gm3 / (2 pi CM3) of 6 MHz or a nulling resistor of 1/gm3 in series
       with each CM3.
     - chop (ripple) at ff_1v98_0
   * - R8
     - With the output and feedback poles at 300 kHz the loop phase margin is
       36 degrees typical and 28 at ff_1v98_0.
     - costs a row
     - Every non-dominant pole above 1 MHz at every corner, and the chopper
       path lag in the phase budget.
     - stability at every corner
   * - R9
     - The class-AB translinear loop with pfet_01v8 needs 1.7 to 2.3 V at
       ss_1v62_0.
     - blocks the design
     - pfet_01v8_lvt for the output PMOS, the PMOS half of the loop and both
       input pairs.
     - range at ss_1v62_0; stability
   * - R10
     - The input chopper loads the inputs with 1 / (2 fch C_gate), which the
       ac analysis with static choppers does not see.
     - costs a row
     - Bandwidth is measured chopped. C_gate at most 1 pF and R1 of 10 kohm.
     - bandwidth (chopped transient) at every corner, on the extracted
       aux_path: 58.9 kHz at ss_1v62_105 in `signoff run
       signoff/saar_sense.toml` at commit 63e6678 and in CI at commit
       15a9154, where the schematic read 56.7 kHz at commit 79a12b4, before
       the main input pair moved to its filtered well
   * - R11
     - R1 and R2 in strips of different width move their ratio with the poly
       width bias by about 0.2 %.
     - costs margin
     - Every resistor and segment from 2.85 um strips, with the same share of
       head resistance in R1 and R2, and segments sized with their switch.
     - trim at every corner
   * - R12
     - The offset budget added systematic terms in root sum square and took
       the 30-seed three-sigma estimate at face value.
     - costs margin, or the row
     - Systematic terms add linearly, random terms are taken 1.21 times, and
       each feedback resistor has at least 12,000 um2 of body.
     - chop at every corner
   * - R13
     - The noise stretch row reaches 64 to 68 nV/rtHz at 105 C with high
       resistors.
     - costs the stretch row
     - Noise budgeted at 105 C, R1 lowered to 10 kohm.
     - noise at every corner
   * - R14
     - chop at 240 runs of up to 45,000 points needed over 100 minutes on a
       2-core machine.
     - blocks CI on 2 cores
     - chop under 24,000 points, planted faults aimed at rows without
       samples, one chop run timed and the tally kept in the README.
     - the CI log; the README
   * - R15
     - 50 dB of supply rejection is not supported once the output stage
       passes half a supply step.
     - costs margin
     - Budget of 45 dB. The gate of the output PMOS follows VDD through the
       class-AB reference stack.
     - psrr at every corner
   * - R16
     - Each bypassed segment leaves its closed switch in R2, so code steps are
       uneven and the predicted code can be one off.
     - costs margin
     - Segments sized with the closed switch. trim_code reads the predicted
       code and both neighbours and keeps the best.
     - trim at every corner; tests of trim_code
   * - S1
     - The integrator window of +-0.3 V corrects only 9 to 13 mV of main-path
       offset through gm2 / gm5, less than the 15 mV required, and 30 seeds
       can miss the parts that saturate it.
     - costs a row
     - The integrator window is a block target of +-0.5 V differential at
       40 dB of stage gain or more (the ripple_integrator block testbench, run by
       hand outside CI, reads +-0.55 V to
       +-0.67 V at the four corners with CM3 of 8 pF, and +-0.44 V at ff with
       1.62 V and 105 C). The loop corrects 32.1 mV of main-path offset at
       ss_1v62_105 and 37.5 mV at tt_1v80_27 before the channel offset passes
       100 uV, and the main path's own offset is -21.0 to 23.0 mV at three
       sigma at ss_1v62_105, so about 9 mV of reach is left (runs at commit
       b31008d, outside CI, given in Design notes, Path crossover and reach
       with the drawn path).
     - block bench of ripple_integrator; the correction_range row of the
       project's configuration (forced_offset, 15 mV either way, every
       corner, both common modes), worst -25.6 uV at ff_1v62_105 in
       `signoff run signoff/saar_sense.toml` at commit 63e6678 and in CI at
       commit 15a9154
   * - S2
     - A disturbance half a period later reverses the offset shift, so a shift
       that opposes the quiet offset is never seen adding to it.
     - costs a row
     - chop measures the quiet offset as well, and adds the larger of the two
       shifts in the direction of the quiet offset of each sample.
     - chop at every corner; figure offset_uv
   * - L1
     - A part outside the trim span still finished with a code. A part with a
       gain of 21.5 at code 16 predicts a code far below 0, the search clamps
       to code 0, and trim_code returned code 0 at 20.84, 4.2 % high, with no
       error.
     - costs a row
     - trim_code refuses a part whose kept code leaves more than 0.3 % of
       gain error.
     - test_part_just_inside_the_span_keeps_the_end_code,
       test_part_beyond_the_span_is_refused and
       test_prediction_clamps_to_the_end_code; the trim_fsm bench with
       parts beyond both ends of the span and one of 21.5 at code 16
   * - L3
     - Tester samples closer together than the channel's time constant are
       correlated, so a 1 ms reading carries about 26 uV of noise at
       55 nV/rtHz, not the 8.9 uV that trim_code expected. The spread limit
       of four times 8.9 uV refused about a third of the readings of good
       parts taken with two repeats.
     - costs margin, and yield
     - The expected noise of a reading is e_out / sqrt(2 T), with e_out the
       input-referred density times the noise gain of 21. The default of
       trim_code takes the 76.5 nV/rtHz at 1 kHz of the noise bench at
       tt_1v80_27 (a .noise estimate with the choppers static) and T of
       1 ms, about 36 uV.
     - test_reading_noise_follows_density_and_time,
       test_spread_limit_at_the_expected_noise, test_noisy_good_parts_pass,
       test_old_noise_figure_refuses_most_good_parts and
       test_noisy_part_with_a_garbled_reading_is_refused; make model-mc,
       whose reading noise is 41.8 uV from the model's density at
       tt_1v80_27 and which refuses none of its 1,000 samples (commit
       4ba0515)
   * - L2
     - A reading summed from the moment the input settles at the tester
       still holds the tail of the output step. A 0.4 V step with a 1.6 us
       time constant leaves 0.63 mV of missing area in a 1 ms sum, so the
       difference reads 0.32 % low.
     - costs a row
     - Each reading of the on-chip state machine discards 64 samples (32 us)
       after the input or the code changes.
     - the trim_fsm bench, whose channel model settles with the loop's time
       constant and which checks that the machine summed exactly the 2,048
       samples after the 64 it drops
   * - L4
     - Only the leaf cells were to be drawn and checked, so the wiring
       between them (aux gate lines, aux outputs, both phase lines) was never
       drawn or compared. An output chopper with its phases swapped passes
       the DRC and LVS of every leaf, while on silicon the offset loop turns
       positive.
     - blocks the design
     - The drawn block is the cell aux_path, which holds the two choppers,
       aux_ota and ripple_integrator placed and wired. opamp instantiates it,
       and every channel bench simulates its extraction.
     - DRC and LVS of aux_path in signoff/aux_path.toml; the planted layout
       fault output_chopper_phases_swapped
   * - L5
     - A state machine that reads the middle code a second time, where
       trim_code keeps its first reading, disagrees with trim_code in about a
       quarter of the trims, because the two readings of the typical part lie
       14 uV apart.
     - costs a row
     - The middle code keeps its first reading. Only codes within 0 to 31
       that are not read yet are read.
     - the trim_fsm bench against trim_code on the same readings, which also
       fails on a code read twice
   * - M1
     - The open-loop estimate of the tail, (1 - eta f_x / f_n), predicts 1.1 %
       of gain lost 16 us after a step at ff_1v62_105 and 0.37 % at
       ss_1v62_105, where 3.4 % and 1.5 to 1.8 % are measured. In closed loop
       the tail is about delta f_n f_c / (f_c - f_n)^2 of the step, so it grows
       as f_c nears f_n, and matching gm4 to gm5 alone leaves about 6 % at
       ss_1v62_105, because eta spans 0.71 to 0.78.
     - costs a row
     - The main path keeps its gain at ff_1v62_105 (output PMOS at L = 1 um),
       and CM1 and CM2 are a third of their first values, so the loop crosses
       over three times higher above an unchanged doublet (Design notes, Slow
       tail at 1.62 V).
     - the settling row at all five corners and both common modes, 7.4 to
       20.96 us against 30 (CI at commit bdd0896)
   * - M2
     - The corner where the doublet collapses (ff, 1.62 V, 105 C, with f_x / f_n
       of 1.09 against 1.27 to 1.37 elsewhere) was missing from the corner
       table, so a settling row over the four corners of the specification
       would pass a design that needs about 45 us there.
     - costs a row
     - ff_1v62_105 is a corner of the channel configuration, where every row
       without mismatch samples runs. The drawn levels above aux_path run
       there too once they are drawn.
     - settling, transfer, trim and bandwidth at ff_1v62_105 (CI at commit
       bdd0896). The opamp and macro benches are not built yet and stand in
       signoff/pending.
   * - M3
     - A settling rule of 0.01 % of the step cannot be met after a code step,
       which moves OUT by 0.2 to 1 mV, nor at the first level of a run, which
       has no step. With windows of one period against a 6 us tail it accepts
       0.12 % of the step left, four times the reading budget of the trim.
     - costs two rows, or margin
     - Two windows of 20 chopping periods (10 us) must agree within 20 uV at
       OUT after a first wait of three tail time constants, and a level that
       has not settled when its deck ends fails its row.
     - tests of the settled-window measurement, among them a slow drift and a
       waveform that never settles, which must both fail (pytest in CI at
       commit bdd0896); transfer and trim at every corner in the same run
   * - M4
     - The extraction is of capacitance only, so the wiring resistance of the
       gain network is unseen. 1 ohm between the legs is 4.3 uV of offset at
       0 V, and 4 ohm of unequal strap uses the offset margin. The gain of the
       drawn macro was also defined both as a static transfer, which returns
       the schematic's gain for any layout that passes LVS, and as a chopped
       transient.
     - costs the offset margin, and a row that cannot fail
     - Both legs' wiring is drawn as mirror images and read once by a
       resistance extraction of gain_network, within 0.5 ohm of each other.
       macro_transfer is defined once, chopped, with levels read once settled.
     - not built yet: gain_network and the macro are not drawn, and both
       stand in signoff/pending
   * - M5
     - 70 core-minutes for chop is 17.5 s a run against 28 s measured before
       more is drawn, the settling, opamp and macro benches and the DRC, LVS
       and extraction of new cells were left out, and settled readings
       lengthen the trim. The 30 samples are locked, so chop keeps its 240
       runs, and a total of 120 core-minutes cannot hold.
     - blocks CI on 2 cores
     - A budget of 150 core-minutes with every job listed, chop at 21 s a run
       from a shorter deck, range by a coarse sweep and a bisection, and the
       measured figure of every job in the README.
     - the tally of the clean-clone CI run in the README: 118.9 core-minutes
       (CI at commit bdd0896)
