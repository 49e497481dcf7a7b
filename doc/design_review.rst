.. ==============================================================================
.. design_review.rst: review findings and the tests that cover them
.. ==============================================================================

=====================
ilmlock design review
=====================

1. Findings of the plan review
==============================

The plan was reviewed before design work by reviewers who had no part in it.
Each finding is kept below as its failing case, its severity, the fix now in
the design and the test or run that covers it. "Not yet covered" means that
the part or bench that would show it is not built yet, and the finding stands
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An averaged XOR reads the rising plus the falling gap, so a spacing
       pass that moves only rising edges settles at 156.25 - e ps and
       mirrors the error into duty.
     - High
     - The spacing pass steps a phase's rising and falling skews together,
       between a duty pass and a last duty pass.
     - Not yet covered. The trim logic and the divbuf bench are not built.
   * - R2
     - Two gears leave a 20 to 60 ps limit cycle and a 1.5 to 3 LSB
       integral error at the hand-over, so lock is never reached or is
       lost again.
     - High
     - Gears halve Kp and Ki after every three sign changes, the integral
       is loaded with its 16-cycle mean at each step, and the loop latency
       is one cycle.
     - loop_filter Icarus testbench (gear steps, mean load). The loop
       bench prints the gear reached and its project row handover asks for
       64 cycles in the tracking gear at the end. That row stands unmet in
       signoff/pending, because the CI run of the transistor loop ends
       before the tracking gear. The model's relock sweep is not yet
       covered.
   * - R3
     - No fixed fine step meets both the 0.25 MHz LSB and a span over the
       coarse step at every corner.
     - High
     - Coarse step 17.5 MHz, a 4-bit fine-gain trim on fhi set once so the
       span is 1.3 coarse steps.
     - osc bench at three corners, with fg chosen by the fine_cal rule.
   * - R4
     - A locked fine code near either end of the bank saturates on drift
       and forces a band search during relock.
     - High
     - Band choice nearest mid-range, recentring at standby entry, band
       steps only at an end of the bank with hysteresis.
     - Not yet covered. The model relock runs from codes 5 and 122 are not
       built.
   * - R5
     - Restart released from a logic flip-flop varies by about 1.2 ns over
       the corners.
     - High
     - div16 resynchronises the buffered reference edge with two
       flip-flops clocked by ti.
     - restart bench at three corners.
   * - R6
     - A binary fine bank steps backwards at the 63 to 64 carry on about
       41% of dies.
     - High
     - First seven unary groups of 16 units and four binary groups, now 31
       unary groups of 4 units and binary groups of 2 and 1 (P4).
     - osc bench with 8 fixed-seed mismatch samples at typical (rows
       fine_lsb_mismatch and fine_monotonic_mismatch).
   * - R7
     - The trim bench and the loop take far longer than planned.
     - Medium
     - Two-pole XOR averages, one device a group of bank units, one fixed
       maximum step, measured run times.
     - Recorded CPU times of the osc and loop runs, and the CPU time of
       every ngspice run printed by CI.
   * - R8
     - A tracking Kp of 0.5 to 1 LSB gives a bandwidth near 10 MHz.
     - Low
     - Gear steps continue to a tracking gear of about Kp 1/16 LSB.
     - Not yet covered. The model's bandwidth bench is not built.
   * - R9
     - Two free-running dividers can restart with Q leading I.
     - Medium
     - divq is two TSPC latches in one master-slave loop.
     - divq bench from several initial states.
   * - R10
     - Swapping bounds the comparator offset but does not cancel it.
     - Medium
     - The comparator is sized for 3.6 mV at 3 sigma.
     - Not yet covered. The divbuf mismatch samples are not built.
   * - R11
     - With the off node at the supply, a coarse switch sees 2.3 to 2.5 V.
     - Medium
     - The off node is biased near 1.2 V.
     - osc bench prints the largest voltage across any bank device.
   * - R12
     - The decision enters the logic within a nanosecond of the reference
       edge, so the latency is 0 or 1 cycle.
     - Low
     - The logic samples the decision on the falling reference edge.
     - loop_filter Icarus testbench and the loop bench both run with one
       cycle of latency.

2. Cases from the second review
===============================

A second reading of the plan gave five more cases. Each is kept below with
its state in this design. A case marked "waits" concerns a part that is not
built yet, so its rule is written into that part's description in the
datasheet and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - Case
     - Failing case
     - State
     - Rule or run
   * - C1
     - A fine code held near 16 or 111 saturates under the acquisition
       gear during relock, so relock exceeds 1 us.
     - Waits for the model and the wake-up logic
     - Run the relock row from held codes 16 and 111 with both signs of
       drift and phase, and ignore saturation until pull-in ends.
   * - C2
     - freq_count reads the Johnson state one clock-to-output after the
       I and Q levels, so a count can be off by four half-cycles.
     - Open. freq_count is built and chooses between two Johnson indices
       by the phase that its last advance predicts; div16's retimed copy
       made it divide by 17 or 18 at ss and is not installed.
     - Sample a copy of the Johnson state retimed on the falling ti edge,
       selected by the sampled quadrant, and sweep the sampling phase in
       the model.
   * - C3
     - fg is set once, while the varactor step moves with temperature in
       service.
     - Open
     - The osc bench shows a fine gain that spreads about 3.5 to 1 over the
       corners. A calibration carried from one temperature extreme to the
       other is not yet run.
   * - C4
     - The lock flag needs the tracking gear and 64 more cycles, which
       cannot fall within the 1 us relock.
     - Held. The logic bench and the model's settling runs reach the
       tracking gear well over 100 cycles after the restart.
     - Define a clock-ready status at a gear whose edge error is shown to
       stay within 10 ps, and time the relock row to it.
   * - C5
     - Unary groups of 16 units switch 31 units at a boundary, so unit
       mismatch can push a step over 0.25 MHz at the slow top band.
     - Open. The bank is now 31 unary groups of 4 units and binary groups
       of 2 and 1, sized for about 0.1 LSB of boundary sigma.
     - The osc bench samples mismatch at typical only, and samples at the
       slow and fast corners are not run yet.

3. Findings of the first loop review
====================================

The first transistor loop was reviewed by reading its netlists, benches,
logic and logs and by short runs of its blocks. Each finding is kept below
with the fix now in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The loop rows cannot be judged in CI, because a transistor loop
       that ends with 64 tracking cycles needs 45 to 65 CPU minutes a
       corner, and no test imports the loop bench.
     - High
     - The loop bench uses the two-run form at every corner, and the full
       transistor loop is the make target loop-full, run once and
       recorded.
     - The loop bench in the two-run form at every corner in CI;
       tests/test_loop.py imports the bench and runs it against a stub
       model; known-answer tests of the figure routines in
       tests/test_measure.py. The full transistor loop (make loop-full)
       has not completed a run.
   * - L2
     - The 100-cycle run ends before the filter reaches the tracking
       gear, so the lock figure measures acquisition gears.
     - High
     - The settling run lasts until 64 cycles have passed in the tracking
       gear.
     - The settling run stops 65 cycles after the tracking gear (handover
       row, loop.tracking_cycles).
   * - L3
     - The phase step coincides with the restart, so the loop starts from
       the restart residual and the model never sees the same step.
     - High
     - The step is applied a known number of cycles after a settled start
       and the response is measured against the mean before it.
     - The step is applied three cycles after a settled start; known-
       answer tests of the step figures with both signs in
       tests/test_loop.py and tests/test_measure.py; model_agreement row.
   * - L4
     - The preset search alternates between two bands with a fixed 15 MHz
       step guess and clips the fine code silently.
     - Medium
     - The search uses the measured coarse step, keeps the nearer band,
       repeats the choice at the chosen fg and fails outside codes 8 to
       119.
     - tests/test_loop.py preset tests on linear tables with coarse steps
       of 12 and 18 MHz, a band made stale by fg, and failure outside
       codes 8 to 119; preset_error_ppm printed.
   * - L5
     - The reset test samples only after the first load, so registers
       without reset pass.
     - Medium
     - The reset test also samples during reset and on the first edge
       after release.
     - tests/logic/reset_tb.sv samples during reset, on the first edge
       after release and every half cycle; ten planted reset removals in
       tests/test_logic.py, five caught and five listed misses.
   * - L6
     - The bank lines are combinational and glitch by up to 16 LSB in
       gates at a dithered carry.
     - Medium
     - The mapped bank lines are registered, keeping one cycle of loop
       latency.
     - Registered fine_map; fine_map_tb and the planted unregistered
       lines; the logic bench's check that no bank line moves twice in a
       cycle.
   * - L7
     - divq divides up to 4.2 GHz on the schematic at ss, which
       extraction can bring under 3.28 GHz, so band search can run away.
     - High
     - Band search commands no band below the coarse floor set from the
       divider's speed, and the drawn block must divide 3.5 GHz after
       extraction.
     - Logic-bench cases with a divider failing at the top bands and
       floors 6 to 22; the model fit prints the divider's speed and
       coarse floor. The drawn block's row waits for the layout.
   * - L8
     - The StrongARM stalls half-resolved when fb and fbb move during the
       decision, a 4.3 to 5.6 ps dead zone that acts as a hysteresis.
     - High
     - The latch inputs are isolated while it regenerates, and the model
       carries the measured window and latency.
     - bbpd rows bbpd_decision_fine and bbpd_dead_zone at three corners
       and four crossings; the model fits the window and latency at each
       corner.
   * - L9
     - The bbpd bench drives fb and fbb from ideal simultaneous edges,
       while div16 skews them by 73 ps.
     - Medium
     - fb and fbb leave div16 from one node through one output stage, and
       the bbpd bench is driven through a copy of it.
     - fb_skew row of the restart bench at every corner; the bbpd bench
       is driven through div16_output. Not met at the crossing
       ff_125C_1v71 (5.39 ps).
   * - L10
     - The phase-buffer trims do not settle at ss, so the spacing pass is
       no longer a pure delay.
     - High
     - The trimmed nodes settle with a time constant under 50 ps at every
       corner and code.
     - Not yet covered. The phbuf trims belong to the divbuf block, not
       built.
   * - L11
     - The spacing detector's duty lanes are offset by 14 ps.
     - High
     - Both lanes are built and steered alike, and the trim takes the
       midpoint of the codes where the decisions with and without swap
       flip.
     - Not yet covered. phdet is still the first cut (phdet_decision
       pending).
   * - L12
     - The varactor unit sits in the tail of its C-V curve, so the fine
       gain falls 2.6 times at ss and the trim runs out.
     - High
     - The unit is biased where its step follows fg at every corner, and
       fine_cal uses a gain law measured at two fg codes.
     - osc rows at three corners with fg by the two-point rule; fine_span
       met at every corner, band_overlap, fine_lsb and fine_monotonic
       still unmet at ss.
   * - L13
     - The osc bench's table differs from direct runs by more than the
       steps it judges.
     - High
     - Group-edge steps are measured directly in steady state and the
       table's agreement is printed and held.
     - osc_table_error row, unmet at every corner (pending).
   * - L14
     - The tail cascode is in triode at typical and both tail devices at
       ss.
     - High
     - Tail and cascode run in weak inversion and the pair leaves at
       least 0.3 V between vdd and the tail's top.
     - osc_tail_margin row, unmet at ss (pending); the tail is not
       resized yet.
   * - L15
     - The start-up margin on the lowest band is 1.43 at ss.
     - Medium
     - At least 2.5 at ss on the lowest band.
     - osc_startup row, unmet at ss (pending).
   * - L16
     - The fine bank puts 53% of the tank capacitance on each side for 47
       fF of tuning.
     - Medium
     - A unit with more step per fixed capacitance.
     - osc_fine_fixed and osc_tank_q printed; the fixed share is still 43
       to 47%.
   * - L17
     - The slow and fast loops stop on the varactor model's cosh
       overflow.
     - High
     - The cause is mended in the circuit or the deck, not by a looser
       tolerance.
     - Not met. The loop deck now leaves device bypass off. In the
       clean-clone run that followed, the step runs at all three corners
       ran to their ends, but a rerun of the earlier ss_125C_1v71 deck
       without bypass still stopped on the overflow, and so did a signoff
       sim run of the ss step deck with the tail gate's filter, at
       135.4 ns. Bounded well nodes are open (doc/failures.rst 5.7).
   * - L18
     - signoff/pending stated that no loop run had completed while CI had
       measured one.
     - Medium
     - Each pending reason gives the figure of the last run, and a row
       that passes leaves the list.
     - signoff/pending gives the last figure of each unmet row, from the
       CI run of this configuration.
   * - L19
     - The restart bench covers only 300 ps of the 625 ps clk period and
       misses the synchroniser's setup window.
     - Medium
     - The restart bench sweeps 16 phases of the whole period at every
       corner, and the loop prints its restart count.
     - restart bench at 16 phases over the whole clk period at every
       corner (restart_count and restart_residual unmet); the loop prints
       its restart count.

4. Findings of the revised plan review
======================================

The plan revised after the first loop review was read once more. Its
findings are kept below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Started in the tracking gear, the transistor run cannot fail model
       agreement.
     - High
     - The transistor run holds the acquisition gear through the register
       override, steps toward mid-range and fails a correction under half
       the model's.
     - hold_gear = 1 in the transistor step run; rows loop_correction,
       loop_step_sign, loop_fine_direction and model_agreement. The
       swapped-detector fault is aimed at the model's cold_lock row, which
       has no figure once the fit finds the decision reversed.
   * - P2
     - A 1 ps dead zone gives runs of 36 to 38 equal decisions in the
       tracking gear, so lock is never declared.
     - High
     - The detector decides correctly at 0.1 ps either side of its
       threshold, and the settling run drives the transistor bbpd through
       div16's output stage.
     - bbpd_decision_fine at every corner; the settling run drives the
       transistor bbpd through div16_output; lock_detect declares lock in
       the model's cold-lock runs.
   * - P3
     - A span window of 1.1 to 1.5 coarse steps fails at both ends.
     - High
     - The trim target is one coarse step plus 5 MHz, and recentring uses
       2 MHz from either end in LSB by the measured gain.
     - fine_cal rule in the logic and the osc bench (span target the
       larger coarse step to a neighbour plus 5 MHz); recentring and
       relock wait for the standby logic.
   * - P4
     - Three unary bits cannot hold fine_lsb_mismatch.
     - High
     - 31 unary groups of 4 units and binary groups of 2 and 1.
     - Bank of 31 unary groups of 4 units and binary groups of 2 and 1;
       the mismatch rows on this bank are pending.
   * - P5
     - A unit switched between flat regions of its C-V curve gives fg
       nothing to trim.
     - High
     - The unit stays biased where its step follows fg at every corner.
     - The unit's step follows fg at every corner (fine_span met at every
       corner); band_overlap and fine_lsb still unmet at ss.

5. Findings of the corners review
=================================

The landing that brought the logic, the fitted model, the noise budget and
the two-run loop was reviewed block by block, from its netlists, benches,
logic and clean-clone CI logs and from single-corner runs. Its findings are
kept below in the same form. Rows C11 to C22 belong to the loop's
power-up, restart, divider and wake work, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_125C_1v71 a switched code still moves 0.04 to 0.08 MHz
       between 10 and 31 ns after its switch, so the ramp's segments
       misread the steps and the bank rows fail on the bench's own error.
     - High
     - Every table point is measured settled, or from group capacitances
       of driven-tank runs.
     - The osc bench takes each group's capacitance from driven-tank runs and
       checks the table against settled direct runs at the 63 to 64 edge
       (row osc_table_error at every corner).
   * - C2
     - The oscillator bench takes 30 to 34 CPU minutes a corner and 21 to
       30 a mismatch sample, almost half of CI.
     - High
     - Two driven-tank runs (all groups on, all off) give each group's
       capacitance from the first harmonic of its current, and settled
       direct runs anchor the table.
     - The osc bench's CPU time that CI prints. Later direct runs start
       from an earlier run's common mode, driven runs leave out the coil
       and clock buffer, and capacitance is read from each MIM's charge
       (doc/failures.rst 1.31 and 1.32). Eight mismatch samples run at
       every corner (rows fine_lsb_mismatch, fine_monotonic_mismatch and
       their slow and fast corner rows).
   * - C3
     - Mismatch samples 3 and 4 stop at the first time step on the
       varactor model's cosh overflow, from nodesets on the wells.
     - High
     - The wells start from .ic of their operating-point values, and the
       slow loop's stop is found and mended at its cause.
     - Each oscillator run tries three well starts in turn after a cosh stop
       at the first step (doc/failures.rst 1.26), and every mismatch sample
       completes. The loop's transistor run repeats itself with the sparse
       solver after a cosh stop under KLU (doc/failures.rst 5.16), and its
       rows have figures at every corner. Device bypass returns to the
       loop deck 1 ns into the transient, after an operating point solved
       without it, since bypass in the operating point put the bias in a
       low-current state. Rerun so, the step runs moved by at most 0.1 ps
       (doc/failures.rst 5.20).
   * - C4
     - A fine switch leaves a 0.04 to 0.08 MHz drift after its wells have
       settled, which the model lacks.
     - Medium
     - Find the source, then mend it in the circuit or carry it in the
       model.
     - The source was the off coarse bits' weakly tied islands, now tied
       more strongly (doc/failures.rst 1.25). The settling bench and its row
       osc_fine_drift hold the drift after 10 ns within 0.1 LSB.
   * - C5
     - At ss the cascode, not the tail, is in triode (0.089 V across it
       against 0.281 V of saturation voltage on the bottom band).
     - High
     - Tail and cascode wider, toward weak inversion, with the cascode
       gate re-aimed at ss.
     - Tail and cascode at 3600 um, a wider pair and a re-aimed cascode gate
       (doc/failures.rst 1.22). Rows osc_tail_margin and osc_startup.
   * - C6
     - The fine bank is 45% of the tank for a 2.9% range, and a 10% rise
       in swing moves the bank by 0.8 to 2.9 LSB.
     - Medium
     - A later redesign biases the on level across the transition with
       smaller units. Until then the osc bench prints the bank's shift
       for a 10% change in swing.
     - The osc bench prints swing_shift_0_mhz and swing_shift_127_mhz, which
       are not yet converged in the driven run's time step (doc/failures.rst
       1.29), and the fixed share as osc_fine_fixed. The redesign of the unit
       is not done.
   * - C7
     - The tracking gear's bandwidth is a fifth of 2 MHz, and it slips at
       ff under the budget's own noise.
     - High
     - The tracking gear's Kp is set for about 2 MHz at the loop's own
       detector-input jitter, and Ki steps on its own to Kp/64 or less.
     - Not yet covered. The tracking gear keeps Kp 1/16 and Ki 1/256 LSB,
       and the model's tracking record has a noiseless detector.
   * - C8
     - The jitter row's random part comes from a first-order 2 MHz
       high-pass extended below the lowest computed offset.
     - High
     - The budget computes noise down to 10 kHz and passes it through
       \|1-H\|² of the loop's own type-II transfer.
     - Not yet covered. The budget still uses the first-order shape.
   * - C9
     - The step comparison cannot meet 20% even with a perfect model,
       because the two runs start 412 ppm apart at ff and the model uses
       a mean LSB.
     - High
     - The model's base frequency is trimmed to the transistor run's
       feedback period, its local LSB and settling come from settled runs
       at the settled code ±8 LSB, and each response has its own pre-step
       drift removed.
     - The loop bench trims the model's base to the transistor run's first
       feedback period, takes the local LSB and settling from two settled
       runs at the settled code ±8 LSB, and removes each response's own
       pre-step line (row model_agreement at every corner). The model's fb
       edge no longer falls between time steps, and its step run takes
       10 ps steps, so the starting frequencies differ by 2.4 to 6.2 ppm
       against the 20 ppm of row model_start_frequency, and the model
       agrees within 1.3 to 5.6% of the step in the clean-clone run
       (doc/failures.rst 5.23).
   * - C10
     - The loop bench repeats and pads its work (a restart probe, an 80 ns
       reset hold, a fit that reruns the model bench's divider search).
     - Medium
     - One transistor run with reset released near 20 ns and the step
       applied inside the run, one fit without the divider search.
     - One transistor run of 170 ns with reset released at 20 ns and the
       reference moved by alter inside it (doc/failures.rst 5.15), and a
       fit from the oscillator bench's method without the divider search.
       Device bypass returns after the operating point, and the local fit
       runs beside the transistor run. The loop bench is still over its 15
       CPU minutes, and bench.cpu stands in signoff/pending.
   * - C11
     - The restart residual is a full clock period of sawtooth, so no
       count meets ±400 ps.
     - High
     - div16 captures on all four tap phases (see C20), with its count
       centred.
     - Not yet covered. restart_count and restart_residual stand in
       signoff/pending.
   * - C12
     - freq_count decodes a retimed state that div16 does not have.
     - High
     - The state is retimed on the rising tqb edge from the spare qb tap,
       decoded with tq and tib, and counts run 256 cycles.
     - Not yet covered. case.freq_count_retime stands in signoff/pending.
   * - C13
     - div16 has no speed margin at ss (divides by 17 at a 530 ps clk
       period).
     - High
     - Faster stages, dividing by 16 at a 457 ps clk period at every
       corner on the schematic.
     - Not yet covered.
   * - C14
     - The divider's speed row assumes a kind extraction factor and
       checks divq alone.
     - High
     - The schematic chain divides at 4.4 GHz at every corner, and the
       drawn block's locked row judges the extracted speed.
     - Not yet covered. divq_speed still asks 4.1 GHz of ckbuf and divq.
   * - C15
     - Band search and calibration run before the DCO starts, and a
       failure is final.
     - High
     - A switch across the tail filter's resistor while the bias
       settles, a clock-present check before search, and a bounded retry.
     - Not yet covered. case.tail_filter_powerup stands in
       signoff/pending.
   * - C16
     - A loop whose lock point lies past the bank's ends stays in
       acquisition without a flag.
     - Medium
     - An integral held at an end takes a band step of the measured
       coarse step, and a timeout raises the failure flag.
     - Not yet covered.
   * - C17
     - Relock has no margin, and the lock flag cannot be the clock-ready
       status.
     - High
     - Wake starts in gear 0 with the held integral, near-end codes are
       recentred before standby, and clock-ready is raised at the gear
       and cycle count that the model shows to hold ±10 ps.
     - Not yet covered. case.lock_flag_relock stands in signoff/pending.
   * - C18
     - Ten planted functional faults pass the logic bench.
     - Medium
     - Bench checks of sign changes per gear, the integral at each step,
       a refused lock, a frequency-only loss and the chosen band, and unit
       benches for four modules.
     - Not yet covered.
   * - C19
     - Waking in gear 0 clips at the bank's end for a held code near an
       end.
     - High
     - The wake gear, or a cap on Kp, follows the held code's room to the
       nearer end.
     - Not yet covered. Waits for the standby logic.
   * - C20
     - A half-period restart grid cannot be centred within ±300 ps.
     - High
     - Capture on all four tap phases (a 156 ps grid), with the release
       and output select from one resolved capture.
     - Not yet covered.
   * - C21
     - The CI budget did not close (43 CPU minutes a corner of mismatch
       samples, a 12-minute transistor run, no share for the drawn block).
     - Medium
     - A budget that counts every CI job with every core busy, about 200
       CPU minutes, and the 64-phase restart sweep as a make target.
     - CI prints the CPU time of every ngspice run. The noise, model and loop
       benches are still over their shares, listed as bench.cpu in
       signoff/pending.
   * - C22
     - Wake cannot see the DCO start, because div16 is held in reset.
     - Medium
     - div16 is released as the tail turns on, two clock-present samples
       follow, then the restart is armed.
     - Not yet covered. Waits for the standby logic.

6. Findings of the CI-time review
=================================

The landings that measured the bank by group capacitance, widened the tail,
and brought the settling run, the one-run loop bench and the fair
comparison were reviewed by block (oscillator, loop and model, noise and
budget), from their cells, benches, tests and the logs of a clean-clone CI
run, and from a few transistor decks of their own. A second reading of the
fixes added rows D17 to D22. The findings are kept below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The start-up margin counts the pair's gm twice, since a
       cross-coupled device adds (gds - gm)/4 to the differential
       admittance, not (gds - gm)/2. The true margin at ss was 1.68.
     - High
     - The margin is (gm/4) / (G + gds/4), with the tail-on sweep's own
       margin printed beside it. The NMOS pair is 1.5 times wider and the
       tail runs 66 units. The margin of 2.5 at ss stays out of reach after
       five recorded attempts, since the coil takes 5.56 of the tank's
       6.54 mS there (doc/failures.rst 1.40).
     - Known-answer tests of a cross-coupled pair's admittance and the
       planted /2 form in tests/mutants. osc_startup at every corner,
       unmet at ss and listed in signoff/pending.
   * - D2
     - fhi passes the reference's noise to the fine bank unfiltered
       (77 nV/rtHz at 1 MHz at ff), and at fine 64 the tank moves about
       155 MHz per volt of fhi, about -101.7 dBc/Hz at 1 MHz from fhi
       alone. .noise at held bias points does not see this path.
     - High
     - The follower's gate takes fin through a 1 Mohm high poly resistor
       and 21 pF of MIM (D17). The kick run draws 200 µA from fhi for its
       gain K, a third .noise at each bias point reads fhi's noise, and
       the budget adds K^2 S_v/(2 f^2) as the fhi group.
     - phase_noise at every corner with the fhi group counted, and the
       noise bench's fhi figures. Known answers and planted faults of the
       group in tests/mutants.
   * - D3
     - model_agreement compares a model trimmed to the transistor run,
       so a model bench whose LSB is off by 2 still agrees.
     - High
     - The model bench's model is compared as fitted, and the fitted
       table is judged against the settled local runs by two rows of its
       own. A model with twice its LSB must read over 20%.
     - model_agreement on the fitted model untrimmed, model_agreement_double_lsb,
       table_lsb_ratio and table_frequency at every corner, with known
       answers and planted faults of the new figures in tests/mutants.
       table_frequency misses at tt (doc/failures.rst 5.27).
   * - D4
     - The transistor run starts 161, -51 and +536 ppm off frequency, and
       its start row compares it with the same trimmed model.
     - High
     - The local fit sets the transistor run's starting code, and the
       start is judged against the reference at 20 ppm.
     - model_start_frequency against the reference at every corner. It
       misses by about 1 LSB, the gap between the local fit's deck and
       the whole loop at the same code (doc/failures.rst 5.26).
   * - D5
     - With the present tracking gear the jitter row has no
       self-consistent figure at ff through the loop's own type-II
       transfer.
     - High
     - The budget solves for the detector-input jitter and prints plainly
       where no solution exists, and the tracking gear is set for about
       2 MHz after D2 is mended.
     - Not yet covered. The jitter row still uses a first-order 2 MHz
       high-pass.
   * - D6
     - Known-answer asserts on values in seconds and A^2/Hz cannot fail,
       since pytest.approx keeps a 1e-12 absolute floor. A sqrt 2 error,
       a doubled jitter and a reversed source all pass.
     - High
     - Every approx on a value under 1e-9 carries abs=0 or compares in
       ps, fF or dB, and tests/conftest.py refuses one that does not. A
       deck test reads the kick and step sources' directions and the 0.5
       factors.
     - The approx guard and its own tests, and the review's mutants as
       patches applied to copies by tests/test_mutants.py, each caught.
   * - D7
     - Device bypass set inside the paused loop run never takes effect,
       so the bypass rate and its record are not measurements with bypass.
     - Medium
     - The operating point is solved in a run of its own, and the
       transient starts from its voltages under .options bypass=1, with
       one pair of runs compared.
     - The two-run transistor deck and its tests. The pair of runs at tt
       ran the DCO 46 ppm fast with bypass and saved 13% of CPU, so
       bypass stays off (doc/failures.rst 5.25).
   * - D8
     - The loop bench's CPU share was set on a rate that was never
       measured.
     - Medium
     - The shares of the plan's CPU table are set on measured rates, and
       the loop bench's dependent runs are chained.
     - CI prints the CPU time of every ngspice run. The loop bench stays
       over its share, listed as bench.cpu in signoff/pending.
   * - D9
     - The swapped-detector fault is caught by a guard before any loop
       runs, and a real fb and fbb swap at the top level passes every
       model row.
     - Medium
     - Cold lock runs with the fitted polarity and lock_time decides, and
       the settling run and the detector fit take their connection from
       the top netlist.
     - The planted faults bbpd_swapped and top_swap, each failing
       cold_lock through the model bench's own cold lock at every corner,
       and known answers of the wiring reader in tests/test_wiring.py
       (doc/failures.rst 5.29).
   * - D10
     - The table's fine gain reads 15 to 18% high at ff against settled
       runs, unseen by the absolute osc_table_error row.
     - Medium
     - Settled runs at fine 0 and 127 on the searched band at fg 4 and 12
       scale the fine weights, and fine_cal chooses fg on the scaled spans.
       The gap was the on units' loss, which the driven runs do not see
       (doc/failures.rst 1.33).
     - osc_table_error_pct (at most 5%) at every corner. case.fine_span_direct
       is closed.
   * - D11
     - The 1 dB phase-noise margin at ff is set by the tail's bias path
       (the tail filter's triode devices and the unfiltered cascode gate).
     - Medium
     - 80 pF of MIM on the tail gate. A capacitor from the cascode gate
       to vdd sits behind the sleep gate's few kOhm, filtered nothing at
       1 MHz and left a slow drift, so it is not kept (doc/failures.rst
       1.42 and 1.45). The tail devices' own channel noise keeps the tail
       group over the pair's at ff (doc/failures.rst 1.41).
     - The noise bench's groups at every corner. The tail group over the
       pair's at ff stands as case.tail_noise_ff in signoff/pending.
   * - D12
     - The power-up figures are stale, and a switch across the tail
       filter alone cannot meet the sequencer's bias wait.
     - Medium
     - A bias wait of about 1 µs in the cold-lock budget, or a strong
       temporary sink, and a bench from a supply ramp.
     - Not yet covered. case.tail_filter_powerup stands in
       signoff/pending.
   * - D13
     - The model's jitter transfer reads about -40 dB at 0.5 MHz at every
       corner, though both gains exceed the tone's slope.
     - Medium
     - The cause is found with the bandwidth run of the 2 MHz tracking
       gear.
     - Not yet covered.
   * - D14
     - The datasheet's bank table kept figures from before the fine_cal
       fix, and at ff the off coarse bits' ties see 1.93 V from gate to
       tank.
     - Low
     - The datasheet's bank table is regenerated from one clean-clone run.
       The osc bench prints the largest voltage on each class of bank
       device, and the cell gives the ff figures, the 1.89 V supply plus
       the tank's trough, under the model's 1.95 V.
     - The osc bench's bank_vmax figures at every corner.
   * - D15
     - The poly-resistor noise row is half wrong. res_high_po carries
       4kTR in .noise, res_xhigh_po only its end resistors, and the
       cascode gate's filter resistor measures 516 kOhm, not 400.
     - Low
     - The cascode gate's filter resistor is a high poly resistor
       (514 kOhm at tt), whose noise .noise carries. Only the fine bank's
       well resistors stay extra-high poly, with a by-hand estimate.
     - case.poly_resistor_noise names them in signoff/pending.
   * - D16
     - The datasheet said the noise bench takes 16 bias points. It takes
       8.
     - Low
     - The datasheet gives 8.
     - Datasheet section 5.2.
   * - D17
     - fhi cannot itself be the filtered node, since it supplies the
       wells' switching charge, and fg steps outside calibration too.
     - High
     - The filter sits at the follower's gate, fhi keeps its follower, and
       a switch on the logic's fast line bypasses the resistor from reset
       until 256 reference cycles after the load edge, with a dummy that
       takes back its charge.
     - The noise bench's fhi noise at every corner, the logic bench's and
       Icarus checks of fast, and cold_lock in the model bench.
   * - D18
     - The untrimmed comparison mostly measures frequency, and a figure
       taken across a sign change hangs on its cycle.
     - High
     - Each run starts at its own in-lock code with the first edge error
       about 15 ps off zero, and the figure stays the largest difference
       over ten cycles of a 100 ps step.
     - model_agreement at every corner, each run started 15 ps off its
       fitted balance point at its own code.
   * - D19
     - The loop bench's chain does not fit 17 minutes of wall time.
     - High
     - The local fit is centred on the fitted table's code so it runs
       beside the settling run, the loop's share is 28 CPU minutes a
       corner and its chain 20 minutes of wall time.
     - The local fit and transistor run chain in a worker beside the
       settling run, and the bench prints the chain's wall time. CI
       prints the CPU time of every run, and bench.cpu lists the chain
       and the benches over their shares (doc/failures.rst 5.28).
   * - D20
     - The fault through cold lock costs the failing run's full length.
     - Medium
     - Accepted as the cost of a catch through the model, until the
       acquisition timeout ends a failing run at the failure flag.
     - Not yet covered. Each detector fault runs cold lock to its stop,
       19 to 21 µs, about 400 CPU s a corner with its fit.
   * - D21
     - One period sees one integer code, so a 20 ppm start row can fail
       on quantisation.
     - Medium
     - The start row judges the mean feedback frequency over the
       pre-step cycles with the modulator running.
     - model_start_frequency. In the acquisition gear each decision moves
       the bank 16 LSB one cycle later, so the figure takes the pre-step
       cycles on the start code alone, and half an LSB of quantisation
       stays in it (doc/failures.rst 5.26).
   * - D22
     - The cold-lock budget counted three counts of 256 cycles, but
       fine_cal makes six.
     - Low
     - The cold-lock table carries fine_cal's real counts, about 10 µs.
     - Not yet covered. The cold-lock row does not yet include the real
       bias wait.

7. Cases found by later runs
============================

Cases found after the reviews by later runs are kept below in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The banks top out at 3.2669 GHz at ff_125C_1v89, a corner that no
       bench ran.
     - Low
     - None kept. Three attempts met both band ends but worsened listed
       loop rows (doc/failures.rst 1.46).
     - The band rows of make crossings, and crossings.band_high in
       signoff/pending.
   * - E2
     - Reset released soon after power-up, or drift past the fine range,
       leaves the loop unlocked until the next reset.
     - Medium
     - Not built. The datasheet states both limits.
     - case.tail_filter_powerup and logic.standby in signoff/pending.
