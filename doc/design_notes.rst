.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures, their causes and fixes
.. ---------------------------------------------------------------------------

Design notes
============

Each note gives a failure met while the design was built, its cause and the fix. Figures name the run
that made them and whether it was the schematic, the model or an extracted layout.

1. Closed-loop simulation cost
------------------------------

The first transistor loop deck held about 2,300 PSP devices, most of them in kit flip-flops of the
segment and retiming registers. Ten nanoseconds took 265 s of CPU (schematic, tt, 400 MHz, behavioural
TDC), about 7 hours per simulated microsecond. The kit's PSP model costs about 9 µs per device and
Newton iteration in this ngspice build, measured on a chain of 200 inverters. Two causes were found.
The XSPICE instances of the co-simulation cut ngspice's trtol from 7 to 1, which held the step near
10 ps everywhere, and the code registers evaluated about 1,300 idle devices at every step. The deck now
sets ``xtrtol=7``, and the retiming register and divider are compact transmission-gate latches and TSPC
stages instead of kit flip-flops (692 to 238 devices in code_rt, 72 to 24 in div4). The segments still
hold their codes in kit flip-flops behind kit clock gates, 458 devices a segment (section 9).

2. Two co-simulations in one ngspice
------------------------------------

A bring-up deck that ran the behavioural TDC in its own d_cosim instance beside the logic stopped with
"This VVP simulation has already run and can not be reused": Icarus can host one simulation in a
process. The bring-up converter now runs inside the logic's co-simulation, and its timing nodes leave
the core through kit buffers.

3. Delay segment
----------------

The figures below come from the segment bench at 533 MHz on the schematic.

- With the line at twice the minimum length, a coarse step was 190 ps at tt and the minimum path would
  have missed 250 ps at ss_hot. The line is at the minimum length, so it gives up the flicker benefit of
  longer devices.
- A fine unit of 4 fF gave a span of 0.6 coarse steps. The unit is now an nmos capacitor of 0.8 by
  1.0 µm, about 10 fF.
- At ss_hot the fine span was 0.9 steps because a 1.68 µm output pull-up could not recharge the fine
  capacitors within half a period, so the falling edge started below the rail. A 2.94 µm pull-up fixed
  it, where more capacitance, a stronger pull-down and wider switches had not.
- The minimum delay was 244 ps at ss_hot. Wider entry NANDs brought it to 240 ps.
- Holding each code for the filter's 12 ns settling cost 14 minutes of CPU in the bench. Pairing each code
  with its fine neighbour, so both see the same filtered supply, replaced the holds.
- Alternating a word with its complement narrowed the output's low phase to 170 ps, and the clock gate
  then swallowed the fine capture pulse. The bench no longer writes complements back to back.
- At the top codes of ss_hot the fine register clocks up to 1.9 ns after the input fall, after the next
  bus change. The bench changes the bus 40 ps before the input fall and holds each write from coarse 5 up
  for a second cycle. In the loop the same limit applies, and it stays open.
- Coarse steps grow with the code by 5 to 15 % because the filter's drop grows with the line current.
  Sweeping low and high words in turn keeps one step from being inflated by the order of the sweep.
- The code-change sweep across the capture edges at tt (``make review-r4``) gave 2 runt output pulses
  near the coarse capture edge, with the output reaching 0.58 V. The cause is not found yet.

4. Clock path
-------------

The figures below come from the clock-path bench at 533 MHz on the schematic.

- A balanced slave stage and a 1.5/2.25 µm out_drv gave a fixed path of 166 ps at tt. Only the slave
  input's fall and CLK90's rise are timed, so the slave stage is skewed toward its nmos and out_drv toward
  its pmos, which gives 116 ps.
- clk_c came 70 ps early because a plain pass gate is much faster than the inverter it stands in for. A
  cross-coupled pair lines up the two internal phases, and the lightly loaded last stage is long and weak.
- The bench first drove path_rep from clk_t, which added 10 fF there and hid about 10 ps of skew. A
  second receiver on the pin now drives the replica.
- With one kit clock gate driving seven flip-flops, the code bus settled 526 ps after the clk_d rise at
  ss_hot. The retiming register is now a row of transmission-gate latches opened by a two-period strobe
  from three TSPC stages, which settles in 444 ps at ss_hot and draws 0.02 mW.
- path_rep's rppd and cap_cmim network made the replica 63 ps slower than the slave path at tt and 98 ps
  at ss_hot, mostly because even the smallest MIM capacitor loads the driver copy. Without the network
  the replica is 19 ps faster at tt and 24 ps faster at ss_hot, because its receiver copy sees a 50 ps
  edge where the real receiver sees the 97 ps pin edge. The smaller error was kept, and it stays open.
- A 48 ns deck of about 1,500 PSP devices spent about 40 ms per time point. The bench was split into a
  timing deck and a code deck.

5. Vernier TDC
--------------

The converter pairs laps as follows. The arbiter is a latch pair that stays transparent until the first
fast-ring edge, so until then its output follows the slow ring and one counter counts slow laps from that
same waveform. After the first fast edge the arbiter samples the slow ring at every fast edge, and a
second counter counts the falling edges of its output, one for each slow edge that the fast ring
overtakes. The conversion ends when the two counts are equal. One latch makes each decision between a
slow edge and a sample, so the two counters cannot disagree. The count carries a constant offset of
about 12, which cancels in N_mst - N_ref. The figures below come from the tdc bench (schematic).

- Trim units of 0.4 by 0.4 µm gave a step change of 11 ps a code. Minimum-size units on a wider ring give
  about 0.8 ps a code at tt.
- A weak driver on each trim capacitor's control line let the unselected capacitors still load the ring,
  so code 7 to 8 jumped 2.4 ps at ss_hot. A 0.9 µm driver made the trim linear.
- The TSPC reset only pulled the output node up, so ripple stages whose clock idled high kept a stale
  internal state and the count read 1019 after reset. The reset now also clears that node.
- Stacked tristate latches of 0.6 µm lagged the slow ring by 220 ps and never followed it. A wider master
  and a lighter slave load fixed it.
- TSPC stages missed narrow pulses, so the slow-lap counter lost laps. The keeper was driven from the
  loaded output, and NOR clock gates with weak pull-ups distorted the duty cycle. A separate keeper
  inverter, NAND gating with a driver, stronger second and third stages and fixed loads on two ring
  nodes cured it.
- The slow-lap count briefly passed through 0 while it still rippled after the switch-over and matched
  the second count at 0. The compare is now trusted only one delay cell later.
- The operating point failed with the supplies at full voltage at time 0, so the bench ramps them over
  1 ns.
- At ss_hot the bench stopped because the done flag was still high 3 ns after arm fell. The arm fall
  waits for the next clk_d rise and then passes the reset delay, which is slower there. The logic waits a
  whole clk_q cycle before it arms again, so the bench's 3 ns may be stricter than the protocol needs,
  but that has not been checked, and the item stays open.
- The loop's transistor run at tt and 533 MHz read N_mst = 5 for an interval of 865 ps, and the converter
  alone read 5 for every interval tried from 845 to 900 ps, about three slow laps, while 1.15 ns read 133
  (single conversions on the tdc bench's deck, tt, schematic, trim 9). The slow edge that met the first
  fast edge started a slow-lap count ripple from 3 to 4, through 0, which took 630 ps, and the compare,
  trusted one delay cell (350 ps) after g2, matched the second count at 0. The four-interval sweep of the
  sign-off run, at 0.4, 1.45 and 2.5 ns, stepped over the band. The compare now waits four delay cells,
  and the tdc bench also converts an interval of seven slow laps, where the count's longest ripple (7 to
  8) meets the switch-over.
- With that fixed, a 2.0 ns interval still read 193 against about 225 (tt, trim 9), as it did before.
  The master latch closes about 50 ps after the first fast edge, so a slow edge just after it still
  reaches b, 273 ps after the fast edge here, while g2, which ends the slow-lap count, rose at 320 ps:
  cclk got a runt and the count missed the edge that the decision had taken. The next sample's change
  reaches b about 540 ps after the first fast edge, so g2 now comes from a longer delay cell, near the
  middle of that gap.
- Open: the compare reaches the halt latch close to the fast clock's rising edge at tt, which risks an
  error of one count; intervals under about 0.2 ns are not converted, so the sweep starts at 0.4 ns; the
  converter of about 760 devices needs about 6.6 s of CPU per simulated ns, so the bench in the sign-off
  converts four intervals a corner and the dense sweep is ``make review-r1``.

6. Control logic
----------------

The logic bench closes the loop around the behavioural models in Icarus.

HOLD and SELFTEST are taken from TRACK only. In HOLD the converter is not armed, neither code is
written and LOCK keeps its value. On leaving HOLD the controller converts N_ref and then N_mst before
any code may move, and an N_ref that moved by more than one count sets LOL and restarts COARSE. That
first conversion waits until 16 clk_q cycles after HOLD was entered, so that a conversion dropped on
entry can no longer raise done into the synchroniser. The master line still runs on clk_t in HOLD,
because the analog side has no gate for it and the code bus is left as it is.

SELFTEST drops LOCK, sets the master's fine code to 8, converts the lead source and steps the master up,
then converts the lag source and steps it down. PASS is set when both steps went the right way. The
slave keeps its code, LOL is not set, and COARSE then acquires again without setting LOL. CTRL reads
SELFTEST as 1 while the test runs.

CAL removes the converter's offset. At the first trim it converts N_ref and then the lag source (the
next clk_t edge), which reads N_T, and stores 2 N_ref - N_T as the offset in OFFSET (address 10, a signed
byte). That trim is judged on N_T - N_ref and every later trim on its count less the offset, against the
window of T/2/(11 ps) to T/2/(8 ps). An offset outside the signed byte sets CAL_FAIL. TRACK still compares
raw counts, in which the offset cancels. OFFSET is a warm-start preset like TRIM, and a warm start judges
its N_ref preset less OFFSET. OFFSET resets to 0, so a warm start that writes no OFFSET is judged on the
raw N_ref as before. The offset is measured at trim 8 and used at every trim. If it is a fixed time, its
count grows as the step shrinks (12 counts at 9.8 ps are 14.7 at 8 ps), which moves a window edge by
under 2 %. The logic holds 131 flip-flops (Yosys, ``make build``), 8 more than before for OFFSET.

The lag conversion adds one conversion of a whole period to CAL, twice as long as one of T/2. At the
rates of the Arovern architecture (section 5) that is about 80 ns at tt and 110 ns at ss_hot at 400 MHz,
so CAL grows from 6 conversions and 42 clk_q cycles to 7 conversions and about 53 cycles, and the lock
budget's sum from 151 to about 162 cycles (1.62 µs at 400 MHz, over the 1.5 µs target and under the 2 µs
limit). In the logic bench lock from EN took 880 ns at 400 MHz and 848 ns at 533 MHz against 760 and 758
ns before (behavioural loop, Icarus). With a slow ring that converts T/2 at 400 MHz in 55 ns, the lag
conversion at 533 MHz ended 14 clk_q cycles after its arm (cal_offset_slow_ring), two cycles ahead of the
15-cycle time-out, which would set CAL_FAIL. That margin is thin, and the time-out is left as it is
because a longer one would move LOL in a warm start whose done is lost.

The table below gives the cases that cover the modes and the LOL rules, with their result in the logic
bench of this landing (29 cases, no failure, no unknown output bit after reset). Every LOL case checks the
conversion on which LOL rose.

.. list-table::
   :header-rows: 1
   :widths: 22 60 18

   * - Case
     - Checks
     - Result
   * - cal_fail
     - detector 1.6 times slow, no trim fits: CAL_FAIL set, LOCK low, converter idle
     - pass
   * - cal_offset
     - converter offset of 12 counts with the slow detector: accepted true step within 8 to 11 ps,
       OFFSET within one count of 12, one lag conversion
     - pass, 9.59 ps, OFFSET 13
   * - cal_offset_slow_ring
     - offset of 20 counts at 533 MHz with a 430 ps slow ring: OFFSET within one count, no CAL_FAIL
     - pass, OFFSET 20
   * - done_lost, overflow
     - LOL from a conversion that never ends or overflows, COARSE again, relock
     - pass
   * - frequency_step, drift
     - LOL from N_ref moved after 533 to 400 MHz or delays +7.5 % while locked
     - pass
   * - line_step, saturation
     - LOL from a coarse error in two updates, and from a code at its end
     - pass
   * - hold
     - 300 cycles of HOLD, then N_ref and N_mst before any code write, no LOL
     - pass
   * - hold_drift
     - delays +7.5 % in HOLD: N_ref first on leaving, LOL within 16 cycles, relock
     - pass
   * - selftest_lock, selftest_top
     - from lock at 3/9 and at 7/15: master writes 8, 9, 8 in fine code on the lead and lag
       sources, slave kept, no LOL to relock, PASS high
     - pass

- Before the offset was measured, cal_offset failed. CAL compared the raw count with the window, so a
  count offset of 12 let it accept a true step of 11.47 ps at trim 8. It now settles at trim 12 with a
  true step of 9.59 ps. OFFSET reads 13 there, the bench's 12 plus the ceiling's bias of 0 or 1 that
  2 N_ref - N_T carries.
- The RTL with the offset was compared with the RTL before HOLD and SELFTEST in the same way as below.
  Warm starts that stay out of CAL showed no difference in 600 clk_q cycles: the five matched runs at the
  behavioural loop's lock point, and the loop bench's presets (trim 9, N_ref 144 at 400 MHz and 110 at
  533 MHz, STEP 21, both runs' codes) with a converter offset of 11 counts, at which the behavioural
  converter reads those N_ref within one count. Without that offset the loop bench's presets miss the
  behavioural converter's N_ref (128 and 96 at trim 8) by more than one count, so those runs fall back to
  CAL, as they did before. Cold starts, those runs, a stale N_ref and an N_ref outside the window matched
  until CAL's first conversion ended, where the new CAL goes on to the lag conversion, and differ from
  there on. In the logic bench with the old controller
  as a shadow, the five warm-start cases that never enter CAL showed no difference.
- With the master's own code as the start of the self-test, selftest_top read PASS 0 (run with the
  step that sets fine code 8 taken out), because the lead step saturates at 7/15. The test now starts
  the master at fine code 8, so a code at either end can move both ways.
- The register case had expected CTRL to read 0 after HOLD and SELFTEST were written while stopped.
  HOLD is now stored and reads back, and SELFTEST is a strobe that is dropped outside TRACK, so CTRL
  now reads 02.
- The new RTL was compared with the RTL before HOLD and SELFTEST, both in Icarus around the
  behavioural loop, on every output of dll_ctrl (reg_rdata included) at every rising and falling
  clk_q edge. With the loop bench's register writes, 13 runs of 600 to 1,000 clk_q cycles showed no
  difference: cold starts at 400 and 533 MHz, warm starts with the loop bench's presets at tt for both
  of its runs and both frequencies, and warm starts at the behavioural loop's lock point, at e = +1,
  with stale N_ref and with N_ref outside the window. With the old controller as a shadow in the logic
  bench, the 23 cases that write neither HOLD nor SELFTEST showed no difference either, and the five
  that do differ from their first such write. The same comparison with the lock count cut to 3
  differed at the 66th edge.
- The logic's fault entry plants a dead-zone compare of ``|e| < 1``. In its patched copy under ``signoff
  run --only faults`` the logic bench gave 7 failed cases, among them lock_533 and
  warm_rest_plus_one.

- After lock, the slave copy went out on the same clk_q edge that armed the slot's first conversion,
  which broke the rule of one idle cycle after a code write. The copy now happens on the edge that takes
  N_mst, and before lock a copy skips any edge that arms.
- The bench passed with the dead zone widened to ±4 counts, because CLK90 still stayed within 30 ps. It
  now also checks that the master line stays within two TDC steps of T/2 whenever the loop is locked.
- The overflow case passed with the overflow flag ignored, because the conversion then timed out and set
  LOL anyway. The bench now requires LOL within 4 clk_q cycles of an overflowed conversion.

7. Loop bring-up with a behavioural TDC
---------------------------------------

Before the transistor TDC existed, the loop ran at tt and 400 MHz with the behavioural converter inside
the logic's co-simulation and every other block as transistors (schematic, 1.2 µs simulated in 2,990 s
of CPU, segments with latch registers). Calibration and the coarse jump worked, and the master then
toggled between fine codes 4 and 5 at coarse 2 on every update to the end of the run, so LOCK never rose
and the slave stayed at its reset code. Two causes are possible and neither is settled. The behavioural
converter sees its start and stop edges through adc bridges, which move an edge by up to one time step
(50 ps in that run), several TDC steps. The segment's fine LSB of about 10 ps makes the master's step two
counts at a 10 ps TDC step, so a count error of one in each reading can carry the error across the
three-count dead zone. The item stays open; the next run takes the behavioural converter's edges from a
finer step and measures the master's step in counts.

8. Loop deck operating point
----------------------------

In the sign-off run the loop deck's operating point failed at ss_hot ("Transient op failed, timestep too
small") with every supply at full voltage at time 0, as the TDC bench's had. The loop deck now ramps its
supplies over 1 ns like the TDC bench. At tt and ff_cold the loop bench reached the bench's 30-minute
limit at both frequencies before the loop settled.

9. Lock evidence in two runs
----------------------------

A loop run from reset on transistors takes hours, so the lock rows come from two runs of the loop bench.
The settling run warm-starts the logic a few fine steps from lock with every block as transistors except
the TDC's rings, arbiter and counter, which are replaced by a converter fitted at the same corner. The
transistor run then warm-starts every block as transistors with the master at the settling run's start
code and the slave at its lock code, and runs through one conversion and its code write. The failures
below were met while the two runs were built.

- The loop deck costs about 27 ms a Newton iteration, and 91 % of it is the loading of the PSP devices (40
  ns of the settling deck at 533 MHz and tt with kit flip-flops in the segments, 9,674 iterations in 264 s
  at a 20 ps maximum step and 7,255 in 200 s at 50 ps). KLU cut that run by 10 % only. Device count is the
  lever.
- Pulse latches in place of the segment's kit flip-flops and clock gates cut a segment from 458 to 295
  devices and kept the segment bench's figures at tt (166.6 ps, 1029 ps, 1.445 steps), and the code-change
  sweep at tt gave no runt where the flip-flops gave 2. In the sign-off run at ss_hot the fine span fell
  to 0.028 coarse steps, with a coarse step of 344.8 ps at coarse 7: the latches close about 620 ps after
  the capture edge at ss_hot, against 220 ps for the flip-flops, so at the top coarse codes the next bus
  change reaches the fine latches while they are still open. The latches were taken out again, and the
  segment keeps its flip-flops until the pulse ends before the bus can move at every code.
- The ring periods of free-running rings gave a step of 9.62 ps at trim 9, while inside the converter the
  arbiter's load slows both rings and the step is 9.36 ps. At 1.25 ns this is two counts. The fit now
  measures both ring periods inside one transistor conversion and moves the free-running table by the
  difference at the chosen trim (tdc fit, tt, schematic).
- At a 50 ps maximum step the transistor front end put its go edges 414 ps apart for a 398 ps interval,
  and at 20 ps 399 ps. The settling run steps at most 20 ps.
- ngspice cuts the step to a tenth of the breakpoint spacing after every breakpoint, so breakpoints every
  T_fast/60 cost about four times the points that the step limit needs. Breakpoints every T_fast/24 over
  the conversion window were meant to keep every step under T_fast/60, but the transistor run at tt and
  400 MHz took a largest step of 6.27 ps while the rings ran, against T_fast/60 = 4.69 ps.
- A maximum step of T_fast/60 over the whole transistor run holds the limit, but the run then went at 26 s
  of CPU a simulated ns against about 6.5 s at 50 ps (27 ns in 720 s at tt and 400 MHz), some 80 minutes
  for the run. The step is now held small by step forcing: two sines in quadrature, of period T_fast/10,
  on capacitors of their own, gated by a voltage-controlled source that senses two levels and draws
  nothing from the core. Trap's truncation-error control on their charge takes steps of about a seventh of
  the period while the gate is open, and the deck's own 50 ps elsewhere (pytest: 4.2 ps at a 30 ps
  period).
- Gated by go_slow itself, the forcing came in too late: for about 180 ps after go_slow rose the steps
  were 13 to 33 ps, so the first ring laps were wrong (transistor run, tt, 533 MHz, largest step 41.7 ps
  while the rings ran). The gate now opens at arm, a clock cycle or more before the start, and closes at
  done.
- At a 50 ps maximum step the settling run's first master conversion at tt and 400 MHz read 154 against
  150 at 20 ps, and 152 with the step forcing around the conversion: the clock path's edges, not only the
  converter's, move with the step. The settling run keeps its 20 ps.
- The decks kept every node of the core in memory, about 1.3 GB a run by the end. They now save only the
  vectors that the bench reads and the pauses watch: 0.17 GB. The CPU time did not change (3,082 s
  against 3,077 s for the settling run at tt and 400 MHz).
- The fit's prediction of N_ref came out one count high at 400 MHz (145 against 144 read) and two at 533
  MHz (112 against 110). The warm start takes an N_ref preset only within one count of its conversion, so
  at 533 MHz the settling run fell back to CAL at 388.9 ns, as the logic should. The presets at tt are
  now the counts that the settling runs read, as a PHY restores the N_ref it saved.
- The two runs share nothing but the fit, so they now run side by side, one ngspice thread each. The
  transistor run starts its slave at the tabled lock point, and the bench fails it unless the settling run
  locks at that point.
- The real converter never ends a conversion whose stop edge does not come, because its counter is clocked
  by the fast ring. The fitted converter ends such a conversion with its overflow flag, which the logic
  treats as a failed conversion either way.
- The first settling runs started from codes estimated from the segment bench, which were about one coarse
  step off: the first error was -29 counts at 533 MHz and -18 counts at 400 MHz (tt, schematic), and the
  loop spent 6 to 11 updates reaching lock. The start codes now come from those runs' lock points, (2, 13)
  at 400 MHz and (1, 8) at 533 MHz, offset by two or three fine steps. The codes for ss_hot and ff_cold
  are still estimates.
- At tt a fine step moves the master by about 3 counts in both settling runs, which leaves no margin
  against the three-count dead zone (design review L3).
- With the pulse latches in the segments, the settling run at tt and 400 MHz locked (first error +5
  counts, LOCK at 425.6 ns, codes 2/13 held through the locked slot, static error 13.8 ps) in about 43
  minutes of CPU for 495 ns. At 533 MHz the same run had used 76 minutes of CPU without finishing when
  it was stopped, so the fit and the two runs at 533 MHz pass the bench's 80 minutes and lock_typical
  stays open (loop bench run by hand, tt, schematic). Under the full load of
  the sign-off run the same settling run at 400 MHz had used 67 minutes of CPU and not finished, so CPU
  figures taken on a quiet machine are about 1.5 times too low for CI, and both tt runs reached the
  bench's 80 minutes.
- The transistor run at tt and 400 MHz (pulse latches in the segments), warm-started at the settling run's
  start code 2/15 with the slave at 2/13, read N_mst = 149 against the fitted converter's 150, e = +4, and
  moved the master to 2/14, the right way. CLK90 sat 19.7 ps late with the slave at 2/13. The run took
  2,860 s of CPU for 188 ns, 59 ns of them inside the breakpoint window, so with the fit and the settling
  run the bench needs about 100 minutes at this corner (loop bench run by hand, tt, schematic).
- With the kit flip-flops back in the segments, the settling runs at tt (loop bench run by hand,
  schematic) locked at both frequencies. At 400 MHz from 2/15: first error +5 counts, LOCK at 425.6 ns
  with both codes at 2/13, N_ref read 144, static error 13.6 ps, 3,082 s of CPU for 495.6 ns. At 533 MHz
  from 1/6 with the N_ref preset at 110: first error -6, LOCK at 321.5 ns at 1/8, static error 14.5 ps,
  2,583 s of CPU for 374 ns. These runs were made with six to eleven other runs on the machine's eight
  cores.
- The transistor run at tt and 533 MHz, with the compare fix of the Vernier TDC section but before the g2
  fix, read N_mst = 105 against the settling run's 104, e = -5, and moved the master from 1/6 to 1/7,
  with a largest step of 3.95 ps while the rings ran. CLK90 sat 21.9 ps late with the slave at 1/8,
  against 14.5 ps in the settling run; the transistor run steps at up to 50 ps outside the conversion.
  It took 2,299 s of CPU for 141 ns with eleven runs on the machine. At 400 MHz the same run had used
  2,249 s at 150 ns, 17 ns into its conversion of about 45 ns, when it was stopped: inside the
  conversion it went at 50 to 80 s of CPU a simulated ns, depending on the machine's load.
- In the sign-off run of a clean clone in /tmp/ci.hjFN the logic never ran in either loop run: ngspice
  lower-cases the d_cosim model line, so the vvp path it was given named /tmp/ci.hjfn, a file that is
  not there, and d_cosim went on with no ports and only a warning. Neither run ever armed the converter,
  both ran to their stop times, and both tt loop runs reached the bench's 85 minutes (the earlier sign-off
  runs' time-outs of the loop may have had the same cause). The deck now names the vvp by a lower-case
  file name in the run's own folder, and sim.run stops a run as soon as its log reports a file it could
  not open or a co-simulator with mismatched ports (pytest covers both).
- With the path mended, the loop bench under ``signoff sim`` from a clean clone in /tmp/Ci.vSIj gave
  locked = 1 at tt and 533 MHz: the settling run went from 1/6 (e -6) to LOCK at 321.5 ns at 1/8 with N_ref
  read 110 and a static error of 14.5 ps (2,640 s of CPU); the transistor run read N_mst = 105 against 104
  and moved the master from 1/6 to 1/7, with a largest step of 4.63 ps while the rings ran at a forcing
  period of T_fast/9 (2,342 s). The bench took 50 minutes of wall time. The forcing period is back at
  T_fast/10, since 4.63 ps left about 1 % under T_fast/60.
- The same sim at 400 MHz gave locked = 0: with the N_ref preset at 144 instead of the predicted 145, the
  settling run (from 2/15, e +6) went on to 2/12 (count 143, e -1) and locked there, LOCK at 465.6 ns,
  static error 0.65 ps, 3,490 s of CPU, while the transistor run had started its slave at the tabled
  2/13. The transistor run itself read N_mst = 149 against 150, moved the code down, with a largest step
  of 4.47 ps (3,091 s of CPU); the bench took 65 minutes of wall time. The tabled lock point at 400 MHz
  is now 2/12.
- In the sign-off run the fit stopped at ss_hot because the transistor conversion still held done high
  after arm fell (design review L6), and at ff_cold because the ring deck found no ring periods within its
  three runs, so the loop bench gives no figure at either corner yet.

10. Glitch bench
----------------

The glitch bench drives the slave path as it sits in the loop and counts runt and missing CLK90 pulses
while the slave's code is written across its boundaries. The CLK source is a kit buffer through an rppd
and cap_cmim network. clk_rx drives the slave segment from its slave branch, and its other branches are
loaded by a segment input on clk_t, three converter inputs, a kit flip-flop and div4 on clk_d. out_drv
drives the CLK90 pin, which is loaded by a kit buffer sized for a fan-out of four into a 100 fF MIM
capacitor on its own supply. code_rt drives the slave's code bus from kit buffers, whose inputs come
from a short PWL file of code words. A word is written every two clk_q cycles with the write request
high for the first, as the logic writes, and its edges lie half a period from every clk_d rise, so the
retiming register takes it whatever the divider's phase.

.. code-block:: text

   code words ─► kit buffers ─► code_rt (clk_d) ─► slave code bus, we_s ─┐
                                                                         ▼
   CLK source ─► CLK pin ─► clk_rx ─ slv ─► dl_segment (slave) ─► out_drv ─► CLK90 ─► FO4 buffer ─► 100 fF
                               ├─ clk_t ─► segment input, two converter inputs
                               ├─ clk_c ─► converter input
                               └─ clk_d ─► code_rt, div4, kit flip-flop

A phase of CLK90 between two crossings of half the supply is a runt when it lasts less than 40 % or
more than 60 % of the period, or when it fails to pass 80 % (high) or 20 % (low) of the supply. A phase
that lasts k periods more than half a period holds k missing pulses. The figure runts is the sum of runt
phases and missing pulses from the first write to the end of the run. The bench also reads the slave's
registers at the end of each write and prints the words that were stored wrong (wrong_words). It fails
when the slave took none of the words.

A write costs eight CLK periods, and the deck runs at about 1.7 s of CPU a simulated ns at tt (about
900 PSP devices, 40 ps maximum step), so a run of about 10 minutes holds 25 writes at 533 MHz and 17 at
400 MHz. The boundaries are therefore shared between the two frequencies of a corner, as the table
below gives. Every run starts from the reset code 0/0 (coarse/fine).

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Runs
     - Writes
     - Boundaries crossed
   * - below 466 MHz (400)
     - 17
     - coarse 0 to 1 and 1 to 2 at fine 0, then fine 0 to 15 one step a write at coarse 2
   * - 466 MHz and up (533)
     - 25
     - fine 0 to 8 at coarse 0, every coarse boundary up (c/15 to c+1/8) and back (c+1/8 to c/15),
       coarse 1 to 7 one step a copy at fine 8, then 7 back to 4 one step a copy

The runs below are ``signoff sim`` of the glitch bench on the schematic, one at a time on a machine
shared with five to seven other ngspice runs. CPU is that of the whole sim, and at 400 MHz, where the
two runs were points of ``make review-r5``, the wall time of each. ff_cold at 400 MHz has not been run.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 26 14 12

   * - Corner
     - MHz
     - runts
     - shortest, longest phase (%)
     - wrong_words
     - CPU (s)
   * - tt
     - 533
     - 0
     - 46.21, 57.36
     - 0
     - 701
   * - ss_hot
     - 533
     - 3
     - 44.81, 60.32
     - 0
     - 700
   * - ff_cold
     - 533
     - 0
     - 47.00, 55.31
     - 0
     - 707
   * - tt
     - 400
     - 0
     - 46.81, 56.90
     - 0
     - about 520
   * - ss_hot
     - 400
     - 0
     - 45.86, 59.65
     - 0
     - about 440

The failures below were met while the bench was built.

- The first coarse run at tt and 533 MHz started with a write of 1/8 straight from reset, one coarse
  step and eight fine steps at once, and CLK90's low phase grew to 62.16 % of the period, the only runt of
  that run. Every later write stayed within 46.6 and 57.4 %. The logic's slave copy moves the coarse code
  by one step and takes the master's fine code in the same write, so such a step can occur in operation,
  and it stays open. The coarse sequence now reaches 1/8 through 0/8, so that each write crosses one of
  the boundaries in the table (612 s of CPU for the first run).
- At ss_hot and 533 MHz three plain coarse steps at fine 8 (0 to 1, 5 to 6 and 6 to 7) stretched the
  low phase to 60.32, 60.32 and 60.26 %, and the other steps up reached 59.7 to 59.9 %. A coarse step is
  about 7.6 % of the period there, and CLK90's own duty is 47.3 % high and 52.7 % low, so a step up adds
  to the longer phase. Every word was stored right and no phase fell below 44.8 %, so the capture cut no
  pulse and the 40 to 60 % rule counts whole steps. The run's own deck at a 20 ps maximum step, run by
  hand, gave the same three runts at 60.22, 60.08 and 60.22 % (shortest 44.75 %, 697 s of CPU). At
  400 MHz the step from coarse 0 to 1 at fine 0 reached 59.65 %, because CLK90's duty at fine 0 is
  45.9 % high and 54.1 % low and moves to 49.6 and 50.7 % at fine 15. Centring CLK90's duty or a smaller
  coarse step at ss_hot would mend it, and it stays open.
- The two runts of the code-change sweep across the coarse capture edge (``make review-r4``, tt,
  533 MHz) come from the coarse register resolving late, not from the decoder. The sweep's coarse deck,
  run again with the register and decoder nodes saved, showed the bus reaching the register 58 ps before
  cclk rose. Bits 0 and 1 resolved to the new word 400 ps after the clock, against about 230 ps
  otherwise, and bit 2 kept the old value, so the register held 0, neither of the words 3 and 4. The
  decoder moved the entry from cell 3 to cell 0 while the input was still low (sel0 rose 223 ps before
  the input did), so no pulse was cut, but the line ran one period three coarse steps short (a low phase
  of 557 ps, 29.7 %) and the next capture took 4 (a low phase of 1241 ps, 66.1 %). Between 3 and 4 all
  three bits of a binary word change, so a capture inside the setup window can store any of eight words.
  With the decoder rewired for a Gray-coded coarse word and the sweep's words coded alike, the same
  sweep in a private copy gave no runt and no missing pulse: at 58 ps the register kept the old word and
  took the new one a period later. The proposed mend is a Gray-coded coarse word in the segment's decoder
  and on the bus, which the logic would send. The segment and the logic are unchanged here.
