.. ---------------------------------------------------------------------------
.. design_review.rst   faults found in the plan and the runs covering them
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below gives the
failing case, its severity, the fix taken into the design, and the test or run that covers it. "Not yet
run" marks a case whose covering run does not exist yet.

1. First review
---------------

The table lists the first review's findings R1 to R13.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An arbiter flop clocked by the fast ring samples the slow ring's level and sees the interval modulo
       the ring period, so calibration reads a few counts instead of about a hundred.
     - blocks TDC rows and lock
     - Lap pairing: the conversion ends at the first lap whose fast-ring edge precedes the slow-ring edge of
       the same lap index, so N = ceil(interval/step) over the whole period. The compare of the two lap
       counts waits until the slow-lap count has rippled to rest (design notes, Vernier TDC).
     - tdc bench sweep from 0.4 to 2.5 ns at every corner (reversals, range_ps), with one interval of
       seven slow laps for the lap count's longest ripple; loop bench transistor run
   * - R2
     - A two-stage receiver and a driver into 100 fF make the fixed path 300 ps at ss_hot, so at 533 MHz
       the master at its minimum code exceeds T/2 and acquisition never ends.
     - blocks lock at corners
     - One-stage slave branch, out_drv as one stage into the pin of the fan-out-of-four buffer, segment
       minimum of one entry and one return NAND.
     - not yet run as one run; the clock-path bench (160.8 ps) and the segment bench's minimum
       (240.0 ps) at ss_hot and 533 MHz add up to 400.8 ps against 440 ps (schematic)
   * - R3
     - The receiver copy in path_rep sees a sharp internal edge while the real receiver sees the slower
       pin edge, so CLK90 is late by about 24 ps.
     - static error margin
     - Still open. The network that was to copy the pin edge delays the replica more than the edge
       error it removes (case S3), so path_rep now copies out_drv, the pin load and the receiver only.
     - clock-path bench: replica 19.0 ps (tt) and 24.3 ps (ss_hot) faster than the slave's fixed path
       (schematic, 533 MHz); the run at CLK edges of 50 and 150 ps is not yet run
   * - R4
     - A one-hot coarse code sampled mid-flight stores no entry, the line stops and is never clocked again.
     - blocks glitch-free output and lock
     - Coarse code stored as 3 binary bits and decoded after the register, registers reset to the minimum
       code, a failed conversion sets LOL and restarts acquisition.
     - logic bench cases done_lost and overflow (LOL from the failed conversion, COARSE again);
       ``make review-r4`` at tt: the fine sweep gave no runt, the coarse sweep gave 2 runt output
       pulses near its capture edge (listed in the open items)
   * - R5
     - Codes clocked from the logic's clock reach the segments 1.1 to 1.6 ns after the clock edge, near a
       segment's capture edge at some frequency between 400 and 533 MHz.
     - blocks glitch-free output
     - code_rt retimes the bus on the CLK-domain clock through a clock gate, settling within 450 ps.
     - ``make review-r5`` (glitch bench from 400 to 533 MHz at tt and ss_hot): only the 400 MHz points
       at tt and ss_hot run so far, 0 runts each (schematic)
   * - R6
     - At ss_hot a segment holds the next rising edge while its output falls, so stepping the entry point
       at the output edge cuts a runt.
     - blocks glitch-free output
     - Coarse code captured on the segment's input falling edge, fine code on its output falling edge.
     - glitch bench at 533 MHz by hand (coarse 1 to 7 and 7 back to 4, one step a copy): 0 runts at tt
       and ff_cold, 3 at ss_hot, where plain coarse steps up stretch CLK90's 52.7 % low phase past 60 %
       with no pulse cut (schematic); the bench is not yet in the sign-off run
   * - R7
     - The loop rests anywhere in a three-count dead zone, so a 16 ps step costs 30 to 34 ps of static error.
     - static error margin
     - Calibration accepts only steps of 8 to 11 ps.
     - not yet run (model sweep across one TDC bin; loop at the largest accepted trim)
   * - R8
     - With N_ref re-measured rarely, a frequency step or drift in HOLD leaves LOCK high while CLK90 is off.
     - wrong LOCK flag
     - Every locked update slot measures N_ref and N_mst, and LOL is set when N_ref moves.
     - logic bench cases frequency_step (533 to 400 MHz while locked) and hold_drift (delays 7.5 %
       longer during HOLD, N_ref measured first on leaving it)
   * - R9
     - The self-test's forced errors set LOL and saturate a code, so PASS is never set.
     - wrong flag on self-test
     - Self-test suspends LOL and reports through PASS only.
     - logic bench cases selftest_lock (from lock) and selftest_top (master at coarse 7, fine 15):
       LOL low, PASS high, master code up then down
   * - R10
     - With the 2.5 ns reset value of PERIOD at 533 MHz, calibration picks a step under 8 ps.
     - blocks the TDC step row at 533 MHz
     - PERIOD must be within 5 % before calibration, and a write to it restarts calibration.
     - logic bench case writing PERIOD mid-operation; the loop bench writes PERIOD first
   * - R11
     - Segment code registers clocked every cycle cost 0.69 mW.
     - tracking power at risk
     - Segment registers and code_rt capture only on cycles with a code write, through the kit's clock gate.
     - not yet run (power bench)
   * - R12
     - A closed loop on transistors costs about an hour per simulated microsecond.
     - blocks lock evidence at corners
     - The settling run starts about one coarse step from lock, and the loop bench prints its CPU time.
     - loop bench (cpu_s)
   * - R13
     - Plain CMOS moves CLK90 by 42 ps peak to peak for the 20 mV supply ripple.
     - blocks ripple jitter
     - rppd and MOS-capacitor filter on each segment's supply.
     - ripple bench in the sign-off run, every corner at 400 and 533 MHz: 15.9 to 23.8 ps peak to peak,
       worst at tt and 400 MHz (schematic)

2. Second review
----------------

The second review read the plan and the specification again and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 20 mV, 20 MHz supply ripple moves the unfiltered TDC rings by about 3 %, so successive N_ref
       readings differ by several counts and LOL is set again and again.
     - false loss of lock
     - Confirmed, not fixed yet. 20 mV moves the slow ring's period by 3.1 to 3.7 % and the step by 2.2 %
       (schematic, every corner), full N_ref conversions on the transistor converter at tt read 128 to
       138 against 133, and the model sets LOL at every corner and both frequencies. A filter of about
       100 Ω and 400 pF on the converter's supply removes it in the model. A wider N_ref tolerance
       alone would miss R8's drift at tt.
     - ``make review-s1`` (supply deck, transistor N_ref conversions at tt, model's locked runs)
   * - S2
     - LOCK rises while the slave is still near its reset code, about 310 ps early.
     - wrong LOCK flag, lock time
     - LOCK requires the slave code to equal the settled master code, and the slave steps every logic cycle
       before LOCK.
     - logic bench lock cases, which check CLK90 when LOCK rises
   * - S3
     - The edge-shaping network in path_rep delays the replica by about 50 ps that the slave path does not
       have, so CLK90 is 50 ps early and at 533 MHz and ss_hot the segment would need less than its minimum.
     - blocks static error and lock at corners
     - The network is removed from path_rep. Its residual is the edge error of R3, about 19 ps a replica
       at tt, which makes CLK90 about that much late.
     - clock-path bench rep_offset_ps; the loop bench's static_error_ps once the loop settles
   * - S4
     - With out_drv inverting, the slave segment runs on the inverted clock, so its fine code is captured
       while the code bus can still change.
     - wrong stored code
     - Every clock net's polarity is fixed: clk_t has the slave segment input's polarity, code_rt switches
       on the opposite edge, and the TDC times the falling segment edge that makes CLK90's rise.
     - not yet run (glitch bench at ss_hot, 533 MHz)

3. Review of the first loop
---------------------------

The first loop's blocks, benches and open items were read again as at a design review, and the plan was
revised. The table lists those findings, L1 to L14.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A loop run from reset runs calibration, acquisition and tracking on about 2,600 PSP devices while
       the rings run, hours of CPU, so no lock can be shown within a bench's time.
     - blocks every lock row
     - Warm start (CTRL.WARM) restores trim, N_ref, STEP and both codes. The lock rows come from two runs
       of the loop bench, a settling run with the TDC's rings, arbiter and counter fitted at the corner,
       and a run of every block on transistors that shows one conversion and its correction.
     - loop bench at 400 and 533 MHz, every corner, each run printing its CPU time
   * - L2
     - path_rep is 19 to 24 ps faster than the slave's fixed path, which takes the replica's share of the
       static-error budget.
     - static error margin
     - Not fixed yet.
     - not yet run (clock-path bench at every corner, CLK edges of 50 and 150 ps)
   * - L3
     - One fine step moves both master segments, 1.5 to 3.2 counts, wider than the three-count dead zone
       at ss_hot, so the code can cycle between two fine codes.
     - blocks lock at ss_hot
     - One master segment's fine code moves per update, in turn, and both take two steps while |e| exceeds
       8 counts. The two master codes never differ by more than one LSB, and the slave copies the lower.
     - logic bench cases limit_cycle, lsb_counts_1 and lsb_counts_2; model tests; loop bench settling
       runs
   * - L4
     - The code-change sweep across the capture edges gave 2 runt output pulses at tt.
     - blocks glitch-free output
     - Not fixed yet. The cause is the coarse register resolving late when a binary word changes all
       three bits inside its setup window, so it stores a third word (design notes, section 13). A
       Gray-coded coarse word in the decoder and on the bus removed both runts in a trial copy. Pulse
       latches had removed them too but lost the fine span at ss_hot, and were taken out again.
     - ``make review-r4`` at tt: 2 runts with the flip-flops, none with the pulse latches or the
       Gray-coded trial copy
   * - L5
     - At 533 MHz and ss_hot a segment above coarse 5 captures its fine code after the next bus change.
     - wrong stored code
     - Not fixed yet. code_rt does not hold a word for two CLK cycles. The glitch bench at ss_hot and
       533 MHz writes a word every two clk_q cycles up to 7/15 and read every word back as written.
     - glitch bench at ss_hot and 533 MHz (wrong_words)
   * - L6
     - At ss_hot the converter's done is still high 3 ns after arm falls, so the tdc bench stops there.
     - blocks TDC rows at ss_hot
     - See M13.
     - tdc bench at ss_hot
   * - L7
     - The benches together pass CI's time limit.
     - blocks every landing
     - Every bench prints its CPU time. The loop bench still passes its 80 minutes at tt, and the
       segments' registers are still kit flip-flops.
     - CI's time at each landing
   * - L8
     - A warm start without the coarse step in counts sets LOL at the first locked slot with e = +1.
     - blocks every lock row
     - STEP is a warm-start register.
     - logic bench case warm_rest_plus_one
   * - L9
     - Ten clk_q cycles cannot hold the register writes, one conversion and its code write.
     - no lock evidence
     - The transistor run lasts from reset to the code write that follows its first conversion, with the
       master at least three counts outside the dead zone, long at 400 MHz and short at 533 MHz.
     - loop bench transistor run
   * - L10
     - Acting only on two successive errors of one sign lets the code hunt at ss_hot.
     - lock at ss_hot, lock time
     - Not taken; see L3.
     - logic bench case limit_cycle
   * - L11
     - A settling run of four locked slots costs about an hour.
     - blocks every landing
     - The settling run pauses at LOCK's rise and runs on for the first locked slot only, and the fitted
       converter answers 1 ns after the stop.
     - loop bench settling run, cpu figures
   * - L12
     - A warm start trusts its presets, so N_ref saved at another frequency or a master a period long
       gives a false lock.
     - wrong LOCK, false lock
     - LOCK waits for an N_ref conversion within one count of the preset and a lead conversion within a
       coarse step of half the master. Any failure, or an N_ref preset outside the calibration window,
       falls back to calibration.
     - logic bench cases warm_other_frequency, warm_period_long and warm_outside_window
   * - L13
     - At a 50 ps maximum step the transistor converter stops after a few laps and reads wrong counts.
     - blocks the transistor run
     - Step forcing: two quadrature sines of period T_fast/10 on capacitors of their own, gated from arm
       to done by sources that sense those levels and load nothing of the core, make trap step at most
       about T_fast/70 while the converter works. The run fails when its largest step while the rings
       ran is over T_fast/60: 3.95 ps against 4.69 ps in the transistor run at tt and 533 MHz (run by
       hand); a period of T_fast/9 gave 4.63 ps, too close. Breakpoints every T_fast/24 had let a step
       of 6.27 ps through.
     - loop bench transistor run (transistor_max_step_ps)
   * - L14
     - Calibration's window ignores the converter's offset of about 12 counts, so it can accept steps up
       to 12.8 ps.
     - static error margin
     - Calibration converts the next clk_t edge once at its first trim and takes 2 N_ref - N_T as the
       offset, which it subtracts before the window compare and keeps in the OFFSET register.
     - logic bench cases cal_offset (offset 12, OFFSET read 13, true step 9.59 ps) and
       cal_offset_slow_ring (offset 20 with a 430 ps slow ring)

4. Review of the corner work
----------------------------

The second landing was reviewed with a whole CI run of a clean clone. The table lists its findings M1 to
M15.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The loop bench took 6,648 s of CPU at tt and 400 MHz against a line of 50 minutes, and the
       corners would take CI past its time limit.
     - blocks every landing
     - Window conversions in TRACK, both runs started from their preset state (the co-simulation wrapper
       loads the logic's registers at the reset release), and compact segment registers.
     - loop bench cpu_s at tt; CPU table in the README
   * - M2
     - The loop bench tables its lock point, start codes, N_ref and coarse-step presets.
     - false failures at every corner
     - The loop bench fits the model at its corner and takes the lock point of both master segments, N_ref,
       OFFSET, STEP, SPAN and the start code from the model's prediction, and the settling run must lock
       within one fine code of it. Both runs are made at every corner and frequency. The model takes D
       from the fit's window conversions, because with D fixed at 400 ps its N_ref at ss_hot came out 18
       counts above the converter's, and the warm start fell back to calibration. STEP and SPAN come from
       the master line in place at COARSE's own codes, because the segment bench's load gave SPAN 13
       where the line reads 8 at ss_hot and 533 MHz, and the presets then set too narrow a zone.
     - loop bench at every corner and both frequencies
   * - M3
     - Reversals were judged on sweeps of 50 ps spacing, about five counts.
     - row unproven
     - Reversals are judged on a sweep of half a count either side of the window delay, and the counter
       alone is clocked through its whole range. The sweep across the whole TRACK window, the slow-lap
       count's 7-to-8 ripple and the full period are ``make review-r1``, which has not been run.
     - tdc bench at every corner (partly)
   * - M4
     - CLK90's falling edge sits about 100 ps off at ss_hot and 400 MHz.
     - data eye on the falling edge
     - Not fixed yet. The loop bench prints fall_error_ps from the same cycles as static_error_ps.
     - loop bench fall_error_ps at tt
   * - M5
     - Plain coarse steps of the slave made 3 runts at ss_hot and 533 MHz, and the glitch bench was not in
       the sign-off run.
     - glitch-free output
     - The slave moves toward the lower master code by at most two fine LSBs an update and never takes a
       plain coarse step. The glitch bench's words follow that rule through every carry and borrow, and
       gave 0 runts at every corner and both frequencies (signoff sim, schematic).
     - glitch bench in CI; logic bench cases slave_climb and slave_bounded
   * - M6
     - The model's segment table came from the segment bench's load and disagreed with the loop by 80 %.
     - model agreement
     - The model bench measures the master line in place along codes near its predicted lock point, and
       at COARSE's three codes (0/8, 1/8 and 1/15 on both segments), onto which it moves rows 0 and 1
       of its table.
     - model bench; loop bench model_error_pct at tt
   * - M7
     - slave_mismatch is 21.6 ps at 3σ, with σ(segment) of 4.5 ps against 3.0 ps.
     - row missed
     - Not fixed yet. With the segment registers' reset state as a nodeset and div4 held in one count
       state for the operating point, all 30 samples run, and give 25.0 ps at 3σ with the mean
       (σ 6.74 ps, signoff sim, schematic).
     - mismatch bench, 30 samples
   * - M8
     - A lead or self-test check made as a window conversion misses its stop and reads as a large lag.
     - PASS and warm start fail on good parts
     - Those conversions stay full conversions, and a window count above N_ref less the offset is a missed
       stop, a failed conversion.
     - logic bench cases missed_stop, selftest_lock, selftest_top and warm_lock
   * - M9
     - From a four-count start, one count of quantisation is 25 % of model_error_pct.
     - model agreement
     - The settling run starts ten counts or more outside the dead zone, and the bench gives no
       model_error_pct when its first error lies nearer. The settling run is compared in ps, the mean of
       mst less clk_c over each master conversion read from the run's waveforms against the model's
       line at the same codes, and the count comparison is printed beside it.
     - loop bench model_error_pct
   * - M10
     - A fine carry to a fixed fine code leaves the master segments up to 65 ps apart at ss_hot.
     - static error after a carry
     - COARSE converts once more at fine 15, which with STEP gives SPAN, the LSBs per coarse step. A carry
       goes to fine 16 - SPAN and a borrow to SPAN - 1, in the master and in the slave.
     - logic bench cases carry_128, carry_165, borrow_128 and borrow_165; model tests
   * - M11
     - A duty corrector after the slave costs range or static error.
     - lock range or static error
     - No corrector is added.
     - loop bench fall_error_ps
   * - M12
     - N_wr has no register, so a warm start with no window reference reads a large error.
     - LOL on every warm start
     - Every entry into TRACK makes a window reference conversion before its first master conversion.
     - logic bench cases warm_without_n_wr, warm_stale_n_wr and reference_cadence
   * - M13
     - At ss_hot done falls 2.97 ns after arm, past the benches' own 3 ns check.
     - blocks every ss_hot figure of the converter
     - The benches judge readiness as the protocol needs it, done low before the earliest next arm, one
       clk_q cycle at 533 MHz after arm falls, and print the time.
     - tdc bench and the loop and model benches' converter fit at ss_hot
   * - M14
     - CI's verdict depended on load: 10 to 15 ngspice processes shared 8 cores and the ripple bench
       passed its minutes.
     - a green landing can fail the next CI
     - Every bench runs one ngspice process at a time, so .ci/run gives signoff every core, and every
       bench's minutes are at least twice its CPU in CI.
     - CI's CPU table in the README
   * - M15
     - One segment's fine step in the loop is about 14 ps at tt, so a fixed two-count dead zone cycles at
       ss_hot.
     - limit cycle at ss_hot
     - The zone is two counts wide (e of 0 or +1) while a segment LSB, STEP / (2 SPAN), is at most 1.6
       counts, and three counts (-1 to +1) above that. The loop bench's presets first came from the
       segment bench's load and set two counts at ss_hot and 533 MHz, where the run hunted. From the line
       in place they set three, and that run locked.
     - logic bench cases lsb_counts_1 and lsb_counts_2; model tests

5. Review of the lock evidence
------------------------------

The third landing of the lock-evidence work was reviewed with its netlists, benches and a whole CI run of a
clean clone. The table lists its findings N1 to N8 with the runs of the matched-edges work. Figures are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - At lock the master's fall sat 21 ps (tt, 533 MHz) and 30 ps (ss_hot, 533 MHz) after clk_c's while
       the window count read e of -1 to +1, because clk_c came from a weak, long stage and mst from
       path_rep's strong receiver copy, and the converter's stop legs follow their input edge.
     - static_error margin, model_agreement
     - clk_t and clk_c end in copies of the slave receiver stage, and clk_c carries a parked entry stage
       (dl_entry, every select low) as mst does, so every stop leg sees the same edge. clk_c's time is set
       by the phase split ahead of its last stage. The clock-path bench drives the converter's legs from
       the core's own drivers and gives mst less clk_c of -1.70 ps at tt and 2.24 ps at ss_hot (schematic,
       533 MHz); its ff_cold deck finds no operating point yet.
     - benches/clkpath.py at tt and ss_hot; the loop bench's settling runs in CI for mst less clk_c at
       lock; ff_cold not yet run (stop_input_skew)
   * - N2
     - path_rep was 19 to 24 ps faster than the slave's fixed path, and mst drove only the converter while
       lead and the slave receiver each drove a segment input.
     - static_error margin, slave_mismatch mean
     - mst drives a parked dl_entry, the segment's own input stage, which dl_segment also instantiates, and
       CLK90 carries a receiver stage with its output open, the gate that path_rep's pin carries. The replicas less the
       slave's fixed path are -2.52 and -2.96 ps at tt and 0.49 and -0.78 ps at ss_hot for the bench's
       source network (88 ps pin edge at tt).
     - benches/clkpath.py at tt and ss_hot; the 50 and 150 ps CLK edges and ff_cold not yet run
       (replica_edge)
   * - N3
     - The clock-path bench built the segment's input from stale entry NANDs, and the mismatch deck loaded
       the converter's inputs with inverters that tdc_front no longer has.
     - every clock-path figure
     - benches/clkpath.py and the mismatch deck instantiate clk_rx, dl_segment, dl_entry, mst_line,
       path_rep, out_drv, rx_stage, tdc_front, div4 and code_rt, and the table gives clk_c's fall less
       clk_t's fall less T/2 (5.46 ps tt, -3.80 ps ss_hot, -2.37 ps ff_cold). The power deck carries the same loads, and
       the model bench's path deck loads slv and clk_c with dl_entry and tdc_front as the core does. Its
       earlier copies put clk_c early, so the warm start's N_ref preset came out 4 to 5 counts low, its
       N_ref check failed and the settling runs fell back to CAL (design notes, section 29).
     - tests/test_clkpath.py and tests/test_mismatch.py; benches/clkpath.py; mismatch bench and the loop
       bench's start line (N_ref preset) in CI
   * - N4
     - fall_error_ps was 47.2 to 70.6 ps at tt and ss_hot, because only the rising CLK90 edge was timed,
       and the fine LSB on the rising output was 2.3 times smaller than on the falling output, since the
       nmos fine capacitors are off below threshold.
     - DQS falling edge
     - The fine units are MIM capacitors and the output NAND's pull-up matches its stacked pull-down, so
       both edges have one fine LSB (10.85 and 10.86 ps at tt). The r and t NANDs are identical, and the
       remainder is cancelled in the slave receiver's pull-up (5.6 µm, copied into every receiver copy) and
       out_drv's pull-down (3.0 µm), with no stage added. Fall less rise on the slave path is -3.5 to +6.9
       ps at every corner and frequency (mismatch deck by hand, no mismatch), and the glitch bench reads
       48.3 to 52.3 % high at ss_hot and 400 MHz.
     - segment bench rise and fall at fine 0 and 15 of every coarse code; glitch bench; loop bench
       fall_error_ps in CI
   * - N5
     - slave_mismatch was 25.0 ps, a mean of 4.9 ps plus three times 6.7 ps.
     - slave_mismatch fails
     - The line's switching devices are 2.3 times and its static stack devices twice the first cut's gate
       area, with the in-pin devices held to an 8 % rise in input capacitance. With the matched stop inputs
       and replica loads the mean is 5.9 ps and sigma 6.43 ps, 25.2 ps at 3 sigma (tt, 30 samples), because
       slv takes the CLK pin's slower edge while the master's segments take internal edges. The row stays
       open after three recorded attempts.
     - mismatch bench, 30 samples, tt
   * - N6
     - At tt and 400 MHz the settling run locked at 3/6, 7 counts from the model's predicted 2/12, because
       the model took the row beyond the carry from the segment bench's table.
     - model_agreement, a possible hunt at a carry
     - The model's path deck measures both sides of the nearest carry on the side where the master starts,
       and the far row back past the lock code, before its walk. The settling run then locked 2 counts from
       the prediction with model_error_pct of 9.17 % (tt, 400 MHz, before the circuit changes of this
       review). Four logic-bench cases with coarse steps of 74 and 95 ps show no hunt at a carry or borrow,
       but a rest straddling a boundary costs up to 18.6 ps of CLK90 error in an ideal loop.
     - loop bench model_error_pct at every point in CI; logic bench cases uneven_carry_126,
       uneven_borrow_126, uneven_carry_162 and uneven_borrow_162
   * - N7
     - lock_time was 1.92 µs at ff_cold against 2.0, and tdc_step 8.41 ps at ff_cold and 8.47 ps at ss_hot
       against at least 8 ps.
     - lock_time, tdc_step
     - The slave moves toward the master on every other cycle of TRACK within its bounded moves, which
       gives 1.16 to 1.31 µs from reset (model bench before the converter change). The calibration window
       is 9 to 10.8 ps, and the slow ring has eight base loads with shorter fixed loads, so trim 8 lands in
       the window at ff_cold (9.39 ps, tdc bench).
     - model bench and tdc bench at every corner in CI
   * - N8
     - With the window reference dithering by one count at the zone's edge, the quiet count restarted and
       LOCK could stay low for 900 ns and more.
     - lock_time, lock at the crossings
     - One move on an error exactly one count beyond either edge of the zone is allowed once inside the
       quiet count, which is then held at three at most, so the zone is unchanged and LOCK waits for a
       quiet update after the move.
     - logic bench case reference_dither (16 of 16 warm starts lock within 5 updates); RTL against model
       trace with a dithering N_wr

6. Review of the drawn segment
------------------------------

The drawn slave segment was read against its schematic and its extracted netlist. The table lists what
the drawing changed, D1 to D4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 34 16

   * - Item
     - Finding
     - Rows
     - Resolution
     - Run
   * - D1
     - The drawn wires load the line nodes with 7 to 9 fF against the schematic's 1 to 1.5 fF, out with
       34 fF against 5 fF and in with 26 fF against 8 fF, so the shortest code takes 153 ps at tt against
       120 ps, and the fine span falls from 1.44 to 1.03 coarse steps.
     - segment_min_delay, fine_span, fine_span_drawn
     - Open. The line's r and t columns run the whole row height, and a more compact line is the next
       step, before the loop is run on the extracted segments (design notes, section 33).
     - segment bench on the extracted netlist, signoff/dl_segment.toml
   * - D2
     - On the drawn wires the fine word settled up to 1,000 ps after out fell, so the next rising edge met
       half-switched capacitors, and the clock gate's latch shut with cgen near mid-rail, so coarse codes
       6 and 7 were lost.
     - fine_span, glitch_free, lock rows
     - The g and clock drivers, the fine slave's gates and the clock gate's latch were sized for the
       drawn loads (design notes, section 33).
     - segment bench on the extracted netlist at tt and ff_cold
   * - D3
     - Magic's rppd has no EXTBlock, and a multi-finger device is extracted finger by finger, which put
       96 filter devices into every segment's netlist.
     - CI time
     - The resistor is the kit's KLayout PCell, and each filter device is two 40 µm fingers, 12 devices a
       segment (design notes, section 32).
     - LVS and extraction in signoff/dl_segment.toml
   * - D4
     - The segment bench files each output edge under its input period at 533 MHz, and the drawn
       segment's longest codes at ss_hot take about 1.8 ns.
     - fine_span_drawn at ss_hot
     - Open. The long codes must be measured at 400 MHz.
     - signoff run of signoff/dl_segment.toml

7. Review of the drawn segment and CI time
------------------------------------------

The landings since the lock-evidence review were reviewed with the drawn segment, its Magic script, the
netlists of the core and a whole CI run of a clean clone at 37be7c1, which took 109.5 minutes and 772
CPU-minutes. The table lists its findings P1 to P9. P1 to P6 belong to the loop on the drawn segment and
are open. Figures are from the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the extracted segment in all three places, CLK pin to CLK90 at the minimum code at ss_hot and
       533 MHz was estimated at about 486 ps against a 469 ps quarter period, so the loop could not lock
       there on the drawn segment.
     - lock_corners, static_error at ss_hot
     - Open. On the schematic at the minimum code the path is 308.5 ps, 160.6 ps under T/4, because the
       fixed path at 0/0 is 166.7 ps and not the 233.4 ps it takes at code 3/8; the extracted slave is
       not yet run.
     - make review-r2 (schematic); extracted slave not yet run
   * - P2
     - The drawn fine span is 1.031 coarse steps at tt and 1.023 at ff_cold (extracted), under the plan's
       1.15, and ss_hot gives no figure at 533 MHz.
     - fine_span_drawn
     - Open: a compact line and the long codes measured at 400 MHz.
     - signoff/dl_segment.toml
   * - P3
     - The window delay D less two drawn coarse steps is under the shortest convertible interval at tt
       and ff_cold, so a master one coarse step early misses its stop.
     - LOL in TRACK, lock_time
     - Open: D sized for the drawn segment.
     - not yet run
   * - P4
     - The parked entry stages on mst and clk_c carry no wire, while lead, clk_t and slv drive the drawn
       input's 26 fF.
     - static_error margin
     - Open: every parked entry stage carries the drawn input's wire.
     - not yet run
   * - P5
     - The nets between blocks carry 0 to 2 fF of estimated wire, while the blocks are about 100 µm on a
       side.
     - static_error, R2 margin
     - Open: a floorplan and its wire loads.
     - not yet run
   * - P6
     - Three drawn segments take 28,728 µm², 72 % of the area target, and the filter holds 8.1 fF/µm².
     - area
     - Open: the filter drawn denser and the area tabled.
     - not yet run
   * - P7
     - CI took 109.5 minutes against the 120 at which a landing is refused, and the loop bench's six runs
       were 61 % of it, so the extracted segments and the flow cannot join.
     - every later landing
     - The same evidence at less CPU (design notes, section 34): one window conversion in the loop's
       transistor run, the settling run ends with its first locked slot, KLU in the loop decks, the
       converter fit forces its small step only while the rings run, shorter line decks and power
       records. The locked rows stand in the order of their bench's CPU. Open: the CI run took 89.4
       minutes against 106.5 at 28bf172, and the loop, tdc, model, glitch and ripple benches stay over
       their CPU lines (ci_time).
     - CI run of a clean clone at fe16cfc, the README's CPU table
   * - P8
     - Open items that were not true: three fault rows for faults that are configured and caught, a
       slave_layout row saying the segment was not drawn, and a 'tool:' row for passive crossings that a
       review configuration can run.
     - honesty of the open list
     - The fault rows are removed, slave_layout states the loop on the drawn segment as its remainder,
       and review/crossings.toml runs the passive crossings (doc/crossings.rst). Mismatch sample 20 and
       the segment deck at ss, -40 °C and 1.14 V solve with KLU, where the default solver lost their
       operating points.
     - signoff/pending read against the CI run
   * - P9
     - The clock-path bench stopped with "unknown subckt dl_entry", because its decks included block
       files from a list kept by hand.
     - every clock-path figure, R2
     - The decks include every block that their instances reach, and a test builds both decks and fails
       on a subcircuit that no included file defines. The README's clock-path table is remade from make
       clkpath at tt, ss_hot and ff_cold.
     - tests/test_clkpath.py; make clkpath; make review-r2
