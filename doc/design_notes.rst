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
stages instead of kit flip-flops (692 to 238 devices in code_rt, 72 to 24 in div4). The segments held
their codes in kit flip-flops behind kit clock gates, 458 devices a segment, until compact master-slave
registers with gated clocks brought a segment to 323 devices (section 3).

A whole CI run of the second landing ended SIGNOFF FAIL when the ripple bench passed its minutes: signoff
schedules one core a bench run, but the loop bench ran its fit decks and its two runs side by side, so 10
to 15 ngspice processes shared the eight cores. The loop bench then ran at most two ngspice processes at
once, with CI giving signoff two cores fewer than the machine has. It now runs one at a time (fit, model
lines, settling run, transistor run), CI gives signoff every core, and every bench's minutes are at least
twice the CPU it took in CI.

2. Two co-simulations in one ngspice
------------------------------------

A bring-up deck that ran the behavioural TDC in its own d_cosim instance beside the logic stopped with
"This VVP simulation has already run and can not be reused": Icarus can host one simulation in a
process. The bring-up converter now runs inside the logic's co-simulation, and its timing nodes leave
the core through kit buffers.

With the second master code the logic's output vector grew from 27 to 34 bits, and the settling runs at
ss_hot and ff_cold then stood at time zero for 35 minutes of CPU without a conversion. A deck of the
logic alone in d_cosim, driven by a clock and a reset, hung in the same way, and so did a 34-bit port
with only bits 0 to 30 toggling, while one bit alone, bits 32 and 33, or a 32-bit port with every bit
toggling ran (runs by hand). The co-simulation wrapper therefore drives two 17-bit output ports, which
d_cosim takes in port order, so the deck's output list is unchanged. A 34-bit port with every bit
toggling ran in the same deck once it was split.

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
  near the coarse capture edge with the kit flip-flops. They are a short and a long low phase, not
  partial swings, and come from the coarse register resolving late (section 13 gives the run and the
  proposed Gray-coded word).

The code registers were kit flip-flops behind kit clock gates, 282 of the segment's 458 devices (330
with the decoder), and they set most of the closed loop's cost. Each bit is now a master-slave
flip-flop: a pass-gate master with full-strength feedback through a second pass gate, a pass-gate
slave held by a weak keeper, and a reset device on the slave's node, 15 devices. A coarse bit adds an
inverter for its complement, 17 devices. Each register's clock gate is a latch of the same kind as the
slave and a three-input NAND, which also holds the clock low in reset. A segment now holds 323
devices, 147 of them in the registers and their clock gates. The line, the fine stage, the decoder and
the inverters that load in and out are unchanged. The register's nodes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Node
     - Function
   * - cclk, fclk
     - gated clocks of the coarse and fine registers, rising at the input's and the output's fall
   * - q0 to q2, qn0 to qn2
     - coarse bits and their complements, which drive the decoder
   * - g0 to g3
     - fine bits, which drive the switches of the fine stage

The figures below come from ``signoff sim`` of the segment bench at 533 MHz on the schematic, with
the figures of the kit flip-flops in parentheses. CPU is that of the whole sim on a machine shared
with other runs.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Corner
     - min_delay_ps
     - max_delay_ps
     - fine_span_steps
     - CPU (s)
   * - tt
     - 166.4 (166.6)
     - 1029 (1029)
     - 1.446 (1.444)
     - 148
   * - ss_hot
     - 239.3 (240.0)
     - 1449 (1449)
     - 1.280 (1.277)
     - 113
   * - ff_cold
     - 121.0 (121.1)
     - 752.6 (752.6)
     - 1.651 (1.648)
     - 105

The glitch bench (``signoff sim benches/review.toml glitch --at fclk_mhz=533``, schematic) gave the
results below, with those of the kit flip-flops in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 14 14 34 14 24

   * - Corner
     - runts
     - shortest, longest phase (%)
     - wrong_words
     - CPU (s)
   * - tt
     - 0 (0)
     - 46.20, 57.24 (46.21, 57.36)
     - 0 (0)
     - 469 (701)
   * - ss_hot
     - 4 (3)
     - 44.76, 60.41 (44.81, 60.32)
     - 0 (0)
     - 436 (700)

- With weak keepers of 0.15 by 0.3 µm in every latch, the segment bench's operating point failed at tt
  and ss_hot (gmin and source stepping both failed), while the same segment on ideal sources solved.
  Keepers of 0.13, 0.2 and 0.5 µm all solved, so the failure was numerical. At 0.5 µm, though, the
  slave's keeper held its node at 0.65 V against the pass gate (DC check at tt), so a coarse bit once
  set never cleared and the fine span read 0.28 steps at tt. The keepers are now 2 µm long, and the pass
  gate takes the node to 1.09 V at tt and 1.11 V at ss_hot.
- With a 2 µm keeper in the master as well, a bus change just before the clock left the master near
  mid-rail for the whole half period, because so weak a loop hardly regenerates, and the slave passed
  the mid-rail level to the decoder. The master now has full-strength feedback through a pass gate that
  is shut while the master is open.
- The glitch bench at ss_hot and 533 MHz gave 16 runts (CLK90 phases of 35.1 to 68.8 %) when the slave's
  storage node drove the decoder's four complement inputs itself. Through the slave's pass gate the
  coarse bits reached half the supply 740 to 790 ps after the CLK rise when they rose and 960 to
  1050 ps after it when they fell, near the input's next rise, so the entry was still moving when the
  line took its next edge. Every word was still stored right. A separate inverter now drives the
  complements, the slave's output inverter is 0.6 by 0.9 µm, and the bits settle 510 to 530 ps (rising)
  and 590 to 610 ps (falling) after the CLK rise.
- The four runts at ss_hot are the plain coarse steps up at fine 8 (0 to 1, 3 to 4, 5 to 6 and 6 to 7,
  60.06 to 60.41 %), and the other steps up reached 59.72 to 59.94 %. They are the runts of the Glitch
  bench section (section 13), a coarse step of about 7.6 % of the period added to CLK90's longer phase
  (52.9 % in this run), which the register does not move. Step 3 to 4 went over 60 % by 0.06 %, so the
  glitch bench still fails at ss_hot.
- The code-change sweep (``make review-r4``, tt, 533 MHz, 5 ps steps) gave 2 runts and no missing pulse,
  both from the coarse sweep of 3/7 against 4/7, where all three coarse bits change. The register held
  a word that was neither for bus changes in a window of 30 ps (6 steps) before cclk at the bus source,
  and the old or the new word outside it. The window was 55 ps with the first full-strength master,
  45 ps once the clock gate's NAND was widened to 2 µm to cut the skew between cclkb and cclk, and
  55 ps again with a clocked inverter as the master's feedback, which was dropped. In the first of those
  runs the word held was 7: a bit that rose was taken new and a bit that fell old, so the register
  takes a rising and a falling bit at different moments.
- The fine sweep (3/7 against 3/8, all four fine bits changing) gave no runt and no missing pulse. Its
  cycles marked ``?`` missed the tolerance of a third of a fine step because both words' delays drift
  by about 10 ps while the filtered supply settles in the sweep. Every delay lay between 516 and 544 ps,
  against a fine step of about 10 ps.
- A binary register cannot keep a change of several bits inside its capture window from storing a
  third word, so the coarse code still needs a Gray-coded word (and a decoder to match) to be free of
  runts in that sweep. In operation code_rt must keep every change out of the window, and the glitch
  bench stored no word wrong at tt or ss_hot.
- The closing time, from the capture edge at half the supply to the gated clock at half the supply,
  was 192 ps for the coarse register and 302 ps for the fine register at ss_hot and 533 MHz at code
  7/15, written on every cycle (``python3 benches/segment_capture.py --corner ss_hot --close``, 27 s of
  CPU). The fine capture edge came 1424 ps after the input's fall, so the fine register closed
  1726 ps after it, within one period (1876 ps) of it.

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
- The master line's two segments take separate codes, because the logic moves one segment's fine code
  per update, so code_rt has a second master bus. Its seven latch bits are built as the first bus's,
  with the same reset to the minimum code, and the master strobe opens both buses. This added 77
  devices (238 to 315 in code_rt, 1,803 to 1,880 MOS devices in the core). With the strobe's drivers
  unchanged, both master buses settled 489 ps after the clk_d rise at ss_hot, against 444 ps with one
  bus. The strobe's NAND and inverter are now twice as wide and the request stage's pull-up is 1.4 µm,
  and the master buses settle in 440 ps at ss_hot and 312 ps at tt, the slave bus in 438 ps at
  ss_hot (code deck, 533 MHz).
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
- At ss_hot the tdc bench, the loop bench's converter fit and the model bench stopped because done was
  still high 3 ns after arm fell (2.97 to 3.07 ns). The arm fall waits for the next clk_d rise and then
  passes the reset delay, which is slower there. The 3 ns were the bench's own limit. The logic arms
  again one clk_q cycle after arm falls at the earliest (4 × 1.876 ns = 7.5 ns at 533 MHz), so the
  benches and the fit now require done low by then, arm no sooner, and print the time from arm's fall to
  done's fall. The fit run by hand (``benches/tdc_fit.py``, schematic) gave 2.97 ns at ss_hot (trim 11)
  and 1.47 ns at ff_cold (trim 6).
- At ff_cold the fit's ring deck failed its own T_fast/60 step test by 0.002 ps, because its rerun
  stepped at exactly the sixtieth and the printed step rounded up. Reruns now step at 0.98 of it.
- tdc_range at ff_cold read 2,499.2 ps because the top interval of 2.5 ns at the source reached the
  converter 0.8 ps short. The range conversion is now 2.6 ns at the source, and range_ps is the interval
  between the converter's start and stop pins.
- The tdc bench's decks first ran their transient twice. ngspice in batch mode runs a .control block
  before the deck's own analysis, so a block that holds run and write is followed by a second, complete
  run. The block now ends with quit.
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
  error of one count, and intervals under about 0.2 ns are not converted.

The tdc bench (``benches/tdc.sp`` with ``benches/tdc.py``, the counter in ``benches/tdc_cnt.sp``) runs
one ngspice deck at a time. The ring deck gives the step at every trim from free-running rings.
Calibration is then replayed: its binary search from trim 8 is followed on those steps, and the half
period is converted at every trim that it visits, with clk_c as the stop source as in CAL. The half period
at the last of them shares one deck with the window-length set and the range interval, which go through
the master input, and the counter alone is clocked at the fast-ring period through overflow. In that deck
the stop select changes as arm falls after the half period, so that it is steady for at least one clk_q
cycle before the next arm and until the conversion has ended, as the logic holds it. While the rings run, sines on nodes
of their own force the step under T_fast/60, and the bench checks the largest step on the run's time
points. Elsewhere the step is 50 ps, so that the idle time between conversions costs little.

The decks of one corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Deck
     - Conversions
     - Figures
   * - rings
     - the slow ring and the fast ring at each of the 16 trims, free-running
     - the step at each trim, which calibration's search is replayed on
   * - cal_trimN
     - T/2 at each trim that calibration visits before the one it selects (clk_t to clk_c)
     - trims_visited
   * - trimN, at the trim selected
     - T/2 (clk_t to clk_c), then through the master input 0.25 and 0.6 ns (the window's ends), 0.4 ns (D)
       with points 0.45 of a ring step either side, which is under half a count, and 2.6 ns at the source
     - n_ref, conv_half_ns, cal_in_window, reversals, conv_window_ns, range_ps, with step_ps and offset
       from a line through every full conversion
   * - counter
     - tdc_cnt alone, 1,025 pulses at the fast-ring period, halted after 1, 7, 8, 15, 16, 127, 128,
       255, 256, 511, 512, 1,023, 1,024 and 1,025 pulses and read 8 periods later
     - counter_errors; those at counts that a full period reaches are added to reversals

Reversals are judged on the half-count points around D, on every full conversion in interval order and
on the counter's readings. The bench does not judge the following, and says so in its output.

- The window conversions are full conversions of the same intervals, because the converter's window
  conversion (win = 1) is not yet built.
- The half-count sweep covers one count around D, not the whole window that TRACK uses.
- The slow-lap count's 7-to-8 ripple is swept only by ``make review-r1``, which converts every interval
  from 0.4 ns to a full period or 7.5 slow laps, whichever is longer, at 0.45 of a ring step. It takes
  about 470 conversions (about 60 CPU-hours) at tt and has not been run.
- The counter is read 8 clock periods after its halt, later than done rises in the converter (1.3 to
  2.5 ns after halt in the runs below).

The figures below come from ``signoff sim`` on a copy of the sign-off configuration with the bench's
present command, one corner each, on the schematic, on a machine loaded with other runs. The tt and
ss_hot runs are whole, and their counter decks still halted the counter while its clock was high. At
ff_cold the same counter deck stopped the bench on a bit between the logic levels, and the conversion
figures there were computed from the logged conversions by the bench's own line fit. The counter
readings in the table come from the counter deck alone, rerun at each corner with the halt timing of
the present bench.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - trims visited, trim selected
     - 8
     - 8, 12
     - 8
   * - step_ps (line fit)
     - 10.17
     - 8.46
     - 8.39
   * - offset (counts at zero interval)
     - 10.8
     - 15.2
     - 9.7
   * - n_ref (T/2 at 400 MHz), cal_in_window
     - 132, 1
     - 163, 1
     - 158, 1
   * - range_ps (interval at the converter)
     - 2,599.0
     - 2,598.7
     - 2,599.2
   * - reversals among the conversions
     - 0
     - 0
     - 0
   * - counter readings wrong (of 14)
     - 2 (512, 1,024)
     - 2 (512, 1,024)
     - 2 (512, 1,024)
   * - done_fall_ns, worst
     - 2.11
     - 3.00
     - 1.53
   * - halt to done (ns)
     - 1.74
     - 2.50
     - 1.27
   * - conv_half_ns (arm to done, T/2)
     - 44.2
     - 73.1
     - 38.4
   * - conv_window_ns (arm to done, 0.4 ns, full conversion)
     - 20.3
     - 31.9
     - 17.1
   * - largest step while the rings ran, T_fast/60 (ps)
     - 4.28, 4.67
     - 6.14, 6.65
     - 3.09, 3.37
   * - cpu_s of the bench
     - 2,394
     - 2,382
     - about 2,610

- The counter alone misreads after 512 and 1,024 pulses at every corner. Eight clock periods after
  the halt (2.2 ns at tt, 3.2 ns at ss_hot and 1.6 ns at ff_cold), q8 still stands between the logic
  levels (0.52 of the supply at ss_hot, 0.75 at tt) or has fallen without q9 rising, and ovf is still low
  at 1,024, while done rises 1.3 to 2.5 ns after halt in the converter. A count of 512 or more needs an
  interval of over 4 ns, so the full period is not affected, but an overflow from a missed stop is
  flagged late. This is open in tdc_cnt.
- The bench needs about 40 CPU-minutes a corner on the loaded machine, against 25 in the budget. The
  five window-length conversions cost 886 to 1,007 s and the range conversion 525 to 907 s, and
  calibration visits two trims at ss_hot (334 and 448 s).

Bench CPU
~~~~~~~~~

The last CI run of the schematic took 1,911 s of CPU for this bench at tt, 2,561 s at ss_hot and 2,137 s
at ff_cold, against a line of 25 CPU-minutes (1,500 s) a corner. That run's decks keep every time point,
and they show where the time goes. While the rings run, a deck takes 191 (ss_hot) to 372 (ff_cold) time
points a ns at the forced step, and elsewhere 45 to 66. The forcing already ends at done and the 50 ps
step holds in the rest of each slot, so 75 to 94 % of a conversion deck's points fall in its conversions,
and the CPU follows their length. Two changes cut it without touching a conversion or the step while the
rings run.

- The conversion decks and the counter deck solve with KLU. On the first window-length conversion at tt
  (by hand) it took the same 4,247 time points as ngspice's default solver, alike to 2e-21 s, with the
  same measures, in 7.6 % less CPU (103.5 s against 112.0 s).
- The half period at the trim selected, the window-length set and the range conversion share one deck,
  which saves the start-up and the tail of two decks. In that deck the later slots start after 100 ns,
  where ngspice prints a measure, and the bench wrote its source times, to 1 ps. The first run of the
  shared deck (ss_hot) therefore read range_ps as 2,598 against 2,598.7. The bench's decks now write
  their source times to nine digits and measure each interval from start to stop directly.

The following were examined and left as they are.

- The window-length set. Its ends, 0.25 and 0.6 ns, lie at the ends of the window that TRACK uses (near
  the shortest convertible interval, and D plus about one coarse step). In the CI run at ss_hot they held
  10,225 of the window deck's 31,179 time points.
- The slot margins and the gaps between slots. A gap holds the wait of one clk_q cycle at 533 MHz after
  arm falls and the two CLK cycles from arm to start, at the 50 ps step, and the slot schedule also sizes
  the converter fit's decks.
- The step while the rings run. Its mean there is 0.79 to 0.80 of T_fast/60 (5.24 ps against 6.64 ps at
  ss_hot) and its largest about 0.92. A forcing nearer T_fast/60 needs the bench's counts shown
  unchanged at half that step first (design review, L13).

The runs below are ``signoff sim`` of this bench alone, one corner each, schematic, on the loaded
machine. Every count, the counter's readings, trim and n_ref are those of the CI run, and done_fall_ns,
conv_half_ns, halt_to_done_ns and conv_window_ns agree with it to 1 ps. The ss_hot run was made before
the source times and intervals were made precise.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - cpu_s, CI run
     - 1,911
     - 2,561
     - 2,137
   * - cpu_s, shared deck and KLU
     - 1,617
     - 2,047
     - 1,649
   * - shared deck, counter deck (s)
     - 1,436, 155
     - 1,613, 186 (cal_trim8 233)
     - 1,465, 133
   * - step_ps, CI run and now
     - 10.1749, 10.1751
     - 8.4695, 8.4693
     - 8.4085, 8.4084
   * - offset, CI run and now
     - 11.114, 11.118
     - 15.657, 15.705
     - 10.870, 10.859
   * - range_ps, CI run and now
     - 2,599.0, 2,599.0
     - 2,598.7, 2,598 (printed to 1 ps)
     - 2,599.1, 2,599.2
   * - largest step while the rings ran, CI run and now (ps)
     - 4.28, 4.37
     - 6.14, 6.14
     - 3.09, 3.09

The bench stays over its line at every corner run. At ss_hot the line cannot be met with the conversions
that the architecture asks for (section 6) at the step that L13 sets: in the CI run the two calibration
conversions, the range conversion and the counter deck alone took 1,665 s, before any window-length
conversion, and KLU takes about 8 % of that.

Front end and window delay
~~~~~~~~~~~~~~~~~~~~~~~~~~

The start leg copies a stop leg: an input inverter, two pass-gate levels, an inverter and the window
select, then the driver of the start flop's clock. Its first level takes clk_t when win is low and clk_c
when win is high. The stop multiplexer's output passes the window select too, straight through for full
conversions and through a chain of ten NAND cells for window conversions. The chain copies the delay
line's return cells (0.84 and 1.1 µm, 1 fF of wire each), so the window delay D follows the master's
coarse step over corners, and its first gate is held by win, so the chain idles in full conversions. The
start leg's select keeps its chain input off and carries a copy of the chain's first gate as load, so in
a full conversion both legs pass the same stages.

The front end's control pins are given below.

=======  =========================================================================================
Pin      Function
=======  =========================================================================================
sel0,    stop source: 0 clk_c, 1 mst, 2 lead, 3 clk_t
sel1
win      low: full conversion from the armed clk_t fall; high: window conversion from the armed
         clk_c fall to the selected source's fall delayed by D
=======  =========================================================================================

win and sel are set before arm rises and held until the conversion has ended. A window conversion starts
on the clk_c fall that comes with the clk_d rise that retimes arm, half a period before a full conversion
would start, so armq must settle before that same clk_c fall reaches the start flop. It does, with the
margins in the table below, because the start leg is much longer than armq's delay from clk_d.

The table below gives the figures of ``benches/window_check.sp`` (schematic, 400 MHz, trim 9, maximum
step 3.2 ps throughout, one ngspice thread). The tt and ss_hot runs used the deck as committed. The
ff_cold run used a copy with shorter conversion slots, sized for that corner's faster rings.

==========================================  =========  =========  =========
Figure                                      tt         ss_hot     ff_cold
==========================================  =========  =========  =========
stop leg, full conversion (ps)              453.6      660.9      311.1
stop skew, four sources, full (ps)          1.2        1.2        0.7
stop skew, four sources, window (ps)        2.9        3.4        2.0
stop skew, clk_c against mst, window (ps)   1.2        1.3        0.8
start leg, clk_t and clk_c (ps)             451.1,     657.5,     309.4,
                                            453.3      661.3      311.0
window delay D, clk_c and mst (ps)          399.5,     565.3,     287.8,
                                            399.7      565.5      288.0
segment coarse step, largest (ps)           102.9      148.0      73.3
D less two segment steps (ps)               193.7      269.3      141.2
armq settled before the window start (ps)   329        485        222
N_wr, window reference                      54         62         48
N_w, master 120 ps early                    42         51         32
full conversion of 0.4 ns                   55         48         none
full conversion of 0.2 ns                   32         30         none
full conversion of 0.1 ns                   23         20         24
window reference conversion time (ns)       18.0       28.5       11.8
done low after arm falls (ns)               2.13       3.07       1.53
CPU of the run (s)                          1734       1793       877
==========================================  =========  =========  =========

At ff_cold the slots of the 0.4 and 0.2 ns conversions ended before done rose, so those two counts
were read while the converter still ran and are left out. The window master conversion stops 120 ps
before the reference, and it read 12, 11 and 16 counts less than N_wr, against 12.8, 11.2 and 15.2 counts
from the steps of the full conversions (9.4, 10.7 and 7.9 ps). The same deck with the front end as it was
before the window path (window slots not armed, tt, 663 s of CPU) read 55, 32 and 22 for 0.4, 0.2 and
0.1 ns, against 55, 32 and 23 now. The rings see each interval about 3 ps longer than before (406.4
against 403.4 ps for 0.4 ns), because the stop legs now come out 2.5 to 3.7 ps slower than the start leg
(tt). That is a third of a count of offset, which CAL's offset conversion removes and which cancels in
N_mst - N_ref and in a window error.

The segment's coarse step is the segment bench's largest step (``signoff sim``, schematic, 533 MHz). A
short deck of two segments at coarse 2 and 3, fine 0, read steps of 92.0, 131.5 and 65.5 ps at tt, ss_hot
and ff_cold (schematic, 533 MHz, 60, 77 and 72 s of CPU), so the largest step is the safe figure. The
0.1 ns conversions read in line with the longer ones at every corner, so the converter's shortest
convertible interval is under 0.1 ns with this front end. The front end alone, swept in 25 ps steps on a
deck of its own (tt, schematic), started the fast ring for 55 ps and missed 30 ps. D therefore exceeds the
shortest interval plus two segment steps by more than 93, 169 and 41 ps at tt, ss_hot and ff_cold. The
ten cells keep the 0.4 ns that the Arovern architecture (section 4) plans for at tt, so a window
conversion runs the laps that its time budget assumes.

The failures below were met while the window path was built.

- A second full input inverter on clk_c moved the clk_c fall by 13.3 ps at tt (a probe of clk_rx with one
  and with two TDC inputs on clk_c, schematic). clk_rx's clk_c stage is weak on purpose, so that its light
  load matches the delay of the loaded clk_t stage. Every input inverter of the front end is now half
  size (0.3 and 0.2 µm), clk_c feeds one in the stop multiplexer and one in the start leg, and dummy
  halves on mst, lead and clk_t keep every pin at the gate area that clk_rx and the master line were
  sized for.
- With the half inputs, the window select and the chain's first gate on mob, each leg takes about
  450 ps at tt against 280 ps before (front-end deck, schematic). Start and stop legs grew nearly alike,
  as the comparison above shows.
- Eight NAND cells gave D = 311 ps at tt (front-end deck), short of the 0.4 ns that the window budget
  plans for and of 0.2 ns plus two segment steps. Ten give 398 ps there and 399.5 ps in the check deck.
- The first check deck changed sel 0.35 ns before the edge that it timed. At ss_hot the chain was still
  settling from the change, and clk_c read 25 ps faster than mst through D. The deck now holds every
  setting for two periods and times the second.

6. Control logic
----------------

The logic bench closes the loop around the behavioural models in Icarus.

TRACK measures the master through window conversions. A window conversion starts on clk_c's fall and
stops on the selected source delayed by the converter's window delay D, so the window reference
conversion (stop clk_c) reads N_wr and the window master conversion (stop mst) reads N_w. The error is
e = N_w - N_wr, with the scale and sign of N_mst - N_ref. N_wr sits in an 8-bit register of the
sequencer that no register address reaches, and D moves with the corner, so every entry into TRACK
converts N_wr before its first window master conversion. CAL, COARSE, the warm start's N_ref and lead
checks, the N_ref check of a locked slot and SELFTEST keep full conversions. TRACK reads no N_mst, so the
lead check takes N_ref + e of the last window master conversion in its place.

The master line holds two segment codes, A for the first segment and B for the second, and every master
write sets both. The position of a code is L = c K + f, where c is the coarse code, f the fine code and
K the number of LSBs in a coarse step. A step up from fine 15 carries to the next coarse code at fine
16 - K, and a step down from fine 0 borrows at fine K - 1, so every step moves a segment by one LSB. A
fixed carry to fine 8 moved a segment by 2 to 5 LSBs at the measured fine spans, and the two segments
then rested that far apart.

An update whose error lies outside the dead zone moves the master toward e = 0. While e lies more than
8 counts from zero both segments take two steps. Otherwise one segment takes one step, A when a longer master finds
both at the same position and B when a shorter one does, and the other segment in the other cases. A
thus stays at B or one LSB above it, across a carry too. A step that would pass either end of the codes
moves neither segment and loses track, as before.

COARSE finds K with one more full conversion of the master at (1, 15), which reads N_15, after the one
at (1, 8), which reads N_8. With STEP the coarse step in counts, K = round(7 STEP / (N_15 - N_8)),
clamped to 1 to 15, and 15 when N_15 - N_8 is below 1. The difference is held in the N_wr register,
which COARSE does not use, limited to 0 to 255 counts. K is then found from its top bit down in four clk_q cycles, since a one-cycle compare
took fourteen products and about 1,850 more Yosys cells. K sits in SPAN (address 10, reset value 10),
which a warm start takes like the other presets.

The dead zone follows the counts per segment LSB, STEP / (2K), so that it exceeds one segment's step by
0.4 count and is no wider.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Counts per LSB
     - Condition
     - Zone
   * - up to 1.6
     - 5 STEP <= 16 K
     - 0 to +1
   * - above 1.6
     - 5 STEP > 16 K
     - -1 to +1

The slave moves toward B, as B stood before the update, once at every window master result of TRACK,
before and after LOCK and in the zone or not, from the first update after TRACK is entered. Within two
LSBs of B it takes B's code, and otherwise it takes two single steps toward it, so no move exceeds two
LSBs and none changes the coarse code without the fine code. The slave keeps its code in COARSE, HOLD and
SELFTEST and through a warm start's lead and N_ref checks. LOCK waits for the slave at B's exact code.
From reset the slave climbs from 0/0, so in the logic bench lock from EN now takes 2,380 ns at 400 MHz
(54 LSBs in 27 moves) and 1,276 ns at 533 MHz, against 880 and 885 ns when the slave copied the master in
coarse steps once it held (behavioural loop, Icarus, D of 400 ps). The lock budget of the Arovern
architecture (section 5) counts about 15 such moves at tt, so the climb sets lock from reset wherever the
lock point lies high.

K comes from a single conversion of 14 LSBs, so it carries one count of quantisation. The behavioural
line's default LSB of 6.47 ps (0.66 count at 9.8 ps) gives N_15 - N_8 of 9 counts and SPAN 15 against the 13.9
LSBs of its coarse step, and a carry there moves a segment by -0.6 ps instead of one LSB. At the spans of
1.28 and 1.65 steps the bench finds K at the nearest value (12 and 9).

The conversions of TRACK come in the order below, where F is a full N_ref conversion, R a window
reference conversion, M a window master conversion and L a full conversion of the lead source.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Phase
     - Conversions
   * - entry from COARSE or a warm start
     - R, then M
   * - updates before LOCK
     - one M an update, with R ahead of every fourth update (R M M M M R M ...)
   * - warm start, once the master has held
     - L, then F; a match with the slave in place raises LOCK and opens the first slot
   * - locked slot, every 16 clk_q cycles
     - R M, with F ahead of them in every 16th slot; the converter idles between slots
   * - leaving HOLD
     - F R M before any code moves

A master that falls more than D ahead of clk_c misses its window stop, and the next stop a period
later ends the conversion with a count near T/step, which would read as a large error of the wrong sign.
A window count above N_ref less OFFSET, or one over 255 that N_wr could not hold, is therefore a failed
conversion. LOL is set and COARSE restarts, or a warm start whose presets are not yet confirmed falls back
to CAL.

The stop select and the window bit (tdc_sel, tdc_win) follow the sequencer's request while the converter
is idle, and arm rises only on a clk_q edge at which both already match it. Both are therefore steady for
at least one clk_q cycle before arm rises and are held until the conversion has ended. A conversion whose
stop or window bit differs from the one before costs one more cycle. With a converter that answers within
one clk_q cycle, a conversion takes four cycles from arm to arm, or five after such a change
(warm_settling).

The logic held 140 flip-flops (Yosys, ``make build``) after N_wr (8), the update and slot counter (4),
the window bit (1) and a fourth step bit were added. Yosys recodes a state register one-hot on its own,
which gave 147 flip-flops with the 11 steps of TRACK, so the step register carries
``fsm_encoding = "none"`` and stays binary. The second master code (7) and SPAN (4) then brought it to
151, over the limit of 150. The trim search now keeps a one-bit flag for its last bit in place of its
4-bit mask, because the bit under search is always the lowest set bit of the trim, and SELFTEST keeps
its lead result in big_last, which only TRACK reads otherwise. The logic now holds 147 flip-flops, and
Yosys counts 3,872 cells before mapping, against 2,598 with one master code.

The loop bench's co-simulation wrapper takes a warm start's presets without register writes. When its
CTRL_REG carries WARM, it releases the controller's reset synchroniser and loads PERIOD, TRIM, N_ref,
STEP, SPAN and the codes by hierarchical force and release as soon as the rst_n pin rises, and it drives the
CTRL write on the register port. The first clk_q edge after the release then takes the warm start in the
RTL, with its window check, and writes the codes out, and the second edge arms the window reference
conversion. The wrapper forces both master segments to CODE_M_REG and K to SPAN_REG (10 by default).
With the register writes, SPAN's among them, these were the eleventh and twelfth edges. A test compares 160 clk_q
edges of both against a stand-in converter, output for output. Without WARM the wrapper writes PERIOD and
CTRL after the reset release, as before.

HOLD and SELFTEST are taken from TRACK only. In HOLD the converter is not armed, neither code is
written and LOCK keeps its value. On leaving HOLD the controller converts N_ref, N_wr and then the
master before any code may move, and an N_ref that moved by more than one count sets LOL and restarts
COARSE. That first conversion waits until 16 clk_q cycles after HOLD was entered, so that a conversion
dropped on entry can no longer raise done into the synchroniser. The master line still runs on clk_t in
HOLD, because the analog side has no gate for it and the code bus is left as it is.

SELFTEST drops LOCK, sets both master segments to A's coarse code and fine code 8, converts
the lead source and moves the master by the update rule on its error against N_ref, then converts the lag source
and moves it back, both through full conversions. Both errors are tens of counts, so each move is two
steps of both segments. PASS is set when L_A + L_B rose on the lead source and fell on the lag source. The slave keeps its code, LOL is not set, and COARSE then acquires again without
setting LOL. CTRL reads SELFTEST as 1 while the test runs.

CAL removes the converter's offset. At the first trim it converts N_ref and then the lag source (the
next clk_t edge), which reads N_T, and stores 2 N_ref - N_T as the offset in OFFSET (address 11, a signed
byte, moved from address 10 when SPAN took it). That trim is judged on N_T - N_ref and every later trim on its count less the offset, against the
window of T/2/(11 ps) to T/2/(8 ps). An offset outside the signed byte sets CAL_FAIL. TRACK still compares
raw counts, in which the offset cancels. OFFSET is a warm-start preset like TRIM, and a warm start judges
its N_ref preset less OFFSET. OFFSET resets to 0, so a warm start that writes no OFFSET is judged on the
raw N_ref as before. The offset is measured at trim 8 and used at every trim. If it is a fixed time, its
count grows as the step shrinks (12 counts at 9.8 ps are 14.7 at 8 ps), which moves a window edge by
under 2 %. OFFSET added 8 flip-flops, for 131 before window conversions.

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
bench of this landing (42 cases, no failure, no unknown output bit after reset, 2.2 s of CPU). Every LOL
case checks the conversion on which LOL rose, and every case counts as a protocol fault any window
conversion outside TRACK, a master or lead conversion of the wrong kind in TRACK, a window master
conversion with no N_wr since TRACK began or a fifth update without one, and a select or window bit that
changes on the arming edge or while armed. A slave move of more than two LSBs, a plain coarse step of
the slave and a master write in TRACK that leaves L_A - L_B outside 0 to 1 are protocol faults too, and
slave_bounded reports them over the whole bench.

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
   * - frequency_step
     - 533 to 400 MHz while locked: the master 312 ps early, LOL from a coarse error in two updates
     - pass
   * - drift
     - delays +7.5 % while locked: LOL from N_ref moved within 17 slots, relock
     - pass
   * - line_step, saturation
     - LOL from a coarse error in two updates, and from a code at its end
     - pass
   * - missed_stop
     - line 0.65 times as slow from lock, master 446 ps ahead of clk_c against D of 400 ps: LOL from the
       missed stop, no code write before COARSE's 0/8, relock
     - pass
   * - reference_cadence
     - cold start: R M M M M R M M M before LOCK, then 40 locked slots of R M with F every 16th slot,
       slots of 16 to 21 cycles, the converter idle at least 2 cycles between slots
     - pass
   * - warm_lock, warm_settling
     - warm start: R first, then M, and L F before LOCK; with a converter that answers within a cycle,
       LOCK and the first locked update on the cycle that the conversions' order predicts
     - pass
   * - warm_without_n_wr
     - warm start from reset with D of 480 ps: N_wr read 49 as predicted, first error +6 as predicted,
       no LOL, lock without CAL or COARSE
     - pass
   * - warm_stale_n_wr
     - D moved from 400 to 330 ps while EN was low: N_wr 41 replaced by 34, first error -6, no LOL
     - pass
   * - hold
     - 300 cycles of HOLD, then F R M before any code write, no LOL
     - pass
   * - hold_drift
     - delays +7.5 % in HOLD: F first on leaving, LOL within 16 cycles, relock
     - pass
   * - selftest_lock, selftest_top
     - from lock at 3/9 and at 7/15: master writes 8, 10, 8 in fine code with A equal to B, on full
       conversions of the lead source and the lag source, slave kept, no LOL to relock, PASS high
     - pass
   * - carry_128, borrow_128
     - LSB of 7.68 ps (fine span 1.28 steps): K from COARSE within one of the nearest, then a warm start
       four LSBs from a coarse boundary that the replicas place three counts from the lock point. Both
       segments cross it and end within one step of each other (L_A - L_B of 0 or 1), the slave at B,
       no master write in 8 locked slots
     - pass, K 12, A 3/6 B 3/5 and A B 3/10
   * - carry_165, borrow_165
     - the same at an LSB of 9.90 ps (fine span 1.65 steps)
     - pass, K 9, A B 3/7 and A B 3/8
   * - lsb_counts_1, lsb_counts_2
     - lock from reset at 1.0 and 2.0 counts per LSB: a zone of two and three counts as STEP and SPAN
       set it, no master write in 40 locked slots, slave at B
     - pass, K 9 and 5
   * - limit_cycle
     - 1.5 counts per LSB, so that a step of both segments (3 counts) exceeds the two-count zone: lock
       from reset and no master write in 40 locked slots
     - pass, K 6
   * - slave_climb
     - lock from reset at 400 MHz: the slave's first move on the first window master result of TRACK,
       0/0 to 3/9 in 27 moves, none over two LSBs and no plain coarse step
     - pass
   * - slave_bounded
     - every slave write of the bench within two LSBs and with no plain coarse step, every master write
       in TRACK with L_A - L_B of 0 or 1
     - pass, 887 slave writes

Each window case was also run on a copy of the RTL with its rule taken out. Without the missed-stop
rule missed_stop failed. With cadence starting at 0 on entry, so that TRACK began on the master, 31 of
the 33 cases failed and warm_settling read a first error of 47 against 6. With SELFTEST converting
through the window both self-test cases failed, and with a full N_ref in every slot reference_cadence and
frequency_step failed. The logic's fault entry plants a dead zone whose upper compare takes e < +1 in
place of e <= +1. Applied with ``patch -p1`` to a copy of this RTL, it gave one failed case in the logic
bench (``benches/logic.py``), warm_rest_plus_one, whose master then leaves e = +1.

The new cases were also run on copies of the RTL with a rule taken out. With carries and borrows to
fine 8, 32 of the 42 cases failed, among them the four carry and borrow cases, three of them with the
segments 20.7 to 36.2 ps apart, and slave_bounded counted 88 slave moves over two LSBs. With both segments moving at every
update, limit_cycle found no lock from reset.

The cases below changed their expectations with these rules.

- selftest_lock and selftest_top expected fine codes 8, 9, 8. The lead and lag errors lie far beyond
  8 counts, so both segments now take two steps, and the cases expect 8, 10, 8 with A equal to B.
- registers read address 11 as a spare register. It now holds OFFSET, address 12 is the spare, and SPAN
  is read at reset (10) and after a preset write, and CODE_M is checked to set both segments.
- reset checks 42 output bits with the second master code.
- The co-simulation preset test writes SPAN among its register writes, so that path warms on the
  eleventh clk_q edge, and its stand-in converter reads one count per segment LSB.

- With N_ref converted only every 16th slot, drift failed its 500 ns wait for LOL. The window followed
  the master from 3/9 to 3/4 while LOCK stayed high, and the slave, which follows only once the master has
  held for four slots, left CLK90 39.6 ps off over the 400 edges that the case then measured. N_ref
  moved by more than one count at the 16th slot, which sets LOL (Arovern architecture, section 4), so the
  case now waits 17 slots. Until then LOCK can stay high with CLK90 that far off after a sudden step of the
  delays.
- frequency_step had expected LOL from N_ref moved. A window reads the step to 400 MHz as an error of
  -32 counts, a coarse error in two successive updates, long before the next full N_ref.
- With D at 400 ps no code of the behavioural line reads e = +1 at trim 8, so warm_rest_plus_one found no
  start code. The case now lengthens D in 1 ps steps until one code does (402 ps).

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
  step that sets fine code 8 taken out), because the code step that the lead source forces saturates
  at 7/15. The test now starts the master at fine code 8, so a code at either end can move both ways.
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
- The two runs share nothing but the fit, so they ran side by side for a while, one ngspice thread each,
  until CI's scheduling needed one ngspice a bench. The transistor run starts its slave at the predicted
  lock point.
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

- Both runs now start in their preset state, from the model's prediction at the corner, and TRACK makes
  window conversions. The first loop bench run of this form under ``signoff sim`` (tt, schematic) locked
  at 533 MHz, from 1/4 (e -12) to LOCK at 449.0 ns at 1/8 against a predicted 1/7, static error 14.2 ps,
  with 1,478 s of CPU for the settling run and 1,058 s for the transistor run, against 2,489 s and
  2,434 s before. At 400 MHz the settling run locked at the predicted 2/12, static error 0.65 ps, but the
  transistor run's window master conversion read 61 where the settling run's fitted converter had read 63
  for the same start code, and its window reference 54 against 55. The fit's offset came from one
  conversion, centred in its bin, so it could be off by up to half a count. Three window conversions a
  third of a step apart now pin it to a third of a count: at tt they gave 11.96 counts in window
  conversions and 11.88 in full ones, against 12.23 from the single conversion. The transistor run's count
  is now held against the fitted converter's count for the interval that the run itself saw at the go
  nodes, because a count read in the other run also carries that run's own edge times.
- The logic loads its warm-start registers at the reset release through the co-simulation wrapper, so the
  reset pin now rises at 50 ns, where the segments' supply filters (400 ohm, 30 pF) have settled to a
  few millivolts, instead of 10 ns followed by eleven cycles of register writes.
- The master's start code was first counted out from the lock point at the model's counts per fine code,
  a straight line. At tt and 400 MHz five moves from 2/12 with SPAN 11 reached 3/7 through a carry to
  fine 5, and the settling run's first error was +4 where the line gave +14 (settling run by hand,
  schematic). The fine stage is not linear, and its upper codes, from which COARSE reads SPAN, move the
  segment more than its lower codes, so the carry from 2/15 to 3/5 moved the master by less than an LSB.
  The bench now walks the codes by the logic's step rule and reads the model's own window error at each,
  until it lies ten counts and a two-count margin outside the dead zone.
- At ss_hot the model's N_ref came out 18 counts above the fitted converter's (163 against 145 at
  400 MHz), and the settling run's warm start failed its N_ref check and fell back to calibration. The
  model took D as 400 ps, while the fit's window conversions put their go rises 563 ps apart there, and
  the difference went into every full conversion as a front-end skew. The model now takes D from those
  conversions.
- In the first CI run with both runs at every corner the settling run at tt and 400 MHz started at 3/9,
  read +10, and locked at 3/6 on both segments with its own error at +1, but the model read +7 there
  against 0 at its predicted 2/12, so the lock-point check set locked to 0. The model's segment table
  is wrong by some six counts at the codes just above the carry, which the in-place sweep around 2/12
  does not reach. The check tests the model, not the loop, so it now gives lock_point_error_counts and
  withholds model_error_pct, and locked follows the two runs alone.
- At ff_cold and 533 MHz no code below the lock point puts e ten counts under the zone, so the bench
  stopped before its runs. D is 287 ps there, and a window conversion reads a master at most D less the
  shortest convertible interval early, about 9 counts. D is short of the shortest interval plus one
  coarse step of the master (about 340 ps) at ff_cold, and the window delay needs more cells or cells
  that track the master less.
- At ss_hot and 533 MHz the settling run reached the zone in four updates and then hunted between 0/6
  over 0/5 and 0/6 on both segments, its window counts moving by one or two counts for one code (e from
  -1 to +2), so four quiet updates never came and LOCK did not rise in 96 clk_q cycles. One segment LSB
  is about 1.1 counts there, so a two-count zone leaves 0.9 count for count noise, too little. The run
  then ended at its stop time, and the control block's resume after the end made d_cosim report
  mismatched port counts, which the bench's early check took for a failed load.
- The hunting at ss_hot and 533 MHz came from the presets, not from the zone rule. The model predicted
  SPAN 13 from its segment table at 1/15, which came from the segment bench's load, while the master line
  in place read 1,062.0, 1,356.0 and 1,598.7 ps at 0/8, 1/8 and 1/15 on both segments (model's coarse
  deck by hand, ss_hot, 533 MHz, schematic). COARSE would read STEP 31 and SPAN 8 there, about 1.9 counts
  a segment LSB, and the logic would set the three-count zone. The settling run had moved 8 counts for
  two LSBs of both segments (0/1 to 0/3), 2 counts a segment LSB. In place at 400 MHz the same deck read
  STEP 21.5 counts and SPAN 7 at tt, against the model's 11, and STEP 15.4 and SPAN 7 at ff_cold, against
  10. The line's supply filter moves the delay by 12 to 13 ps after each code change, with its 12 ns
  time constant, so the deck holds each of the three codes for 12 cycles and fits one filter tail from
  each change. The model moves rows 0 and 1 of its table onto these delays, so its STEP, SPAN and zone
  are those that COARSE reads on the line.
- The start at ff_cold and 533 MHz was blocked by the model's shortest convertible interval of 0.2 ns,
  not by the front end. Window conversions on the tdc bench's deck (ff_cold, trim 6, 9.58 ps) with the
  master 50, 100, 150 and 200 ps early gave go intervals of 237, 189, 139 and 93 ps and counts of 35, 30,
  24 and 19, one count per 9 ps, and a master 250 ps early (about 43 ps) gave no conversion (deck by
  hand, schematic). D of 287 ps therefore exceeds the shortest interval by more than the master's coarse
  step at ff_cold (148 ps in place). Every converter fit now also converts a window 16 steps inside D,
  which must read within a count of the fitted law, and the model takes the shorter of 0.2 ns and that
  window as its shortest interval. With the in-place rows, the model bench at ff_cold had otherwise
  failed to lock from reset: COARSE jumped to 4/8 about 11 counts early, and the model took that window
  of 177 ps for a missed stop.
- The settling run's control block resumes after LOCK only while the run is short of its stop time.
- With these changes the loop bench locked at every corner and frequency (``signoff sim``, one corner each,
  schematic): static error 17.5 and 14.4 ps at tt, 14.5 and 13.5 ps at ss_hot and 3.4 and -2.2 ps at
  ff_cold (400 and 533 MHz), the transistor run's count within one of the fitted converter's at each,
  and 3,623 to 4,438 s of CPU a run. At ss_hot and 533 MHz SPAN 8 set the three-count zone and LOCK rose
  at 424.9 ns. The model bench read lock_time 1.69, 1.38 and 1.92 us at tt, ss_hot and ff_cold. No CI
  run has been made with these figures yet.
- Compared in ps, the settling runs disagree with the model by 35 % at tt and 533 MHz, 36 % at ss_hot
  and 25 % at ff_cold (by counts 20, 32 and 20 %), from logs replayed through the bench's own code. At
  lock the master's fall sits 18 to 30 ps after clk_c's at the core's nodes while the count reads e of -1
  to +1, so the converter's stop paths for mst and clk_c differ by more than their 4 ps budget. That
  skew is most of the static error, and the model, which sees the nodes, does not carry it.

10. Phase-domain model
----------------------

The model (``model/``) runs the loop by clk_q edge. The logic is a cycle-by-cycle copy of the sequencer
and the converter interface: the two-flop reset synchroniser, the host's register writes, CAL's binary
trim search with its offset conversion, COARSE's three master conversions and its coarse jump, TRACK with
its window conversions, the warm start's lead and N_ref checks, the slave's moves, LOCK, the locked
slots and SELFTEST. The stop select and window bit follow the request while the converter is idle, and
arm waits for them, so a conversion whose select or window bit differs from the one before costs one
more clk_q cycle, as in the RTL. HOLD is not modelled.

The master holds two codes, A for its first segment and B for its second. A code's position is
c K + f, where K is the number of fine LSBs in a coarse step (SPAN), and every step moves it by one. A
carry from fine 15 goes to fine 16 - K of the next coarse code, and a borrow from fine 0 goes to fine
K - 1 of the one below. COARSE converts the master at 0/8 and 1/8 for STEP and then once
more at 1/15 on both segments. With F the count from 1/8 to 1/15, K is round(7 STEP / F) within 1 to 15,
or 15 when F is under one count. A segment LSB is STEP / 2K counts, and the dead zone is {0, +1} while
that is at most 1.6 counts (5 STEP no more than 16 K) and {-1, 0, +1} above it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Window error
     - Update
   * - in the zone
     - no master move
   * - outside it, \|e\| up to 8
     - one segment one LSB: a longer master moves A when both positions are equal and B otherwise, a
       shorter one moves B when they are equal and A otherwise
   * - \|e\| over 8
     - both segments two LSBs
   * - a step that saturates
     - no move, and the loop loses track

A is therefore never more than one LSB ahead of B, and the slave follows B. At every window master
result in TRACK the slave moves toward B as it was before that update's move. It takes B's code when
the two are within two LSBs and otherwise takes two steps toward it, so it never takes a plain coarse
step. LOCK waits for the slave to reach B. After a cold start the slave climbs from its reset code 0/0
while the master settles, so the lock time includes that climb. SELFTEST centres both segments at fine
8 and applies the same update to the lead and lag conversions' full errors, judging the move on the sum
of both positions.

A full conversion reads N = ceil(Δ/step + offset), where Δ is the interval from the clk_t fall to the
first selected stop fall after it plus the front end's skew. A master line longer than a period therefore
stops on an earlier launch. A window conversion starts on clk_c's fall and stops on the source's fall
delayed by the window delay D, so the window reference reads N_wr = ceil(D/step + offset) and the window
master N_w = ceil((t_mst + D - t_clkc)/step + offset). A stop that comes less than 0.2 ns after the start
(the front end's shortest convertible interval) is missed, and the source's next edge, a period later,
ends the conversion. The logic takes a window count above N_ref less OFFSET, or above 255, as that miss.
The master line is the delays of both segments at their own codes plus the rest of the line in place.
The reference is T/2 plus the receiver's clk_c skew, the lead source the first segment and half the rest
of the line, and
the lag source one period. The transistor converter raises done after Δ/step laps of its slow ring and
1 ns more, and the fitted one of the settling run 1 ns after its stop. Ring jitter grows with the square
root of the laps, the reference jitter adds to both edges, and supply ripple moves the master line as a
sine. All three are seeded, and their sizes are estimates, because the kit's devices are silent in a
transient.

D is a parameter of the model bench, 400 ps, and is not measured. One window conversion with mst falling
with clk_c was tried by hand at tt on the tdc bench's deck with the window circuit merged in (schematic,
trim 9). go_slow rose at 9.44 ns, 1.9 ns ahead of the clk_c fall at 11.37 ns where the deck's schedule
starts the conversion, and done never rose within the slot, so no D was taken. The bench keeps D at
400 ps until a window conversion runs on that deck.

The model bench (``python3 benches/loop.py --model``) measures at its corner, on the schematic:

- the ring periods at every trim, and one transistor conversion of 0.4 ns for the offset and the
  converter's own step, as the loop bench's fit does;
- the segment on its bench deck at 400 MHz, at both fine ends of every coarse code and at every fine code
  of coarse 3; each row is its two ends joined by the shape of that sweep;
- the master line in place (receiver, master line, the converter's input inverters and the slave's input
  as loads), with both segments on one code bus, stepped through every second code within four LSB
  moves (at the SPAN that model reads) of the code where the model locks with a nominal converter of
  9.5 ps, three cycles a code and the first code again at the end, at
  400 MHz and again at 533 MHz, with a second sweep where the lock code on the corrected table lies near
  the end of the first or off it;
- the ring deck and the master line in place at one code again at 10 °C away (inward from the end of the
  range), which move the converter's steps and scale the segment table by the ratio of the first
  segment's delays.

The in-place sweep replaces the segment table along the codes of the walk by half of the measured line
less the rest of the line at the first code. Codes between measured ones are interpolated, and the rest
of each coarse row touched by the walk is moved by the change at the walk's nearest code. A code is
written on the bus 550 ps after the source's fall, about 200 ps after clk_t's rise as code_rt moves it.
The clk_t fall that follows still runs the old code (in the deck at tt the new code took effect one fall
later, whether the bus changed 1 ns before that fall or just after it), so it is left out. The segment
filters start at the operating point, so every delay is fitted as a settled value for each code under
one tail with the filter's 12 ns time constant. Measuring the first code again last pins that tail.

lock_time_us is the time from the reset release to LOCK at 400 MHz, with the transistor converter's
conversion times and the slave's climb from 0/0. relock_updates counts the master conversions after the
blocks are switched to the drifted set, while locked, before the first of eight locked conversions in
a row inside the dead zone.

``predict_start(converter_fit, lines, period)`` in ``benches/model_bench.py`` predicts the start of the
loop bench's runs. It takes the converter fit and the lines measured at that period, and returns the
values below, with the fitted converter's counts at the fit's trim and no noise. The loop bench starts
both of its runs from it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Value
   * - master_a, master, slave
     - lock point: A and B inside the dead zone, A level with B or one LSB ahead, whose master line
       comes nearest clk_c within three LSB moves of B where the model locked from reset; the slave
       is at B
   * - n_ref
     - full reference conversion, the N_ref that the logic reads
   * - n_wr
     - window reference conversion
   * - step
     - coarse step in counts as COARSE reads it, \|N(1/8) - N(0/8)\| (STEP)
   * - span, zone
     - LSBs per coarse step as COARSE reads it from N(1/15) (SPAN), and the zone's width in counts
   * - offset
     - 2 N_ref - N_T as CAL reads it (OFFSET)
   * - error
     - window e at the lock point
   * - fine_counts, lsb_counts
     - counts that one LSB of both segments moves the master near the lock point, and one LSB of one
       segment
   * - trim, cal_trim, cold_master
     - the trim used, the trim at which CAL settles from reset, and B where the model locked from reset

The bench under ``signoff sim`` at tt with the present logic gave the figures below (schematic decks,
D of 400 ps from its parameter, both master segments on one code bus in the in-place sweep). The trim
was 9, the converter step 9.36 ps and the offset 11.96 counts. On the segment bench the mean coarse
step was 96.0 ps and the fine LSB 10.05 ps, and in place the master line moved 13.29 ps a segment LSB
around 2/11. The master line less its segments was 285.8 ps at 2/11.

.. table:: Model figures at tt, 400 MHz (model fitted to schematic decks)

   ============================  ========  ====================================================
   Figure                        Value     Note
   ============================  ========  ====================================================
   lock_time_us                  1.69      28 conversions, 18 in TRACK, lock at 2/12, K 10
   relock_updates                14        drift to 37 °C: step +0.19 %, segment +0.16 %
   cpu_s                         568       converter 399, lines 101 and 33, drift 34
   ============================  ========  ====================================================

From reset COARSE read 88, 107 and 120 at 0/8, 1/8 and 1/15 (STEP 19, F 13, K 10) and TRACK began at
0.54 µs. The first error of -11 counts moved both segments two LSBs, and the master entered the zone at
the seventh update and held from the tenth. LOCK waited for the slave, which climbed from 0/0 to 2/12,
32 LSBs, two at each of the first 16 updates, and rose after the seventeenth. The climb sets the lock
time, which is under the 2 µs limit and over the 1.5 µs target.

relock_updates comes from the estimated ring and reference jitter. The same decks' stored outputs,
replayed through the model by hand without noise, relock in 0 updates. With the noise the master at
2/12 is 2.2 ps long, one segment LSB is 1.36 counts, and the window counts cross a bin edge now and
then, so e reads -1 or +2 in about one update of six and the master steps to 2/13 over 2/12 and back.
Eight locked updates in a row inside the zone then came after 14 updates.

The same run predicted the start below at the fit's trim (model, schematic decks).

.. table:: Predicted start at tt (model fitted to schematic decks)

   ============================  ========  ========
   Figure                        400 MHz   533 MHz
   ============================  ========  ========
   first segment                 2/12      1/8
   second segment and slave      2/12      1/7
   N_ref                         145       111
   N_wr                          54        54
   STEP                          22        22
   SPAN                          11        10
   zone (counts)                 2         2
   e at the lock point           0         0
   counts a segment LSB          1.36      1.38
   lock from reset               2/12      1/8
   ============================  ========  ========

At the fit's trim COARSE reads K of 11 at 400 MHz, one more than the 10 it read at the trim of the
run from reset. A segment LSB of 1.36 to 1.38 counts sits under the two-count zone with 0.62 count
to spare.

The figures below and the predicted start that follows them come from the former logic, which moved
both master segments together on every error outside {-1, 0, +1} and carried to fine 8. The bench
under ``signoff sim`` at tt (schematic decks, D of 400 ps from its parameter) gave them. The trim was
9, the converter step 9.36 ps and the offset 11.58 counts. On the segment bench the mean coarse step
was 96.0 ps and the fine LSB 10.04 ps, and in place the master line moved 13.27 ps a segment LSB
between 2/7 and 2/15. The master line less its segments was 285.9 ps at 2/11.

.. table:: Model figures at tt, 400 MHz, former logic (model fitted to schematic decks)

   ============================  ========  ====================================================
   Figure                        Value     Note
   ============================  ========  ====================================================
   lock_time_us                  0.99      16 conversions, lock at 2/12
   relock_updates                0         drift to 37 °C: step +0.19 %, segment +0.15 %
   lock_time_us, one segment     1.12      the architecture's law, not built
   cpu_s                         468       converter 163, lines 203 and 57, drift 44
   ============================  ========  ====================================================

Two runs of the same code gave these figures. The CPU above is that of the second. The first, made
beside more runs of other benches on the machine, took 669 s for the same decks.

Before window conversions the sign-off run gave 0.95 µs. The window conversions shorten every TRACK
update, but the select that now settles a cycle ahead of arm adds a cycle to every conversion whose
source or window bit changes, in CAL and COARSE too.

The same run predicted the start below at the fit's trim (model, schematic decks). The settling runs of
the last landing (tt, schematic) locked at 2/12 with N_ref read as 144 at 400 MHz and at 1/8 with 110 at
533 MHz, so both lock points are within one fine code of the prediction and both counts within the one
count that a warm start accepts.

.. table:: Predicted start at tt, former logic (model fitted to schematic decks)

   ============================  ========  ========
   Figure                        400 MHz   533 MHz
   ============================  ========  ========
   master and slave              2/12      1/7
   N_ref                         145       111
   N_wr                          54        54
   STEP                          22        22
   e at the lock point           0         -1
   counts a fine code            2.72      2.76
   lock from reset               2/12      1/8
   ============================  ========  ========

At 2.7 counts a fine code the master steps under the three counts of today's dead zone with 0.3 count
to spare.

The following failures were met while the model was built.

- The in-place master path kept lengthening by 9, 7, 6, 5 and 4 ps a cycle over seven cycles (tt,
  400 MHz, code 2/14). The segment filters start at the operating point, where the line draws nothing,
  and settle with their 12 ns time constant. Simulating five time constants would cost about four
  minutes of CPU, so the bench fits the settled value of each delay with that time constant.
- The model disagreed with the settling run by 67 % at tt and 400 MHz (settling run 2/15 to 2/12, model
  with one in-place code), and the loop bench printed model_error_pct of 80 in the sign-off run. The
  model took its fine step from the segment bench's load. The in-place sweep at tt and 400 MHz (master
  path deck by hand, schematic) stepped the master line by 26.5 ps a fine code between 2/8 and 2/14,
  13.3 ps a segment, where the segment bench gives about 10 ps, because the fine code also loads the
  replica that the segment drives: the replica's delay moved from 157 to 176 ps over the same codes.
  The model now takes the master line near lock from that sweep, and the replica is fitted code by code.
- The in-place sweep first stopped at tt because the line did not lengthen along its walk, which
  crossed the borrow from 3/0 to 2/8: in place 2/7 read 1,110.9 ps and 3/0 1,103.9 ps (model bench at
  tt, schematic, the sweep round 3/2). At 13.3 ps a segment LSB, eight LSBs are longer than the 96 ps
  coarse step, so the logic's borrow to fine 8 lengthens the master where it should shorten it. The
  fit now works row by row and allows it, and the sweep is centred where the model with a nominal
  converter locks, since COARSE, not the code nearest clk_c in the whole table, picks the row.
- At ff_cold the bench stops in the ring deck, as the loop bench's fit does. The deck's first run at
  4.2 ps sets the step to the fastest ring's sixtieth, 3.284 ps, and the second run at that step reads
  the fast periods 0.05 % shorter, which asks for 3.282 ps. The fit accepts a run only when its step is
  at or under the sixtieth of the periods that it measures itself, so the third run fails the same way by
  0.002 ps. Until the fit allows for it, the model gives no figure at ff_cold.
- At ss_hot the bench first stopped in the offset conversion, because done still read the full supply
  3 ns after arm fell. The converter is now judged against the next arm, and done fell 2.97 ns after
  arm against the 7.5 ns allowed (model bench under ``signoff sim`` at ss_hot, schematic). That run then
  stopped after its first in-place sweep. In place at 1/3 to 1/11 the master line moved 36 ps a fine
  code, 18 ps a segment LSB, where the segment bench gives 13.3 ps. At the fit's step of 9.43 ps
  (trim 11) that is 3.8 counts a fine code, over the three counts of today's dead zone. The same decks
  run through the model by hand cycle the master between 1/5 and 1/6 with e of -2 and +2 under today's
  law, so LOCK never rises, and lock in 1.08 µs under the one-segment law. The bench now names the
  cycle and fails, so lock_time has no value at ss_hot until the logic's step fits its dead zone
  (design review M15). The logic now moves one segment an update and sets the zone from STEP and
  SPAN, and the bench has not been run at ss_hot with it.
- The segment deck at 400 MHz with all 128 codes written in turn ran at about 4 s of CPU a simulated ns
  with the other loop runs on the machine, some 9 minutes. The bench measures 30 codes and fits the rest.

11. Mismatch bench
------------------

The mismatch bench (``benches/mismatch.sp``, a plain deck) drives one clk_rx from the bench's CLK source
at 533 MHz, a kit buffer through an rppd and cap_cmim network with a 100 ps edge at the pin. The slave
branch runs through the slave dl_segment and out_drv into the CLK90 pin and its fan-out-of-four buffer
into 100 fF, and clk_t runs through the master line (two segments and two path_rep, as in the core). The
converter's input inverters load clk_t, clk_c, lead and the master output, and div4 loads clk_d. The three
segments are reset and then written once with coarse 3 and fine 8, and the deck reads the stored codes
back from their registers before it prints a figure.

::

    CLK source ─► clk_rx ─┬─ slv ──► dl_segment ─► out_drv ─► CLK90 ─► buf_16 ─► 100 fF
                          ├─ clk_t ─► dl_segment ─► path_rep ─► dl_segment ─► path_rep ─► mst
                          ├─ clk_c ─► converter input          (lead and mst: converter inputs)
                          └─ clk_d ─► div4

Coarse 3 and fine 8 is the code at which the segment's first spread of 4.2 ps was found, so the two
compare directly. It is one coarse step above the lock point at 400 MHz (2/12) with four fine steps
less, and two coarse steps above the lock point at 533 MHz (1/8), both from the loop bench's settling
runs at tt, so its path passes more NAND cells than either lock code.

The deck takes every edge of one cycle, the fourth CLK rise, stage by stage, each as the first after the
edge that causes it, so a path longer than a period still pairs its own edges. It prints slave_error_ps,
the CLK-to-CLK90 delay less half of the master line's delay from the clk_t fall to its output's fall. The
master branch's own delay is left out, as it cancels in the loop, so with no mismatch the figure is the
design's offset of the slave path against half the master line. Each segment's delay and the receiver,
driver and replica stages are printed too. A stage longer than a period or a code that was not stored
leaves the figure out, and the run fails.

For a sample, signoff replaces the deck's model sections with the kit's mismatch sections (mos_tt_mismatch,
res_typ_mismatch, cap_typ_mismatch) and sets ``.option seed`` to the sample's number. The kit then draws
each device's threshold and mobility, scaled by the inverse root of its area, and its width and length.
The table below gives the bench's figures (schematic, 533 MHz, ``signoff sim``, one ngspice thread).

=====================  ============  =================================================================
Figure                 Value         Run
=====================  ============  =================================================================
offset, no mismatch    5.75 ps       tt, ``--samples 0``, 72 s of CPU
offset, no mismatch    5.72 ps       ss_hot, ``--samples 0``, 67 s of CPU
offset, no mismatch    3.51 ps       ff_cold, ``--samples 0``, 72 s of CPU
slave_error_ps mean    4.11 ps       tt, 30 samples, seeds 1 to 30, 74 s of CPU a sample
slave_error_ps σ       5.84 ps       same run
mean ± 3σ              -13.4 to      same run, against the specification's ±20 ps
                       21.6 ps
segment σ              3.45, 4.58,   same run, slave, first and second master segment
                       5.20 ps
segment σ, pooled      4.47 ps       same run, 90 delays about each segment's own mean
=====================  ============  =================================================================

The row is missed at tt by 1.6 ps, and two causes add up. The segments spread by 4.5 ps against the
3.3 ps of the Arovern architecture (section 5), and the slave segment less the mean of the two master
segments spread by 5.26 ps, 1.18 times the pooled figure, near the factor of 1.22 expected. The fixed
path, which that budget leaves out, adds its own spread: the receiver's slave branch plus out_drv less
the mean of the two replicas spread by 2.8 ps in the same samples. Wider devices in the segment's line,
in out_drv and in path_rep's driver and receiver copies would cut both. The kit's length spread of 2 nm
a device does not shrink with width, and longer devices cost the minimum delay at ss_hot (section 3), so
the sizes need a run of their own. Every block is left as it is until such a run shows the change.

The failures below were met while the bench was built.

- The first deck took 2,200 Newton iterations for its operating point in gmin stepping, a third of its
  CPU. With ``gminsteps=0 noopiter`` source stepping finds it in about 140 (tt, 75 s against 124 s).
- With the compact segment registers, source stepping alone (``gminsteps=0 noopiter``) found no operating
  point for 13 of the 30 samples at tt (mismatch bench under ``signoff sim``). The deck now takes
  ngspice's default search, and sample 3, one of the 13, then ran in 36 s of CPU.
- With ngspice's default search 6 of 30 samples (seeds 2, 5, 11, 21, 22 and 25) still found no operating
  point, and their transient operating point ended with NaN on every node. The kit's rppd alone under
  mismatch gave no NaN over 150 seeds at the bench's geometries, so the cause is the search, not a
  device. The dynamic nodes of div4 and of the registers have no DC path, and ``rshunt=1e12`` gives every
  node one. Seeds 2 and 25 then converged, and sample 3, which converged without it, moved by 0.015 ps
  in slave_error_ps and by at most 0.06 ps in any stage (runs by hand at tt).
  With the second master bus in the netlist every sample draws other values, and in the CI run 5 of 30
  samples (seeds 1, 19, 23, 25 and 27) still ended their transient operating point with the step too
  small, so the bench gives no figure. The other 25 give a mean of 4.9 ps and σ of 6.9 ps, 25.7 ps at
  3σ with the mean.
- In the logs of those five samples every search failed in turn (dynamic and true gmin stepping, source
  stepping, the transient operating point), and the last ended with NaN on every node. Run by hand, seed 1
  found its operating point once only the segment registers were guided to their reset state, while
  seed 23 still failed until div4 was also taken out, so both blocks leave the search without a clear
  state. The registers' storage nodes, clock gates and enable latches take the state that rst_n low and
  we low give them at time 0 anyway, and the deck now hands that state to the search by ``.nodeset``.
  div4 has no reset, and its dynamic nodes float while clk_d is high, so the search had left them near
  mid-rail (b1 at 0.51 V and b2 at 0.88 V in seed 2). An ``.ic`` now holds them in one state of the
  count for the operating point, and they run free from time 0.
- With both, all 30 samples find their operating point by dynamic gmin stepping (``signoff sim``, 30
  samples at tt, schematic, 24 to 37 s of CPU a sample). signoff gives 25.02 ps for the row, with
  slave_error_ps from -5.50 to 20.99 ps and σ of 6.74 ps, so the row is still missed at tt. The eight
  samples that had found a DC point before (seeds 2, 3, 6, 17, 21, 22, 26 and 30) moved by 0.001 ps at
  most. The 17 that had reached theirs through the transient operating point moved by -0.09 to
  +0.26 ps, because that search leaves the fine stage's floating nodes elsewhere. A unit whose switch is
  off leaves its channel node k floating. In seed 28 the transient search had left most k nodes at
  0.56 to 0.58 V, and the nine read at the DC point sat at 0.62 to 0.70 V, a difference still present
  in the measured cycle. Seed 28 run by hand with the new start state and its k nodes held at the old
  values gave the CI run's 20.7325 ps again, with every stage within 0.001 ps, against 20.992 ps from
  the DC point. These nodes float in the IP too, so a segment's delay carries their history, and in
  seed 28 the two start values moved the segments by 0.06 to 0.27 ps.
- The control block's ``vdd/2`` named the supply node's vector, not the parameter, so every threshold
  became a vector and the measures failed. The deck passes half the supply by ``.csparam``.
- The deck first carried ``.temp 27`` for runs by hand. signoff's own ``.temp`` comes ahead of the deck,
  so at ss_hot and ff_cold the deck's line would have set 27 °C. The line is gone, and the ss_hot and
  ff_cold runs above report 125 °C and -40 °C in their logs. The 30 samples ran before the change, at tt,
  where both lines say 27 °C.
- The segments' supply filters settle with a 12 ns time constant, and the bench reads its fourth cycle,
  7 ns in. Read on the thirteenth cycle the offset at tt is 4.65 ps against 5.75, with every segment
  about 17 ps slower (run by hand, no mismatch, 189 s of CPU), so the samples' mean sits about 1 ps high.
  A longer run would pass the bench's 2 minutes.
- At a 10 ps maximum step the offset at tt was 5.75 ps and at 5 ps 5.70 ps, with single segments moving
  by under 1 ps (runs by hand, no mismatch, 75 s and 117 s of CPU). The bench steps at 10 ps.

12. Supply ripple bench
-----------------------

The ripple bench (``benches/ripple.sp``, with its figures read by ``benches/ripple.py``) drives the slave
path alone. clk_rx is simulated whole, with its clk_t, clk_c and clk_d branches loaded by the input
capacitance of the master line, the stop multiplexer and the divider. The slave dl_segment keeps its own
rppd and MOS-capacitor filter, and out_drv drives the CLK90 pin and the fan-out-of-four buffer into
100 fF. The CLK source is the clock-path bench's kit buffer through rppd and cap_cmim (100 ps at the pin).
The source and the load buffer run on a clean supply, and every block of the IP shares one supply that
carries 20 mV peak at 20 MHz.

.. code-block:: text

   clean supply             IP supply, 1.2 V and 20 mV peak at 20 MHz            clean supply

   pulse ─► buf_8 ─► rppd ─► CLK ─► clk_rx ─► slv ─► dl_segment ─► out_drv ─► CLK90 ─► buf_16 ─► 100 fF
                             │      │                 ▲ rppd and 30 pF filter inside
                        cap_cmim    clk_t, clk_c,     code bus and we from kit buffers
                                    clk_d to caps

Kit buffers on the IP supply drive the code bus, and the write enable drops after five cycles, so the
registers hold the code through the record. The deck is run twice in one ngspice process, with the
ripple and with its amplitude at 0. Each record starts 70 ns after time 0 and lasts 108 ns. The ripple
runs from time 0, so the filter's DC drop (about 36 mV at tt) and the ripple's onset decay together,
and by 70 ns both are within 0.1 ps of their steady state (a quiet run at tt and 400 MHz settled to
0.06 ps by then). At every clock cycle the delay from the CLK rise to the next CLK90 rise, both at half
the nominal supply, is taken over 100 ns or more of CLK rises. jitter_pp_ps is the peak to peak of that
delay with the ripple, and floor_pp_ps the same without it. The script also prints the mean delay, its
error against a quarter period, the drift of the quiet record between its two halves, and the filter
node's ripple and drop.

The code is the loop's lock point at tt (2/12 at 400 MHz and 1/8 at 533 MHz, from the loop bench's
settling runs). At ss_hot and ff_cold no settling run has locked yet, so the code is the one whose CLK to
CLK90 delay without ripple comes closest to a quarter period, which puts the slave's delay closest to T/4
less the fixed path. It was found by a sweep of held codes on the same deck without ripple, each code
held 24 ns after a first settling of 70 ns, with the delay read from its last four cycles and the fine
LSB between the codes interpolated. The deck knows its corner only by its supply, so it picks the code
by vdd and fclk_mhz. The sweep gave the delays below.

.. list-table::
   :header-rows: 1
   :widths: 12 8 24 30 26

   * - Corner
     - MHz
     - Codes swept
     - Delay (ps)
     - Code taken
   * - ss_hot
     - 400
     - 0/15, 1/0, 1/8, 1/15, 2/0
     - 647.3, 538.3, 673.0, 790.9, 671.2
     - 1/5 (622 ps interpolated)
   * - ss_hot
     - 533
     - 0/0, 0/3, 0/6, 0/9
     - 400.0, 450.1, 500.9, 549.1
     - 0/4 (467 ps interpolated)
   * - ff_cold
     - 400
     - 5/0, 5/8, 5/15, 6/0
     - 542.5, 625.2, 699.3, 615.7
     - 5/8
   * - ff_cold
     - 533
     - 3/0, 3/5, 3/10, 3/15
     - 409.0, 460.8, 514.8, 567.7
     - 3/6 (471 ps interpolated)

The figures below come from ``signoff sim signoff/arovern.toml ripple`` at each corner and frequency, on
the schematic, at the deck's 20 ps maximum step. Every run met the specification's 35 ps.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 14 14 16 14 14

   * - Corner
     - MHz
     - Code
     - jitter_pp_ps
     - floor_pp_ps
     - quarter_error_ps
     - drift_ps
     - CPU (s)
   * - tt
     - 400
     - 2/12
     - 23.80
     - 0.05
     - 0.77
     - -0.01
     - 281
   * - tt
     - 533
     - 1/8
     - 18.02
     - 0.10
     - 14.96
     - -0.06
     - 445
   * - ss_hot
     - 400
     - 1/5
     - 23.00
     - 0.44
     - -1.02
     - -0.24
     - 389
   * - ss_hot
     - 533
     - 0/4
     - 16.86
     - 0.52
     - -1.38
     - -0.27
     - 458
   * - ff_cold
     - 400
     - 5/8
     - 20.43
     - 0.07
     - 1.99
     - 0.02
     - 385
   * - ff_cold
     - 533
     - 3/6
     - 15.93
     - 0.10
     - 3.29
     - 0.04
     - 379

The tt run at 533 MHz was made with a record of 105 ns, before it was lengthened (below), and measured
57 cycles over 105 ns of CLK rises as the longer record does. The delay moves as a clean sine at 20 MHz
at every corner. The worst case is tt at 400 MHz, and ss_hot stays under it, against the plan's estimate
of 29 ps there. Why ss_hot is not the worst was not studied. Its filter drop is 25 mV against 36 mV at
tt, and the cycle means of the filter node move by 20.5 to 21.8 mV peak to peak at every corner. The
quarter error at tt and 533 MHz matches the loop's static error at 1/8 (14.5 ps in the settling run),
since the loop locks on path_rep, which is faster than the fixed path.

At half the step (10 ps, the same deck by hand at tt and 400 MHz, ripple record only) jitter_pp_ps was
23.87 ps against 23.80 ps at 20 ps. The mean delay moved by 1.26 ps and no cycle by more than 1.41 ps,
nearly the same offset at every cycle. That run took 254 s of CPU for its one record.

- The deck first stepped at most 5 ps, and 40 ns took 161 s of CPU, about 4 s a simulated ns, since
  most points sat at the step limit between edges. Two records of 178 ns would have cost about
  24 minutes against the bench's 8. At 20 ps the edges still get the truncation-error steps they need,
  a run costs 5 to 8 minutes, and the figure held at half that step.
- The first run at tt and 400 MHz failed its own check: the record of 105 ns gave measured CLK rises
  exactly 100 ns apart, which the rounding of the edge times put just under 100 ns. The record is now
  108 ns, so the measured rises span 102.5 ns at 400 MHz and 105.1 ns at 533 MHz.

13. Glitch bench
----------------

The glitch bench drives the slave path as it sits in the loop and counts runt and missing CLK90 pulses
while the slave's code is written across its boundaries. The CLK source is a kit buffer through an rppd
and cap_cmim network. clk_rx drives the slave segment from its slave branch, and its other branches are
loaded by the master's entry stage on clk_t and a parked entry stage on clk_c (dl_entry), and by the
converter's front end (tdc_front) and div4 on clk_d. out_drv
drives the CLK90 pin, which is loaded by a kit buffer sized for a fan-out of four into a 100 fF MIM
capacitor on its own supply. code_rt drives the slave's code bus from kit buffers, whose inputs come
from a short PWL file of code words. A word is written every clk_q cycle with the write request high
for its first two CLK periods, and its edges lie half a period from every clk_d rise, so the retiming
register takes it whatever the divider's phase. code_rt opens the slave's latches for two CLK periods on
a request that follows two periods low, so this request gives the same strobe as the logic's request of
a whole clk_q cycle. The logic writes the slave at most once an update, so the bench leaves the slave
less time at each code than the loop does.

.. code-block:: text

   code words ─► kit buffers ─► code_rt (clk_d) ─► slave code bus, we_s ─┐
                                                                         ▼
   CLK source ─► CLK pin ─► clk_rx ─ slv ─► dl_segment (slave) ─► out_drv ─► CLK90 ─► FO4 buffer ─► 100 fF
                               ├─ clk_t ─► dl_entry (entry 0), tdc_front
                               ├─ clk_c ─► dl_entry (parked), tdc_front
                               └─ clk_d ─► code_rt, div4, tdc_front

A phase of CLK90 between two crossings of half the supply is a runt when it lasts less than 40 % or
more than 60 % of the period, or when it fails to pass 80 % (high) or 20 % (low) of the supply. A phase
that lasts k periods more than half a period holds k missing pulses. The figure runts is the sum of runt
phases and missing pulses from the first write to the end of the run. The bench also reads the slave's
registers at the end of each write and prints the words that were stored wrong (wrong_words). It fails
when the slave took none of the words other than a return to the reset code. The deck ends its run with
``rusage time``, and the post script prints the analysis time from the run's log as cpu_s, and fails when
the log holds none.

The words move the slave as the logic does in TRACK. A write moves it by at most two fine LSBs, and a
carry from c/15 to c+1/(16 - K) or a borrow from c/0 to c-1/(K - 1) counts as one LSB, so the slave never
takes a plain coarse step. K, the LSBs per coarse step, is 10 in the words, from the segment bench's fine
span of 1.45 steps at tt, so every carry lands at fine 6 and every borrow at fine 9. The logic measures
K in COARSE at the corner, 9 to 12 at the measured spans. Words made for another K put the carry at fine
16 - K and the borrow at fine K - 1, and the climb takes a different number of writes. On a segment
whose coarse step holds K' LSBs, these words move the delay at a carry or a borrow by K' - 9 LSBs, so
from none at K' = 9 to three at K' = 12. The words are generated by ``python3 benches/glitch.py
--words`` into ``benches/glitch_words.sp``, whose head lists every write.

A write costs four CLK periods, two in which the latches are open and two in which they hold the word
while the segment takes its fine half. The run ends four periods after its last write, so that the
phases which the last word moves are judged, and no request follows the last word. A climb from the
reset code 0/0 to the top code 7/15 and back takes 86 writes at two LSBs a write, and a run that crossed
every carry and every borrow once would still take 72 (0/0 to 7/6 and back to 0/9), or 81 through the
top code. At the 1.8 s of CPU a CLK period measured at ff_cold and 533 MHz (below) these runs would take
650, 550 and 610 s, at or near the bench's 10 minutes, so the boundaries are still shared between the
two frequencies of a corner, as the table below gives. Every run starts from the reset code, and every carry is crossed at 533 MHz, where
the fine capture at the top codes is latest. The deck solves with KLU, which took the same steps as
ngspice's default solver in 6 % less CPU over the first ten writes at tt (runs by hand).

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Runs
     - Writes
     - Boundaries crossed
   * - below 466 MHz (400)
     - 46
     - climb from 0/0 through the carries 0/1 to 3/4 to 4/6, then back through the borrows 4/3 to 1/0
       to 0/0
   * - 466 MHz and up (533)
     - 61
     - climb from 0/0 through every carry to 7/15, then back through the borrows 7/6, 6/5 and 5/4 to 4/9

With eight CLK periods a write the bench took 643 to 876 s of CPU a run in the last CI run (schematic,
Arovern, CI time), over its 10 minutes at every point. In the run at ff_cold and 533 MHz below, the
solver kept 39.6 time points a ns, 35 % of its steps were held at the 40 ps maximum step and covered
56 % of the run, and the 458 points before the first write were 2.4 % of it. CLK90's phases are judged
from the first write to the end, and an 80 ps maximum step cost more CPU through rejected steps (the
last item below), so the step and the start are kept, and the write was halved instead.

The runs below are ``signoff sim`` of the glitch bench with four CLK periods a write, on the schematic,
one at a time on a machine shared with other ngspice runs. CPU is the bench's cpu_s, beside that of the
same point in the last CI run with eight periods a write. In every run the slave's latches opened 0.62
to 0.85 periods after the request's edge and stayed open 1.97 to 1.99 periods, and the slave's
registers took each word 1.10 to 2.13 periods after the edge, before the read at 3.75 periods and the
next opening (read from the runs' waves at the corner's supply).

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 24 12 10 24

   * - Corner
     - MHz
     - runts
     - shortest, longest phase (%)
     - wrong_words
     - CPU (s)
     - CPU at eight periods (s)
   * - tt
     - 400
     - 0
     - 46.98, 53.41
     - 0
     - 339
     - 725
   * - tt
     - 533
     - 0
     - 46.12, 54.56
     - 0
     - 407
     - 829
   * - ss_hot
     - 400
     - 0
     - 45.94, 54.62
     - 0
     - 286
     - 643
   * - ss_hot
     - 533
     - 0
     - 44.76, 56.17
     - 0
     - 371
     - 732
   * - ff_cold
     - 400
     - 0
     - 47.92, 52.17
     - 0
     - 430
     - 785
   * - ff_cold
     - 533
     - 0
     - 47.17, 53.24
     - 0
     - 466
     - 876

The first runs at ff_cold and ss_hot and 533 MHz wrote the request as a repeating pulse, which sent one
more request with the last word in the tail. The request is now one PWL pulse a word, the same up to
the tail. At ss_hot the two decks gave CLK90 edges within 0.5 ps of each other up to the tail and the
same phases, in 358 and 371 s. At ff_cold the first gave phases of 47.03 and 53.02 % in 444 s. Its edges
matched those of the run in the table within 0.5 ps up to write 38 and from write 56 on, but lay up to
23.6 ps apart (1.3 % of the period) while the slave sat at coarse 7 and took the two borrows below it
(writes 38 to 55). The solver crossed CLK90's rising edges there in 40 ps steps, so another set of
breakpoints moves single edges by about 1 % of the period at the top codes of ff_cold. The spread lies
well inside every run's margin to the 40 and 60 % bounds, and the maximum step is the bench's as before.

The runs below were made with the same words at eight CLK periods a write, as ``signoff sim`` of the
glitch bench on the schematic, two at a time on a machine shared with other ngspice runs. CPU is the
bench's cpu_s. ss_hot and ff_cold at 400 MHz were not run with these words.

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
     - 46.18, 54.56
     - 0
     - 685
   * - ss_hot
     - 533
     - 0
     - 44.76, 56.17
     - 0
     - 600
   * - ff_cold
     - 533
     - 0
     - 47.07, 52.83
     - 0
     - 702
   * - tt
     - 400
     - 0
     - 46.88, 53.41
     - 0
     - 542

The same two runs made before the master strobe was widened, whose slave path is the same, gave the same
phases within 0.02 % in 593 s (tt) and 514 s (ss_hot). The run at 533 MHz therefore sits at or over the
bench's 10 minutes of CPU, depending on the machine's load and the corner, until the write was halved
(above). Moving the borrow 5/4 to the runs at 400 MHz would take five writes from the run at 533 MHz and
add ten to the other, whose writes cost more, so the split was left as it is.

The runs below were made with the earlier words, in which the slave took plain coarse steps at fine 8
and crossed each coarse boundary between fine 15 and fine 8. They are ``signoff sim`` of the glitch
bench on the schematic, one at a time on a machine shared with five to seven other ngspice runs. CPU is
that of the whole sim, and at 400 MHz, where the two runs were points of ``make review-r5``, the wall
time of each. ff_cold at 400 MHz has not been run.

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
- With the words of the logic's slave rule the plain coarse steps of the items above are gone, and the
  run at ss_hot and 533 MHz that gave three runts gave none, with CLK90's phases within 44.76 and
  56.17 %.
- Saving only the eleven written vectors took 103.5 s against 103.8 s over the first ten writes at tt
  (run side by side by hand), and an 80 ps maximum step took 118 s against 97 s, because more steps were
  rejected. Neither shortens the run.

14. Circuit faults
------------------

Two faults of the sign-off configuration are slips in a circuit's SPICE, each a patch that sign-off
applies to a copy of the project. Each must turn a row that the clean schematic meets into one that it
misses, and each was run with ``signoff sim`` in a copy of the project with its patch applied. The
two faults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 44 16 20

   * - Fault
     - Slip
     - Row
     - CPU a corner
   * - fine_msb_unit
     - The fine stage's bit 3 holds one capacitor unit, the size of bit 0, instead of eight.
     - fine_span
     - 74 to 80 s
   * - trim_loads_uninverted
     - The TDC ring's trim and base loads take their channels from the trim and base inputs instead of
       the inverted control lines, so every load is on while its input is low.
     - lock_time
     - 17 to 20 s

With fine_msb_unit the fine code adds at most 8 units of load to the segment's output instead of 15, and
the span falls to about half. The segment bench on the patched copy (533 MHz, schematic) gave the
figures below, against those of the clean schematic (tt rerun here, ss_hot and ff_cold from the last CI
sign-off run). The fine sweep at coarse 3 also reversed once (a step of -59.0 ps at tt), where code 8
holds fewer units than code 7.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Corner
     - fine_span, patched (steps)
     - fine_span, clean (steps)
     - Smallest span, patched (ps)
   * - tt
     - 0.760
     - 1.446
     - 76.6
   * - ss_hot
     - 0.704
     - 1.280
     - 102.1
   * - ff_cold
     - 0.850
     - 1.651
     - 61.3

With trim_loads_uninverted the slow ring, whose inputs are all high, carries none of its 21 loads, while
the fast ring carries its base load and the trim loads of every low bit. The slow ring is then faster
than the fast ring at every trim, so no trim gives the step of 8 to 11 ps that calibration looks for.
The model bench (``signoff sim signoff/arovern.toml model``, schematic) finds this in its first deck, the
ring periods at every trim ("fast ring at trim 0 is not faster than the slow ring"). The model's
calibration then sets CAL_FAIL and LOCK never rises, so the bench prints lock_time_us and relock_updates
as infinite, with cal_fail = 1, and runs no other deck. The row has no finite value and fails at tt
(rerun after that change, 15.7 s of CPU). Before the change the bench stopped with a non-zero exit at
the same point, which sign-off counts as a crash and not as a catch. The ring deck's
steps, slow period less fast, ran from -17.2 to -5.0 ps at tt, -20.9 to -6.1 ps at ss_hot and -14.3 to
-4.2 ps at ff_cold. The clean schematic meets lock_time at tt and ss_hot, so those corners catch the
fault.

The trim bits driving the slow ring instead of the fast one, at the tdc level, were tried first. The
bench's ring deck does not use that level, so the fault was found only when the offset conversion never
ended, after about 650 s of CPU at tt, and the slip inside the ring was kept instead.

15. Power
---------

The power bench (``benches/power.py``, with the decks ``benches/power.sp`` and ``benches/power_tdc.sp``)
gives the power at 533 MHz while tracking and in HOLD. It sums an analog share from transistor runs and
the logic's share from OpenSTA.

The block run (``benches/power.sp``) wires the leaf blocks as the core, the master line and the converter
do, with a supply source for each block: clk_rx, the slave dl_segment, the master line's two segments and
two path_rep, out_drv, code_rt, div4, tdc_front, the slow and the fast tdc_ring, tdc_arb and tdc_cnt. CLK
comes from the benches' kit buffer through rppd and cap_cmim (100 ps at the pin), and CLK90 drives the
fan-out-of-four buffer into 100 fF. The source, the buffer and the kit buffers that stand for the logic's
outputs run on a bench supply that is not counted. code_rt writes the loop's tt lock point at 533 MHz
(1/8, from the loop bench's settling run) into all three segments in the first cycles, and no write
follows. The converter is never armed (trim 8), so its front end sees every clock, lead and mst edge
while the rings and counter stand still. The run records 8 periods from 50 ns while tracking, raises the
master line's hold input, and records 8 more periods 30 ns later. The segment filters (400 Ω into 30 pF,
a 13 MHz corner) have not fully settled by then, so the charge that each filter still takes (30 pF times
the change of its node over the record) is taken out of its segment's supply charge. The bench fails when
those charges exceed 10 % of a record's analog power. They were 4 µW of 868 µW while tracking and 12 µW
of 497 µW in HOLD. An earlier run with records from 30 ns and 20 ns after the hold edge took out 23 and
25 µW and gave the same figures within 0.5 µW for every block.

A run of the whole converter at the step that its rings need (T_fast/60) would cost most of the bench's
line, so the converter's conversions come from a short run of their own. ``benches/power_tdc.sp`` runs
one window master conversion with the master falling with clk_c, as at lock, which converts the window
delay alone, as the window reference conversion does. Its energy above the idle converter, measured over
whole periods before and after, is 14.71 pJ (count 50, done 16.9 ns after the start). The energy of both
window conversions is taken as this, and that of the full N_ref conversion made every 16th slot as this
times the ratio of the mean full and window counts (115 and 49 in the activity run), which overstates it
slightly because the front end's share does not grow with the count.

The logic is synthesised from the RTL by yosys on the kit's typical Liberty (3,149 cells, 148 of them
flip-flops). The netlist runs in Icarus in place of dll_ctrl inside the logic bench's behavioural loop
(``tests/logic/tb_power.sv``) at 533 MHz, with the kit's cell models stripped of their timing blocks,
which Icarus cannot read. From reset it locks, and after 64 more clk_q cycles, in TRACK or in HOLD, a VCD
of 1,024 clk_q cycles is written. OpenSTA reads it onto every pin of the netlist and gives report_power
with clk_q at 133.25 MHz. The same record counts the conversions: 125 window and 4 full conversions in
7.68 µs while tracking, or 17.5 window-conversion equivalents a microsecond, and no code write. A TRACK
record fails unless LOCK stays high, and a HOLD record unless mst_hold stays high, which stops the
behavioural master line.

The table below compares the figures with the budgets of the architecture (``signoff sim`` of the power
bench, tt, 533 MHz, schematic, logic from OpenSTA on the yosys netlist with the gate-level activity).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Part
     - Measured (mW)
     - Budget (mW)
   * - clk_rx
     - 0.180
     - 0.12
   * - three segments (slave 0.121, master 0.241)
     - 0.362
     - 0.60
   * - out_drv and two path_rep (0.026, 0.082, 0.048)
     - 0.156
     - 0.20
   * - div4 and code_rt
     - 0.024
     - 0.08
   * - converter (idle front end 0.146, conversions 0.257)
     - 0.403
     - 0.15
   * - logic
     - 1.220
     - 0.45
   * - tracking_mw
     - 2.345
     - 2.5 (target 1.9)

In HOLD the master segments draw 0.009 mW and both path_rep nothing, the analog blocks 0.497 mW in all
and the logic 1.130 mW, so hold_mw is 1.627 mW against the stretch row's 0.8 mW. The bench took 674 s of
CPU (523 s in the block run and 138 s in the conversion run), within its line of 15 CPU-minutes.

The failures below were found by this bench.

- The logic takes 1.22 mW against its 0.45 mW budget while tracking, and 1.13 mW in HOLD. The 148
  flip-flops take 1.16 mW, almost all of it internal power at their clock pins, which toggle at 133 MHz
  on every cycle, while the combinational cells take 0.06 mW. Tracking stays under the 2.5 mW limit only
  because the segments are under their budget. The proposed mend is clock gating in the RTL (the kit's
  sg13g2_lgcp_1), so that the code, N_ref and register flops, which change on a few cycles of a slot, are
  clocked only then. It is not made here and hold_mw stays over its stretch row.
- The converter takes 0.40 mW against 0.15 mW. The front end alone takes 0.146 mW while the rings stand
  still, because its arm retiming and its start and stop legs switch with clk_d, clk_t, clk_c, lead and
  mst on every cycle. Gating those legs while arm is low is the likely mend, and it was not tried. The
  conversions add 0.257 mW, since a locked slot of about 16 clk_q cycles holds two window conversions.
- clk_rx takes 0.180 mW against 0.12 mW. Its three branches drive the master line, the converter's start
  and stop legs and the divider on every cycle.

16. Master line gate in HOLD
----------------------------

HOLD stops the master line at its entry decoders. Each segment's eight entry cells are kit NOR4 cells
(sg13g2_nor4_1) whose fourth input is the segment's hold pin. With hold high no entry is selected, every
entry NAND output sits high, and the line and its output are static. With hold low the decoder works as
the NOR3 cells did. The gate acts on the select levels only, so the delay path is unchanged. mst_line
passes hold to both of its segments, arovern_core brings it out as a logic pin for the master line, and
the slave's hold is tied low by a kit tie-low cell.

The controller drives the pin from mst_hold, a flip-flop on clk_q that is high exactly while the
sequencer is in HOLD and low in reset. It falls on the edge that returns to TRACK, at which the
converter cannot yet be armed, so the master line runs for at least one clk_q cycle (four CLK cycles)
from a static state before the first conversion. After HOLD the conversions are still a full N_ref, a
window N_wr and a window N_mst before any code moves. The logic has 148 flip-flops.

The loop bench never enters HOLD, so its deck ties the core's hold pin low with a kit tie-low cell and
the co-simulation's output ports are unchanged.

The table below gives the runs that show the gate.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - segment bench, tt, schematic (``signoff sim``, 89 s of CPU)
     - minimum delay 166.4 ps, maximum delay 1029 ps, fine span 1.446 coarse steps, as before the change
   * - logic bench, case hold_gate (Icarus, behavioural blocks, 400 MHz)
     - mst_hold high through 100 clk_q cycles of HOLD with no master line edge, low after it, first arm
       8 CLK cycles after its fall, conversions FRMRMRMR after HOLD, mst_hold never off the HOLD state
   * - master line in place as in the model bench's path deck (receiver, both segments at 3/8,
       replicas, converter input loads), tt, 533 MHz, schematic, hold high from 20.5 to 45.5 ns, run by
       hand and not kept in the project (80 s of CPU)
     - 9 master output rises in the 15.5 ns before hold, none from its rise to its fall, 13 in the 23.9 ns
       after it. The selected entry's sel lies at 1.165 to 1.244 V while the line runs (1.166 to
       1.228 V with the former NOR3 decoder in the same deck) and below 5 mV in hold, where its entry NAND
       output stays above 1.134 V. sel rises 177 ps after hold falls.
   * - loop bench, tt, 533 MHz, schematic, logic in d_cosim, hold pin tied low (``signoff sim``,
       3,422 s of CPU)
     - locked = 1, LOCK at 449.0 ns in the settling run with both segments at 1/8, static error
       14.4 ps, transistor run N_w 38 against the fitted converter's 38

The segment bench's output falling edges, from which its figures are taken, agree with those of the
former NOR3 decoder within 0.01 ps after the first two cycles (both decks at tt, compared edge by edge).
The rising edge of the cycle that follows a coarse code change comes up to 1.05 ps later. The likely
cause is the NOR4's select, which rises through four series devices, but it was not isolated. With hold
on the NOR4's input next to the supply instead of the one next to the output, the same comparison gave
0.89 ps, so the pin order was kept.

The first master edge after hold falls is late by about 290 ps when hold falls while clk_t is high,
because the entry opens partway through the pulse. The following edges start about 60 ps short and
recover over some tens of ns as the segment supply filter settles, as they do after reset. The N_ref
and N_wr conversions come first after HOLD, so N_mst is taken some tens of ns later. No loop run has
covered HOLD.

17. Random jitter
-----------------

The noise bench (``benches/noise.py``, with the deck ``benches/noise.sp``) estimates the random jitter
that the 90-degree path adds to the CLK90 rise. ngspice has no periodic noise analysis and its devices
are silent in transient, so the figure is an estimate built from two kinds of simulation, and the bench
prints a note that says so. The deck is the ripple bench's slave path without the ripple: the kit buffer,
rppd and cap_cmim at the CLK pin, clk_rx with its other branches loaded, the slave dl_segment on its own
filter, out_drv, and the fan-out-of-four buffer into 100 fF on a clean supply. Every transient uses trap
with 200 steps a cycle, and one ngspice process runs at a time.

The bench takes these steps at each corner and frequency.

1. Code. A bisection over the 128 codes, one short transient a code (15 cycles for the first, 5 for the
   rest), finds two adjacent codes whose CLK to CLK90 delays lie either side of a quarter period, and
   takes the nearer one. No code is carried over from another run.
2. Bias run. Four cycles at that code, with every node saved over the last one. Each timed node's
   crossings at evenly spread shares of its swing (five a node for up to eight nodes, fewer on longer
   paths) set its kick times, and the voltages of every node at those times set the bias points.
3. Kicks. One transient with a 0.5 fC triangular kick, 2 ps wide, in each kicked cycle, on one node at
   one of its kick times. Six cycles settle first, and an unkicked reference cycle comes before, after
   every four kicks and last. The shift of each kicked CLK90 rise against the line through the
   reference cycles on either side, divided by the charge, is the sensitivity h(t) of that node at that
   time.
4. Device noise. At each kick time every node of the deck is held at its transient voltage by a DC
   source, except the internal nodes of the line's NAND stacks and of the fine-stage units, which float.
   .noise (sparse solver, 100 kHz to 100 GHz) then gives the noise current that the kicked node draws
   from its hold, which holds the noise of every device on the node, series devices included.
5. Sum. For each node, G(f) is the integral of h(t) √S(f, t) e^(−j2πft) over the node's edge, with h
   falling linearly to zero at the ends of the edge and S held flat above 100 GHz. Different nodes
   carry independent noise, so their \|G\|² add. A delay line does not accumulate errors from cycle to
   cycle, and its error is sampled once a cycle, so the density above half the clock folds into the
   band below it. The band runs from 1 MHz to 266 MHz or to half the clock, whichever is lower (200 MHz
   at 400 MHz). Flicker sets the density up to about 100 MHz, and the 1 MHz edge bounds its share.

The timed nodes are slv (clk_rx), the selected entry, the r and t nodes of every cell passed and the
segment output (dl_segment), and CLK90 (out_drv). The clock source and the load buffer are outside the
IP and are left out. The static nodes (the supply filter, the idle entries and the code registers) do
not move during the edge and are left out too. The filter's own thermal noise is kT/C on 30 pF, about
12 µV rms over all frequencies, which at the path's supply sensitivity of about 1 ps/mV is near 0.01 ps.

The figures below come from ``signoff sim signoff/arovern.toml noise`` at each corner and frequency, on
the schematic. Every run met the specification's 2 ps by a wide margin, and every block stays inside its
share of the plan's 1.4 ps target (clk_rx 0.5, slave segment 1.2, out_drv 0.5 ps). The quarter error is
the kick run's reference delay less a quarter period, and the kick floor is the rms noise of one
cycle's delay among the reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 11 7 9 10 10 10 10 11 10 10

   * - Corner
     - MHz
     - Code
     - rj (ps)
     - clk_rx (ps)
     - segment (ps)
     - out_drv (ps)
     - Quarter error (ps)
     - Kick floor (ps)
     - CPU (s)
   * - tt
     - 400
     - 2/12
     - 0.266
     - 0.042
     - 0.245
     - 0.094
     - −0.3
     - 0.012
     - 165
   * - tt
     - 533
     - 1/7
     - 0.210
     - 0.041
     - 0.191
     - 0.078
     - 0.8
     - 0.021
     - 132
   * - ss_hot
     - 400
     - 0/14
     - 0.309
     - 0.069
     - 0.254
     - 0.161
     - 6.4
     - 0.007
     - 123
   * - ss_hot
     - 533
     - 0/4
     - 0.242
     - 0.064
     - 0.209
     - 0.103
     - −0.9
     - 0.042
     - 128
   * - ff_cold
     - 400
     - 4/15
     - 0.201
     - 0.012
     - 0.189
     - 0.069
     - 2.1
     - 0.034
     - 158
   * - ff_cold
     - 533
     - 2/13
     - 0.171
     - 0.031
     - 0.153
     - 0.070
     - 4.2
     - 0.020
     - 150

Two checks were run by hand at tt and 400 MHz on the same deck. With the step halved (400 steps a cycle,
``SIGNOFF_FCLK_MHZ=400 python3 benches/noise.py --corner tt --steps 400``), rj was 0.263 ps against the
bench run's 0.266 ps, the blocks moved by at most 0.002 ps, and the largest sensitivity was 6.82 against
6.65 ps/fC (246 s of CPU). With the kick doubled to 1 fC on one bias run and one set of .noise tables,
through a script run by hand that calls the bench's own functions and is not kept, rj was 0.265 ps
against 0.266 ps, so the kicks are small enough to be linear.

Two faults of the bench's own measurement were met and mended, and neither touched a circuit.

- The first kick run at tt and 400 MHz started the supply filter at its mean over the last cycle of a
  five-cycle run. The reference delays then rose by 2.4 ps over the first fifteen cycles, the quadratic
  then fitted through them left a floor of 0.38 ps, and the five sensitivities at slv ranged from 0.53
  to 1.72 ps/fC. The filter (400 Ω, 30 pF) settles with a 12 ns time constant, and five cycles at
  400 MHz are one time constant, so no short run had reached its level. Each run now starts the filter
  at the previous run's level extrapolated geometrically from the filter's voltage at its last three
  CLK rises, corrected by how far the first cycle moved it. The floor fell to 0.02 ps.
- At ff_cold and 400 MHz the first reference cycle still sat 0.75 ps below the settled delay. The
  quadratic through every reference could not follow it, the floor was 0.115 ps, and the three
  sensitivities at slv, the smallest of the path, read 0.26, 0.42 and −0.09 ps/fC. The shifts are now
  taken against the line through the neighbouring references, with six settling cycles instead of four.
  The floor fell to 0.034 ps, slv read 0.45, 0.49 and −0.13 ps/fC, and rj moved from 0.199 to 0.201 ps.

18. Supply ripple and loss of lock
----------------------------------

The converter's rings and front end run on the IP supply without a filter. Its sensitivity to that
supply was measured with ``benches/tdc_supply.sp``, driven by ``benches/ripple_lock.py``
(``make review-s1``, outside CI). The deck holds the slow ring and the fast ring at the trim that
calibration's search selects in the tdc bench (8 at tt, 12 at ss_hot, 8 at ff_cold), free-running with
the arbiter's tap load, and tdc_front with its window delay. Kit buffers on a clean supply drive clk_t,
clk_c and the master input, and only the converter's supply is stepped. Each corner was run at its
nominal supply and 20 mV either side (schematic, 2 ps maximum step, ring periods over 20 laps, about
20 s of CPU a run). D is the master-to-stop delay with the window bit high less the same with it low.

The table gives the figures at the nominal supply and their change for 20 mV more.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (supply deck, schematic)
     - tt
     - ss_hot
     - ff_cold
   * - slow ring period, fast ring period (ps)
     - 290.68, 280.23
     - 407.36, 398.58
     - 210.78, 202.17
   * - step at the trim (ps)
     - 10.449
     - 8.780
     - 8.608
   * - window delay D (ps)
     - 399.6
     - 564.5
     - 287.3
   * - both rings' supply current (µA)
     - 311
     - 207
     - 463
   * - slow ring period, per 20 mV up
     - -3.44 %
     - -3.73 %
     - -3.07 %
   * - step, per 20 mV up
     - -2.20 %
     - -2.15 %
     - -2.16 %
   * - D, per 20 mV up (ps)
     - -14.2
     - -21.7
     - -9.0
   * - full-conversion interval at the rings, per 20 mV up (ps)
     - -0.18
     - -0.08
     - -0.07

In the model a conversion sees the supply over its own duration. The slow ring runs alone over the
interval, so its period there sets the phase that the fast ring must catch up, and every lap after
that gains the step as a fraction of the slow period. For slow-ring sensitivity a and step sensitivity
b the count is the interval over step (1 + a v_interval)(1 + (b - a) v_laps), which is the interval
over step (1 + b v) on a steady supply. A full N_ref conversion lasts 100 to 158 laps, 25 to 65 ns, so
the lap term is largely averaged over the 50 ns period of a 20 MHz ripple, and N_ref follows the slow
ring's period during the half-period interval, 3.1 to 3.7 % per 20 mV. In the model's runs that moved
N_ref by 3 to 5 counts either way. D is built of the same
kind of gates as the rings and tracks the slow ring, so a window reference moves by one count at most.
The front-end intervals, the master line's ripple and the ripple phase are inputs of the model's Noise.

The transistor converter shows the same move. The tdc bench's deck at tt (trim 8, schematic) made one
full N_ref conversion on a quiet supply and four more, 62.5 ns apart, with 20 mV peak at 20 MHz in
series with the converter's own supply, at its crest over the first interval. The quiet deck read 133.
The table gives the rippled reads against the model's move for the same interval and ripple phase.

.. list-table::
   :header-rows: 1
   :widths: 22 26 16 16 20

   * - Start (ns)
     - Ripple over the interval (mV)
     - N_ref
     - Move
     - Model's move
   * - 10.0
     - +19.9
     - 138
     - +5
     - +4.62
   * - 72.5
     - -1.6
     - 133
     - 0
     - +0.08
   * - 135.0
     - -19.9
     - 128
     - -5
     - -4.32
   * - 197.5
     - +1.6
     - 133
     - 0
     - -0.08

Reads half a ripple period apart in phase differ by 10 counts, and the model's move is within 0.7 count
of each. Each conversion took 39 to 43 ns from start to done, most of a ripple period. The quiet deck took 217 to 221 s of CPU and the rippled one 765 to 907 s in two runs, and the whole of ``make review-s1``
took 1,195 s.

The locked model was run with 20 mV peak at 20 MHz at each corner and frequency. Each point is 16 runs
at ripple phases evenly spaced against the clock, each locking without ripple first and then running
for 40 full N_ref slots with it. The step, slow ring and D come from the nominal deck, the offset from
the tdc bench and the segment from the segment bench (CI sign-off run, schematic). The master line's
ripple is set to the ripple bench's CLK90 peak to peak at the corner, as the master carries two
filtered segments (an estimate). The table gives the results with the master line's ripple on.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 18 16 14 16

   * - Corner
     - MHz
     - N_ref at lock
     - N_ref reads, range
     - window e, range
     - N_wr spread
     - LOL events
   * - tt
     - 400
     - 130
     - -4 to +5
     - -3 to +5
     - 1
     - 161
   * - tt
     - 533
     - 100
     - -3 to +4
     - -2 to +3
     - 1
     - 366
   * - ss_hot
     - 400
     - 158
     - -5 to +5
     - -4 to +5
     - 1
     - 16
   * - ss_hot
     - 533
     - 122
     - -4 to +4
     - -4 to +6
     - 1
     - 120
   * - ff_cold
     - 400
     - 156
     - -5 to +4
     - -4 to +4
     - 1
     - 205
   * - ff_cold
     - 533
     - 119
     - -3 to +4
     - -2 to +4
     - 1
     - 16

LOL is set at every corner and both frequencies, each time by the N_ref rule (N_ref more than one count
off). The rule on \|e\| over one coarse step in two updates never fired. With the master line's ripple off
the N_ref ranges are the same and e stays within -1 and +3. At ss_hot and 400 MHz, and at ff_cold and
533 MHz, the loop with the master's ripple on seldom locked again after its first LOL, because e hunted
over about eight counts and never gave four quiet updates, so those points count fewer events.

Two mends were worked out on the model. Neither the circuits nor the logic were changed.

An rppd and MOS-capacitor filter on the converter's supply must leave about a fifth of the ripple at
20 MHz, a corner near 4 MHz. The table gives the options run on the model at every corner and both
frequencies with the master line's ripple on. The drop is the rings' measured current through the
resistor, and the step is at the same trim after that drop. The capacitor area is at the segment
filter's density (5 pF on 80 by 5 µm).

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 16 22 22 14

   * - Filter
     - Corner (MHz)
     - Ripple left
     - Capacitor (µm²)
     - Drop tt, ss_hot, ff_cold (mV)
     - Step after the drop (ps)
     - N_ref spread, LOL
   * - 50 Ω, 400 pF
     - 7.96
     - 0.37
     - 32,000
     - 15.5, 10.4, 23.1
     - 10.63, 8.88, 8.82
     - 3 to 4, 375
   * - 100 Ω, 200 pF
     - 7.96
     - 0.37
     - 16,000
     - 31.1, 20.7, 46.3
     - 10.81, 8.98, 9.04
     - 3 to 4, 375
   * - 100 Ω, 400 pF
     - 3.98
     - 0.20
     - 32,000
     - 31.1, 20.7, 46.3
     - 10.81, 8.98, 9.04
     - 1 to 2, 0
   * - 200 Ω, 200 pF
     - 3.98
     - 0.20
     - 16,000
     - 62.2, 41.5, 92.6
     - 11.16, 9.17, 9.47
     - 1 to 2, 0

100 Ω and 400 pF keeps every step inside calibration's 8 to 11 ps at the present trims. 200 Ω and
200 pF halves the capacitor, but at tt the step at trim 8 leaves that window, so calibration takes
another trim, and the drop is 93 mV at ff_cold. The rings draw their current only while converting,
so the filtered node sags with a 40 ns time constant during each conversion. A conversion of the same
length repeats its sag, which cancels in N_ref's check, but no transistor run covers it, and the
counter's and arbiter's current is not in the drop. An N_ref spread of 2 counts sits at the edge of
the one-count rule, so a corner below 4 MHz leaves more margin.

A wider N_ref tolerance k in the logic was weighed against R8's cases. Under the ripple N_ref reads up
to 5 counts off (4 at 533 MHz). A 7.5 % drift of every delay, rings included, moves N_ref by 9.1 counts
at tt and 400 MHz and 7.0 counts at tt and 533 MHz (11.0 and 8.5 at ss_hot, 10.9 and 8.3 at ff_cold).
A read catches the drift whatever the ripple phase only if the ripple's reach is at most k and the
drift less that reach exceeds k, which holds at ss_hot and ff_cold but not at tt. There the drift
could be missed for one or more 16-slot intervals, the fault that R8 removed. The 533 to 400 MHz step
moves N_ref by 33 to 41 counts, and the logic bench's frequency-step case expects its LOL from the \|e\|
rule, so a wider tolerance would not lose it. The tolerance alone does not meet R8 at tt, and the filter is the proposed mend.

19. Cold start of the glitch deck
---------------------------------

At ss, -40 °C and 1.14 V (crossing run, schematic) the glitch deck found no operating point at both
frequencies. ngspice reported a singular matrix at code_rt's node r3sb, a dynamic TSPC node that has no
DC path once its clock is low, and the transient's operating point failed within about 4 s. The deck now
sets a 1 TΩ shunt on every node (``rshunt=1e12``), as the mismatch deck already did for the same kind of
node. With the shunt added by hand the crossing runs gave 0 runts (CLK90's phases 44.7 to 56.0 %), and
the glitch bench at tt and 533 MHz with the shunt in the deck gave 0 runts and phases of 46.1 to 54.6 %
(``signoff sim``, schematic, 334 s of CPU). The clock-path bench's code deck fails at that crossing in
the same way and has no shunt yet (open item clkpath_crossings).

20. Clock gating of the logic
-----------------------------

The logic's 148 flip-flops took their clock on every clk_q cycle, and the power bench read 1.22 mW
for the logic while tracking and 1.13 mW in HOLD against the budget's 0.45 mW (CI sign-off run, tt,
533 MHz). A flop of the kit draws about 7.6 µW from its clock pin alone at 133 MHz, whether or not
its data changes, so most of that power went into registers that hold their value.

Registers now take their clock through the kit's integrated clock gate (sg13g2_lgcp_1) in two ways.

- The register block and the reset synchroniser instantiate ``dll_clock_gate``, which is a latch
  and an AND gate in simulation (Icarus, and d_cosim in the loop deck) and the kit cell under
  ``SYNTHESIS``. CTRL and PERIOD are clocked only on their writes, the read data only on a cycle in
  which the selected register differs from the value held, and the synchroniser only until its
  release has passed.
- The sequencer and the converter interface instantiate no gate, and their groups are gated in
  synthesis. Yosys' clockgate pass turns every group of flops that shares a load enable into one
  clock gate and enable-less flops. This covers CAL's trim search and results, the
  self-test's result, the codes between writes, N_wr, the coarse step, the error byte and the
  converter's time-out, 29 gates in all.

The power bench runs its activity bench on the RTL as well as on the gated netlist, and the two must
give the same signature of every controller output at every clk_q cycle in TRACK and in HOLD. The
logic bench's output, the preset bench's traces (presets and register writes) and those signatures
were the same, line for line, on the RTL before and after the gates went in. The OpenROAD flow's synthesis must run the same clockgate step, or the routed netlist will not be the one
whose power is reported.

The trials below were made with the power bench's synthesis, gate-level activity run and OpenSTA
steps by hand (typical Liberty, 533 MHz). The last line is the power bench itself (``signoff sim``, tt,
533 MHz, analog blocks from the schematic).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Netlist
     - Clock gates
     - TRACK (mW)
     - HOLD (mW)
   * - no gating (CI sign-off run)
     - 0
     - 1.220
     - 1.130
   * - clockgate on groups of at least 4 flops
     - 13
     - 0.582
     - 0.445
   * - clockgate on groups of at least 2 flops
     - 21
     - 0.435
     - 0.313
   * - clockgate on every group
     - 31
     - 0.395
     - 0.269
   * - clockgate on every group, register block and synchroniser gated in the RTL
     - 33
     - 0.325
     - 0.196

A gate on a single flop still pays, because the gate's clock pin draws about 2.2 µW against the
flop's 7.6 µW. With the gates in, the bench read 1.45 mW while tracking and 0.693 mW in HOLD (analog
1.125 mW and 0.497 mW), 617 s of CPU.

Eleven flops still take every clock: the sequencer's slot timer (42 µW while tracking), the done
synchroniser (27 µW) and the strobes code_wr_m, code_wr_s, mst_hold and lol (7 µW each). The slot
timer counts on into its saturated value and the strobes are cleared on every cycle, so their
processes present no load enable to the clockgate pass. The converter's select and window registers
load on every idle cycle for the same reason, which costs 29 µW in HOLD.

21. LOCK's quiet count, the slave's climb and uneven carries
-------------------------------------------------------------

LOCK rises after four updates in the dead zone with the slave at B's code. Before LOCK, one update whose
error lies exactly one count beyond either edge of the zone (e = -1 or +2 in the zone 0 to +1, e = -2 or
+2 in the zone -1 to +1) is allowed once inside the quiet count. The master moves on it as on any other
error, so the zone and its margin over one segment's step are unchanged, but the count is kept. It is
held at three at most, so LOCK never rises on the edge that follows a move. A second such move, or any
other move, starts the count again, and a warm start, COARSE and every entry into TRACK clear the
allowance. Once LOCK is high the rule has no effect.

The slave no longer waits for window master results. On every cycle of TRACK it moves toward B's code
(at most two LSBs, never a plain coarse step) unless it wrote on the cycle before, the edge arms a
conversion, the edge takes a failed conversion, or the loop is in the slot that follows HOLD. It thus
moves on every other cycle, and it now also moves through a warm start's lead and N_ref checks. HOLD,
SELFTEST and COARSE still leave it alone.

The model's logic (model/logic.py) follows both rules. A test traces the RTL around the preset bench's
stand-in converter for 160 clk_q edges, with and without a window reference that reads one count more on
every other conversion, and the model's logic gives the same outputs on every edge.

21.1 Failures and fixes
~~~~~~~~~~~~~~~~~~~~~~~

The table below lists what failed on the way, with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A settling run from 14 counts out ran 900 ns of TRACK without LOCK. In the logic bench's
       reference_dither case with the allowance removed (a copy of the RTL edited by hand), 6 of 16
       warm starts did not lock within 3 µs.
     - The master reached the zone, a window reference then read one count more, e = -1 fell below
       the zone, the master moved and the quiet count started again. With a segment LSB of 1.5 counts
       and N_wr dithering, the move put e at +2 at the next reference, so the count never reached four.
     - One move one count beyond the zone's edge allowed once inside the count. All 16 warm starts
       then locked within 5 window master updates of the first one inside the zone.
   * - The first cut of the faster climb moved the slave on every cycle. The logic bench flagged a
       slave write longer than one cycle in 37 of 43 cases.
     - code_rt's strobe opens once for a write request, and two writes on successive edges hold the
       request high for two cycles, so the second word would never reach the segment.
     - A cycle between slave writes, as the glitch bench already writes one word a clk_q cycle with
       the request high for half of it.
   * - lock_time was 1.92 µs at ff_cold against the limit of 2 µs (model bench in the last CI run).
     - The slave climbed from 0/0 to the lock point 4/14 (42 LSBs at K = 7), two LSBs a window master
       result, and LOCK waited for it until after the 21st update of TRACK while the master lay in the zone
       from the seventh.
     - The slave's moves between updates. The same corner's fit, replayed through the former logic by
       hand, gives 1.92 µs again and 1.16 µs with the new rules.

21.2 Lock time
~~~~~~~~~~~~~~

The model bench gave the figures below (``signoff sim signoff/arovern.toml model`` at each corner,
400 MHz, model fitted to that corner's schematic decks). The column before gives the last CI sign-off
run's figure with the former logic. At ff_cold the master lay in the zone from the seventh update of
TRACK and LOCK rose after the tenth.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - lock_time_us
     - Before
     - relock_updates
     - cpu_s
     - Lock code (A over B)
   * - tt
     - 1.20
     - 1.69
     - 18
     - 880
     - 2/13 over 2/12
   * - ss_hot
     - 1.31
     - 1.38
     - 0
     - 826
     - 1/6 over 1/5
   * - ff_cold
     - 1.16
     - 1.92
     - 0
     - 1,005
     - 4/14 over 4/14

relock_updates at tt rose from 14 to 18. It comes from the estimated ring and reference jitter (section
10), and the new rules change the number of conversions before the drift, so the seeded noise falls on
other updates. The tt fit of a run made by hand with the same decks (``benches/model_bench.py``'s
functions, schematic), replayed through both logics with noise seeds 1 to 8, gave 14, 0, 6, 0, 12, 15, 6
and 0 updates with the former logic and 18, 2, 0, 0, 2, 0, 0 and 11 with the new one. Seed 1 is the
bench's, and the replay reproduced both benches' figures at it (1.69 and 1.20 µs). The other seeds gave
lock times of 1.42 and 1.15 µs.

In the logic bench (behavioural loop, Icarus, 400 MHz) lock from EN takes 1,150 ns against 2,380 ns
before, and 1,276 ns at 533 MHz, where the lock point is low and the master's settling already set it.

21.3 Coarse steps that differ along the line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The line's fine span runs from 1.28 to 1.65 coarse steps with the code, while COARSE finds K from the
step between coarse 0 and 1 alone, so a carry elsewhere moves a segment by a coarse step less K - 1
LSBs, which is not one LSB. The logic bench's uneven cases give the behavioural segments an 8 ps LSB and
coarse steps of 74 and 95 ps (fine spans of 1.62 and 1.26) in turn, scale the three segments so that a
carry or borrow boundary lies three counts from lock, and warm-start four LSBs away. The table gives the
results (behavioural loop, Icarus, 400 MHz).

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 18 14 14

   * - Case
     - SPAN
     - Rest (A, B)
     - A - B
     - Reversals
     - CLK90
   * - uneven_carry_126
     - 9
     - 3/7, 2/15
     - 34.3 ps
     - 0
     - -18.6 ps
   * - uneven_borrow_126
     - 10
     - 3/0, 2/9
     - 28.6 ps
     - 0
     - -17.8 ps
   * - uneven_carry_162
     - 9
     - 2/8, 2/7
     - 10.6 ps
     - 0
     - -5.0 ps
   * - uneven_borrow_162
     - 9
     - 2/0, 1/8
     - 16.0 ps
     - 0
     - -5.2 ps

No case hunts. Every one locks with no reversal of the master's direction and holds its code for 16
locked slots. A carry is not undone by the next step down, which stays on the new coarse code, so the
master cannot alternate between the two sides of a boundary. The cost is in the rest point. Where the
step differs from K LSBs by 23 ps (the 1.26 span), the master can rest with A on the upper coarse code
and B on the lower one at the same or the next position, 28.6 to 34.3 ps apart, and the slave, which
copies B, sits half of that below the master's mean. That is 17.8 to 18.6 ps of static error in a loop
that is otherwise ideal, against the 9 ps that the static-error budget gives to the slave's copy of the
lower code. A fix that was weighed and not built moves one segment onto the other's coarse code at the
same position whenever the error lies in the zone while A and B straddle a boundary, which keeps the
logic's positions and removes the straddle before LOCK. It changes the codes at which the transistor
settling run rests near a boundary, and so the lock point that the model predicts for it, so it waits
for a loop-bench run at every corner.

22. Both CLK90 edges and the line's mismatch
--------------------------------------------

A DQS strobe captures on both edges, so CLK90's fall must follow CLK's fall by the same quarter period
as its rise follows CLK's rise. The first cut timed only the rise, and the loop bench gave falling-edge
errors of 47 to 71 ps at tt and ss_hot. The slave path now passes both edges through matched stages, and
the line is wider for a smaller mismatch spread. The segment bench prints the rising and the falling
delay (input edge to output edge of the same direction) at fine 0 and 15 of every coarse code, each
edge's mean fine LSB and the worst ratio of the two.

The first cut's fine LSB differed between the edges by more than a factor of two, far more than the
output NAND's stacked pull-down against its single pull-up could explain, and in the other direction.
The fine units were nmos capacitors with their channel grounded, which are off below the threshold, so
a rising output crossed half the supply before most of the unit's charge was taken. The units are now
MIM capacitors (cap_cmim), whose charge is linear in the swing, with the switch on the bottom plate as
before. The table below gives the fine LSB of each edge (segment bench, 533 MHz, schematic, mean over
the eight coarse codes). The first cut's figures come from the same bench run by hand, at ss_hot at
coarse 0 alone, because its rising delays at the other codes fell on the first cycle after a coarse
change (see the last note below); the others come from ``signoff sim``, 89 to 94 s of CPU a run.

=====================  ==================  ==================  ==================
Fine LSB (ps)          tt                  ss_hot              ff_cold
=====================  ==================  ==================  ==================
first cut, fall        10.2                12.7 (coarse 0)     8.28
first cut, rise        4.4                 5.5 (coarse 0)      3.37
now, fall              10.85               15.42               7.35
now, rise              10.86               16.76               6.44
=====================  ==================  ==================  ==================

The remaining fixed difference between the edges was cancelled inside the existing stages. The slave
receiver's pull-up (clk_rx xms1p, with path_rep's copy xmsp) went from 2.0 to 5.6 µm and out_drv's
pull-down from 2.0 to 3.0 µm. The table gives CLK90's falling path (CLK fall to CLK90 fall) less its
rising path, from the mismatch deck without mismatch and with the falling edges measured as well, run by
hand at the code given (schematic, the fifth cycle).

==================  ==========  ===================  ==========================
Corner, frequency   Code        Fall less rise (ps)  Slave less half master (ps)
==================  ==========  ===================  ==========================
tt, 533 MHz, first  1/8         +34.2                +5.45
tt, 533 MHz         1/8         +6.9                 +0.96
tt, 400 MHz         2/8         +4.4                 +0.89
ss_hot, 533 MHz     0/8         +1.9                 -3.47
ss_hot, 400 MHz     1/4         +6.9                 +8.2
ff_cold, 533 MHz    4/8         -3.2                 +2.07
ff_cold, 400 MHz    6/8         -3.5                 +2.14
==================  ==========  ===================  ==========================

The glitch bench at ss_hot and 400 MHz (``signoff sim``, schematic, 236 s of CPU) gave 0 runts and
CLK90 phases of 48.3 to 52.3 % of the period, against 45.9 to 54.1 % before. Read from its waveforms, the
high phase in the steady cycles lies between 50.1 and 50.5 % at every code that the slave visits, and the
extremes are the first cycles after a coarse change. At ss_hot and 533 MHz the same bench gave 0 runts and
phases of 46.5 to 55.0 % (268 s of CPU). The ripple bench at 400 MHz gave 22.8 ps at tt and 19.9 ps at
ss_hot (``signoff sim``, schematic, 108 s of CPU each), against 23.8 and 23.0 ps in the last CI run.

The line's chain NANDs are 2.3 times the first cut's gate area in their switching devices and twice in
their static stack devices, and the output stage with its fine capacitors is 1.7 times. The entry devices on the in pin are held near their first sizes, and the input
charge of the in pin over a full swing rose from 41.6 to 45.0 fF (rising) and from 43.5 to 46.7 fF
(falling), by 7 to 8 % (tt, by hand). The table gives the mismatch bench (``signoff sim``, 30 samples
with the default seeds, tt, 533 MHz, coarse 3 and fine 8, schematic, 28 to 41 s of CPU a sample).

=========================================  ==============  ===================
Figure                                     First cut       Now
=========================================  ==============  ===================
slave_error_ps mean                        6.5 ps          0.90 ps
slave_error_ps σ                           6.5 ps          5.23 ps
mean and 3σ (slave_mismatch, limit 20 ps)  25.9 ps         16.6 ps
segment σ, pooled                          4.5 to 4.8 ps   3.42 ps
=========================================  ==============  ===================

The segment's spread of 3.42 ps is still above the 3.0 ps of the mismatch budget, because the entry
devices on the in pin and the output stage grew less than the chain. The sizing was chosen before the
run and not changed after it.

The tracking power rose from 2.345 to 2.566 mW (power bench, ``signoff sim``, tt, 533 MHz, schematic,
515 s of CPU), of which the analog blocks take 1.346 mW and the three segments 0.554 mW, so the row is
missed until the logic's share falls.

The failures below were met on the way.

- With the chain and the output stage both at 2.3 times and 13.8 µm² fine units, the rising LSB was
  1.21 times the falling one, the segment drew 405 µW at its top word (segment bench, tt), and the
  delay moved by more than half an LSB in three cycles with we low. The supply filter's 400 Ω then
  dropped about 135 mV, which moved the delay as the filter settled. The output stage went back to 1.7
  times, with 10.2 µm² units.
- With the r NANDs' e-side devices at 1.7 times and the t NANDs' tied devices at 2.3 times, the rising
  delay fell behind the falling one by 6 to 7 ps a coarse code (segment bench, tt), because a cell passes
  one edge as r falling and t rising and the other edge the other way round. The r and t NANDs are now
  identical, and the skew lies between 2 and 15 ps at every code at tt.
- A slave receiver of 1.8/3.4 µm balanced the edges (0.3 ps at tt, 533 MHz) but moved the slave's
  offset against half the master from 5.5 to 23.8 ps. A weak pull-down makes the receiver's delay
  follow its load, and the second replica's output drives only the converter (design review N2), so the
  copy in path_rep no longer tracked. The pull-down stayed at 3.0 µm, and the pull-up grew instead.
- With the entry's select-side nmos at 4.0 µm the first rising edge after a coarse change came up to
  98 ps late at ss_hot, because the nor4 decoder's output rises slowly into that gate. The first cut
  shows the same on a smaller scale (63 ps at coarse 6, ss_hot), and the segment bench had read its
  rising delays at coarse 1 to 4 on that first cycle. The select-side gate load is back to the first
  cut's, and the bench holds every fine-0 word for a second cycle, as it already did from coarse 5 up.
- An output stage at 1.2 times, to bring the power under the row, left the power bench's deck without an
  operating point (every search ended in NaN, tt). The same deck with the first cut's segment and the
  new receiver and driver failed too, while the 1.7-times netlist converged, so the cause lies in the
  deck's search and not in one block. The 1.7-times output stage was kept.

23. Matched stop inputs and replicas
------------------------------------

The converter's stop sources and the master line's replicas are matched by construction. clk_t and
clk_c each end in a copy of the slave receiver (3.0 and 2.0 µm), as lead and mst do inside path_rep,
so all four stop inputs come from one kind of stage. clk_c and mst each drive a parked dl_segment
(hold high, we low, registers in reset), so they carry the input load that clk_t, lead and slv carry
from a running segment, and the parked line draws no switching current. path_rep's pin copy carries its
receiver copy's gate, so CLK90 carries the same gate in rx_dummy, and out_drv and its copies drive one
load. The clk_c fall is landed half a period after the clk_t fall by the pass gate (1.0 and 2.0 µm) and
the cross-coupled inverter that drives clkbc (0.3 and 0.85 µm), ahead of the last stage.

The clock-path bench (``make clkpath``) now instantiates clk_rx, the slave dl_segment, out_drv,
rx_dummy, mst_line, tdc_front, code_rt and div4, wired as in the core, with every segment at code 3/8.
Its timing deck steps the front end through the stop settings and times each leg from its own source's
fall, as the core's drivers make it, to the stop flop's clock. The table below gives its figures
(schematic, 533 MHz, the bench's source network, 4 ps maximum step). The stop-input budget is 4 ps
and the replica's is 5 ps.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (clock-path timing deck, schematic)
     - tt
     - ss_hot
     - ff_cold
   * - CLK pin edge, 20 to 80 % (ps)
     - 82.5
     - 108.9
     - 63.1
   * - stop legs, mst less clk_c, window (ps)
     - -0.67
     - 1.24
     - -0.13
   * - stop legs, lead less clk_c, full (ps)
     - -3.57
     - 0.77
     - -0.02
   * - stop legs, clk_t less clk_c, full (ps)
     - -0.26
     - 4.98
     - 1.50
   * - clk_c fall less clk_t fall less T/2 (ps)
     - 3.32
     - -5.66
     - -3.41
   * - slave fixed path, receiver and out_drv (ps)
     - 158.1
     - 223.7
     - 113.0
   * - first replica less fixed path (ps)
     - -0.21
     - 0.31
     - 0.85
   * - second replica less fixed path (ps)
     - -0.81
     - -0.89
     - 0.37
   * - slave segment, first and second master segment (ps)
     - 518.8, 515.9, 515.4
     - 732.1, 728.6, 726.5
     - 379.7, 377.6, 377.4
   * - slave path less half the master (ps)
     - 3.63
     - 4.78
     - 1.56
   * - CPU of the timing deck (s)
     - 430
     - about 420
     - 465

The ss_hot CPU is the deck's wall time from its files, because that run stopped in its figures (below)
and printed none, and its figures were then taken from its saved waveforms. The ff_cold run is the
only one made with the shunt described below. The mismatch bench (``signoff sim``, tt, 533 MHz, schematic, 30 samples, one
ngspice at a time), with the front end and a parked segment on clk_c in the deck, gave 29 figures:
a mean of 4.13 ps and a σ of 6.29 ps, 23.0 ps at 3σ against the row's 20 ps. The same deck with no
mismatch, run by hand at tt, gives 4.19 ps, of which 3.1 ps is the slave segment and 1.1 ps the
replicas, so the mean is systematic and over the 2 ps budget.

The failures below were met while the paths were matched.

- The earlier clock-path bench drove the replica from a second receiver on the pin, a sharp edge,
  instead of a segment output, and loaded slv, clk_t and the replica with 0.84 and 1.1 µm entry NANDs
  where dl_segment has 1.26/1.65 and 1.68/2.2 µm. It read the replica 19 ps fast at tt. Driven by a
  segment output and loaded by a parked segment, the replica read 11 ps slow (tt), because its pin copy
  carries the receiver copy's gate, about 8 fF, that CLK90 did not. rx_dummy on CLK90 brings both
  replicas within 1 ps at tt and ss_hot, and moves CLK90 later by the same amount, which the loop
  takes up, since path_rep is unchanged.
- With clk_c's last stage a receiver copy on clkbc and the phase split unchanged, clk_c fell 6.7 ps
  late at tt; with clk_t's stage a receiver copy as well, 28.5 ps late. A stronger cross-coupled
  inverter on clkbc (1.2 and 2.4 µm, pass gate the same) made it 84.8 ps late, because its nmos fights
  the pass gate on the timed edge. A 2.0/4.0 µm pass gate with a 0.3/0.6 µm inverter gave 0.75 ps,
  but clk_c's fall took 55.6 ps against mst's 45 ps. A 1.0/2.0 µm pass gate with a 0.3/0.95 µm
  inverter gave 0.0 ps at tt, -10.4 ps at ss_hot and -6.2 ps at ff_cold, and 0.85 µm gives 3.7 ps at
  tt and -5.1 ps at ss_hot. These probes used a deck of clk_rx with parked segments and tdc_front as
  loads (schematic, 533 MHz, about 55 s of CPU each), which is not kept; the bench's figures are in the
  table. The spread over corners comes from the race between the pass gate and the inverter, and
  ss_hot stays 0.7 ps outside the receiver's ±5 ps.
- Draw 5 of that mismatch run found no operating point, and so did the clock-path timing deck at
  ff_cold, both with the parked segments and the front end in the deck. Draw 5 converged with either
  clk_c's parked segment or the front end left out (0.48 and 2.38 ps). The mismatch deck now leaves
  clk_c's parked segment off, since clk_c is not timed there, and the clock-path decks set a 1 TΩ shunt
  on every node. Neither change has been run through a whole bench.
- At ss_hot the master at code 3/8 takes 1.86 ns, nearly a period at 533 MHz, so the bench's
  end-to-end pairing of clk_t and mst failed. Both paths are now summed stage by stage.
- The slave segment is 3 ps slower than the master segments at tt and 4.5 ps at ss_hot, because slv
  falls in 52.4 ps (tt) where clk_t, lead and mst fall in 41.5 to 45.3 ps. The slave receiver sees the
  CLK pin's RC-shaped edge, and its copies see a sharp inverter edge or path_rep's pin. This is most of
  the remaining mean, and it is open (arovern:spec:slave_mismatch).

24. Model across carries
------------------------

The model takes the master line's delays near its lock point from the line measured in place (path
deck, section 10). That sweep walks every second code within four LSB moves of the expected lock code
by the logic's step rule. A carry from c/15 goes to fine 16 - K of the next row, so the walk up from the
lock point reaches only the first code of the row above, while a run that starts above the carry comes
back down that row until its own borrow. The codes it passes were taken from the segment bench's table,
whose fine step (about 10 ps at tt) is shorter than the line's in place (about 13 ps), and whose coarse
steps differ from the line's along its codes.

- In the CI sign-off run at tt and 400 MHz the settling run started at 3/9, came down row 3 and locked
  at 3/6 on both segments with its own e at +1. The model read +7 there against 0 at its predicted
  2/12, so the bench gave no model_error_pct. The sweep had measured 2/7 to 2/15 around 2/11 and no code
  of row 3. Read from that run's waveforms, the master less clk_c was +106.7 ps at 3/9, +51.7 ps at 3/7
  and +21.0 ps at 3/6.
- The bench now looks for a carry or borrow within eight LSB moves of the sweep's centre, on the side
  where the loop bench starts its master (above the lock point at 400 MHz, below it at 533 MHz). Where
  one lies there, the path deck also holds both of its sides and every second code of the far row on
  the way back, to two moves past the centre's place in that row. In the loop bench at tt and 400 MHz
  the path deck gave +105.0, +51.5, -5.7 and -61.3 ps at 3/9, 3/7, 3/5 and 3/3, within 1.7 ps of the CI
  settling run at 3/9 and 3/7.
- Measured after the walk, the far row moved the centre's settled delay by 6.3 ps (2/11 read -29.6 ps
  after 3/3, against -23.3 ps after 2/15 in the CI run), because a code's delay moves by a few ps with
  the code before it, and the model bench at tt gave a lock_time of 1.96 µs against 1.69 µs in the CI
  run (``signoff sim``, schematic). Run again from the same decks with five seeds of the estimated
  jitter, the model locked in 1.42 to 1.96 µs both with and without the far row's codes, so that spread
  comes from the window counts dithering at a bin edge. The far row is now measured first, so that the
  walk's codes follow one another as in a sweep without a carry, and 2/11 reads -23.6 ps again.
- The far row on both sides at both frequencies took the model bench at tt to 977 s of CPU against
  910 s in the CI run, so it is now measured only on the side where the loop bench starts, and the
  ripple bench measures none. In that form the model bench at tt took 926 s, 143 s of it for the lines
  at 533 MHz, where the borrow below 1/7 lies eight moves away, and gave a lock_time of 1.69 µs and
  relock_updates of 12 (``signoff sim``, schematic).

The loop bench at tt and 400 MHz (``signoff sim``, schematic, 3,811 s of CPU) measured row 3 in place
and the model predicted the lock point at 2/12 again, with the master's start at 3/10. The table gives
the master less clk_c in that run at the master codes of the settling run's first updates: the model's
delay (measured at 3/9 and 3/7, 3/10 beyond them at the row's own step, the pairs between them) and the
settling run's, read from its waveforms over each master conversion.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 25 25

   * - Master codes
     - Model e
     - Run e
     - Model (ps)
     - Settling run (ps)
   * - 3/10 and 3/10
     - +13
     - +13
     - +125.3
     - +137.9
   * - 3/8 and 3/8
     - +8
     - +7
     - +78.2
     - +79.8
   * - 3/8 and 3/7
     - +7
     - +6
     - +64.9
     - +64.6
   * - 3/7 and 3/7
     - +5
     - +4
     - +51.5
     - +51.2
   * - 3/7 and 3/6
     - +4
     - +3
     - +37.2
     - +37.2
   * - at rest
     - +1
     - +1
     - +8.6 (3/6 and 3/5)
     - +20.9 (3/6 and 3/6)

The settling run locked at 3/6 on both segments, which the model reads 2 counts from its predicted
2/12, within one fine code (2.56 counts) and one count, and model_error_pct was 9.2 %. The largest
differences are at the start, where 3/10 lies beyond the measured codes, and at rest, where the run's
converter reads the master about 12 ps earlier than the model's (open item stop_input_skew). The
transistor run read 66 against the fitted converter's 66 and moved the code down, so locked = 1, with
a static error of 17.5 ps from the settling run.

The ripple bench held codes tabled by supply and frequency from earlier sweeps, and at ff, 125 °C and
1.14 V that table gave the ss code. It is now a command bench. ``benches/ripple.py`` measures the segment
and the master line in place at the corner and frequency, as the loop bench does, and takes the slave's
code at the lock point that the model predicts from them. A nominal converter (9.5 ps step) stands in
for the converter fit, whose decks alone take longer than the bench's CPU line, so the predicted point
can differ from the loop bench's by one count of quantisation. The deck then runs at that code with the
corner's header and netlist in place of its own model and cell lines. At tt and 533 MHz (``signoff sim``,
schematic) it held 1/7, where the earlier table held 1/8, and gave jitter_pp_ps of 17.13 ps against
18.0 ps in the CI run, with CLK90 1.8 ps from a quarter period. It took 312 s of CPU, 179 s of it for
the line decks, within the bench's line of 6 CPU-minutes (a first run that still measured the far side
of carries both ways took 330 s and gave the same code and figures).

25. Converter step margin
-------------------------

Calibration's window is 9 to 10.8 ps. CAL accepts a trim when N_ref less the offset lies between T/2
over 10.8 ps and T/2 over 9 ps, so the selected step stays 10 % above the 8 ps minimum and under the
11 ps that the dead zone and the static-error budget assume. The search still starts at trim 8 and
stops at the first trim inside the window. The slow ring carries eight base loads instead of six, which
raise the step at every trim by 1.0 to 1.6 ps, and its two fixed loads are 0.245 µm long instead of 0.30 µm,
which holds the slow period within 0.8 ps of its earlier value at the three corners. Trim 8 then lands
inside the window at ff_cold, where lock_time has the least margin, and the added full conversions of
T/2 fall at tt. The tdc bench replays the search on the free-running ring steps and converts T/2 at every
trim that it visits, the model's logic uses the same window, and the fit's trim pick aims at 10.2 ps
free-running.

The ring deck of the fit (free-running, schematic, run by hand at each corner, 13 to 37 s of CPU) gives
the figures below. The converter's own step is 2.2 to 3.5 % smaller than the free-running one, because
the arbiter loads the taps.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 16 18

   * - Corner
     - Slow period (ps)
     - Trim LSB (ps)
     - Step at trim 8 (ps)
     - Trims visited
     - Step at the trim selected (ps)
   * - tt
     - 291.22
     - 0.80
     - 11.72
     - 8, 12, 10
     - 10.11
   * - ss_hot
     - 408.19
     - 0.98
     - 14.34
     - 8, 12
     - 10.44
   * - ff_cold
     - 210.93
     - 0.66
     - 9.59
     - 8
     - 9.59

The trim LSB is 7 to 10 % of the step near the window, against a window 20 % wide, so some trim lands
inside it at every corner and both frequencies. The search replayed on the converter's steps (these
tables scaled by the last CI run's ratio of converter to free-running step), with the count quantised as
CAL reads it (N_T - N_ref), the offset taken at trim 8 in counts or in time, and every step moved by
±2 %, selected the trims of the table at 400 and 533 MHz, with steps of 9.2 to 10.3 ps. Scaling the
whole ss_hot table from 0.5 to 1.6 times found a trim at every point up to 1.59 times, with selected
steps of 8.8 to 11.8 ps. The ends come from the offset, which CAL measures at trim 8 only and which
moves when the search ends far from trim 8.

The tdc bench (``signoff sim``, schematic, 400 MHz) gave the figures below with the ring and window as
described. The conversion at 599.2 ps reads 2.2 counts above the line through the others at ff_cold, as
it did in the last CI run, because the slow period and with it that conversion's phase are unchanged
(tdc_lap_split).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - trims visited, trim selected
     - not run
     - not run
     - 8
   * - step_ps (line fit)
     - not run
     - not run
     - 9.39
   * - n_ref, offset (counts)
     - not run
     - not run
     - 143, 10.4
   * - cal_in_window, cal_replay_agrees
     - not run
     - not run
     - 1, 1
   * - range_ps, reversals
     - not run
     - not run
     - 2,599.2, 0
   * - cpu_s of the bench
     - not run
     - not run
     - 1,352

The model bench at ff_cold (``signoff sim``, model fitted to schematic decks, 970 s of CPU) calibrates
at trim 8 in one trim and gives a lock_time of 1.91 µs with 33 conversions to LOCK, against 1.92 µs and
33 in the last CI run, and relock_drift 0 updates. At tt calibration now makes two more conversions of
T/2 (trims 8 and 12) before trim 10, and the model bench at tt (same run kind, 882 s of CPU) still gives
1.58 µs with 25 conversions and 17 updates to LOCK, against 1.69 µs in the last CI run, with relock_drift
0 updates (14 in the last CI run).

The failures met on the way are listed below.

- The window alone, with the ring as it was, makes CAL at ff_cold visit trims 8, 4 and 6, two more full
  conversions of T/2. The model bench at ff_cold (``signoff sim``, schematic, 988 s of CPU) then gave a
  lock_time of 2.08 µs against 2.0 µs (1.92 µs in the last CI run), with 35 conversions to LOCK against
  33. The ring's step was therefore raised at ff_cold instead.
- Two more base loads with the fixed loads unchanged slowed the slow ring by 3.7 ps and, through the
  overlap of the unselected loads, the fast ring by 2.7 ps at trim 0 (ff_cold), and the free-running
  step at trim 8 rose from 8.60 to 9.70 ps. The tdc bench at ff_cold (``signoff sim``, schematic,
  1,304 s of CPU) then read 29 counts for a 394.8 ps interval against 51 for 399.2 ps, one slow lap
  (214.6 ps, 22.6 counts) low, and stopped because its line fit no longer held. The other conversions
  gave a step of 9.47 ps and an offset of 9.8 counts. The interval lies about 34 ps short of two slow
  laps, so a slow edge comes just after the first fast edge. That is the hazard of the arbiter's split
  of b's edges between the two lap counters by g2. The last CI run had already read 599.2 ps at ff_cold
  2.2 counts above the line through its other conversions, at about the same phase, and with the longer
  slow period CAL's T/2 at 400 MHz fell about 4 ps from that phase. The fixed loads were shortened so
  that the slow period, and with it the phase of every conversion against the slow lap, stays where it
  was. The hazard itself stays open (tdc_lap_split).
- An upper end of 11 ps left trim 4 at ff_cold (ring as it was) 0.6 % inside the window on the
  converter's step and 1.7 % outside it on the free-running step, so CAL, the model and the bench's
  replay could part there. With 10.8 ps every trim visited at the three corners lies at least 3 % from
  either end on both steps. The bench prints cal_replay_agrees, which judges the count of every visited
  trim as CAL would and checks that it takes the replay's path.
- With the fit's trim pick at 10.2 ps the model bench at ff_cold fits trim 7, and its offset deck
  measured the rings inside the converter over slow rises 4 to 40 of the first conversion. That window
  conversion ended after 39 laps, so the 40th rise came from the next conversion and the step inside
  the converter read 822.5 ps. The fit stopped on its own range check (0.8 to 1.2 times the free-running
  step, 10.08 ps), and the model bench gave no figure (``signoff sim``, schematic, 576 s of CPU). The
  periods are now taken over rises 4 to 24.
- The warm-start presets of the co-simulation test held N_ref 144 with no offset, a step of 8.7 ps,
  which the new window refuses, so the preset run fell back to CAL and never locked. The test now
  presets N_ref 130.

26. Parked entry stages and the merged slave path
-------------------------------------------------

The second replica and clk_c were first loaded by whole parked segments, about 900 devices more in every
deck that holds the core, which would have made the loop bench's transistor run about 30 % longer. The
segment's input stage is now a subcircuit of its own (dl_entry: the input inverter, the input wire and
the eight entry NANDs), which dl_segment instantiates and which parks with every select low. The
dummies on mst and clk_c are dl_entry instances of 34 devices each, and the segment bench gives the same
figures as before the split (119.9, 1026 and 1.444 at tt). The receiver copies on clk_t, clk_c and
rx_dummy had kept the first cut's 2.0 µm pull-up while the slave receiver and path_rep's copy took
5.6 µm for the falling edge. The stage is now one subcircuit (rx_stage, in clk_rx.spice) that
slv, clk_t, clk_c, path_rep and rx_dummy all instantiate, and the clock-path bench gives the same figures
at tt with it.

With both changes in, the power deck found no operating point at tt (dynamic gmin, true gmin and source
stepping all failed), and neither did the clock-path timing deck at ff_cold, with or without the parked
entry stages. It converged without the master line or without tdc_front, and both decks converge at once
with KLU and the 1 Tohm shunt that the glitch and mismatch decks already use.

The slave's mismatch was tried three times, each with a whole 30-sample run at tt:

=====================================================  ==========  =========  ============
Attempt                                                mean (ps)   σ (ps)     3σ with mean
=====================================================  ==========  =========  ============
Sized line, earlier receiver and loads                 0.90        5.23       16.6 ps
Matched stop inputs and replica loads, earlier line    4.13        6.29       23.0 ps
Both together, parked entry stages                     5.9         6.43       25.2 ps
=====================================================  ==========  =========  ============

The matched copies moved the mean, because slv takes the CLK pin's slower edge (57.6 ps fall at tt)
where clk_t and lead take internal edges (48.5 and 49.4 ps). The slave segment is then 2.6 to 3.6 ps
slower than a master segment, and the slave receiver 2.5 ps slower than its copies, which see path_rep's
pin. A slave receiver whose input edge is shaped like the copies' needs a stage in the slave path, which
the fixed-path budget does not allow, so the row stays open with these figures.

27. Loop runs on the merged matched edges
-----------------------------------------

The CI run of a clean clone after the matched-edges work (schematic, 8 cores) did not sign the loop off.

- At ss_hot both loop runs and the model bench stopped before their transient runs. At 400 MHz the
  model's master path did not settle as the filter model expects (1.7 ps rms against the fit's 1.5 ps),
  and at 533 MHz the model with a nominal converter made no master conversion. The path deck still loaded
  clk_c, slv and the converter's inputs with the earlier device copies, so clk_c fell 56 ps early at
  ss_hot (reference delay 881.7 ps against T/2 of 938.1 ps at 533 MHz), where the core's loads put it
  4.3 ps early. The deck now instantiates dl_entry and tdc_front as the core does, and the fit's
  residual is held to a quarter of a converter count (2.5 ps rms), which is what the model's one-count
  agreement needs. The loop bench at ss_hot has not been rerun with the change.
- At tt and 533 MHz the settling run reached the zone (e of +1 for four window master updates), but the
  full conversions that check the lead and N_ref before LOCK read 108, 94, 126 and 108 counts for one
  half period against the preset 103. A full master conversion then read e of -23, the master left the
  zone and LOCK never rose. These conversions are not a spread of one reading: they are CAL's trim
  search after the warm start fell back (section 29). The transistor run read 31 counts against the fit's 32 and stepped the right way. At
  ff_cold and 533 MHz the run sat at e = 0 for four updates, the full reference conversions then read
  105 and 110 against the preset 102, a full master read e of -46 and the loop left the zone. In both
  runs the slave already sat at B's code through the checks, so it did not move during them.
- With the mended path deck the model bench at ss_hot gives lock_time 1.13 us and 0 relock updates
  (signoff sim, schematic).

The cause is traced in section 29.

28. The noise bench and the MIM capacitor's inner node
------------------------------------------------------

After the fine units became MIM capacitors the noise bench gave 12 to 64 ps of random jitter, almost all
of it in the segment's share, against about 0.2 ps before. The kit's cap_cmim is a 55 milliohm resistor
in series with the capacitor, so every unit has an inner node. The bench holds every node that its bias
run saved at the node's bias value and takes the noise current that each timed node draws from its hold.
It held the inner node as well, so each unit's 55 milliohm resistor sat between two sources, and its
thermal current, about 0.55 nA per root hertz, entered the hold of the segment's output node, a current
that no real node sees. The inner nodes now float with the units' switched plates (benches/noise.py,
FLOATING). With that change the noise bench gives 0.229 ps at tt and 400 MHz and 0.187 ps at 533 MHz,
with a segment share of 0.201 and 0.159 ps (signoff sim, tt, schematic).

29. The warm start's N_ref check and the model's path deck
-----------------------------------------------------------

The settling runs of section 27 that did not lock were read again, with arm and done taken from the
run's waveforms (tt, 533 MHz). Every full conversion after the master held ended 4.97 ns after its arm
rose, so the converter's inputs were the same each time, and the counts differed because the trim did.
The logic's sequence explains every count:

- update 13, the full lead check, passed (61 counts);
- update 14, the full N_ref check, read 108 against the preset 103; the check allows one count, so the
  warm start fell back to CAL, as a warm start whose presets fail a check must;
- updates 15 to 18 are CAL's trim search: N_ref at trim 8 (94), the lag source for OFFSET (175), trim 12
  (126) and trim 10 (108), where the step lies in the calibration window;
- updates 19 and 20 are COARSE's first two full master conversions, at coarse 0 and 1 with fine 8 (85
  and 107 counts), and the run reached its stop time in COARSE.

So the loop did what its logic says. The preset was wrong: the model took N_ref from the reference
interval, clk_c less clk_t, of its master path deck, and that deck still loaded clk_c with the earlier
device copies, so clk_c fell early and the preset came out 4 to 5 counts low at tt and ff_cold (at ss_hot
the model's start failed outright, section 27). With the deck loading clk_c with dl_entry and tdc_front, as
the core does, the loop bench's start at tt and 533 MHz predicts N_ref 107 against the 108 that the
settling run's converter reads, and the lock point (1, 9) and (1, 8), where the earlier run's master held
(loop bench, signoff sim, tt, 533 MHz, schematic; the run was stopped after its start line, and the CI
run gives the lock figures).

30. Loop runs with the mended N_ref preset
------------------------------------------

The CI run of a clean clone at b132321 (``.ci/run``, empty HOME, eight cores, schematic) locked the loop
at every corner and both frequencies. Every warm start's full N_ref check read within one count of the
model's preset (107 and 108 at tt and 533 MHz, 106 and 106 at ss_hot and 533 MHz, 137 and 137 at
ff_cold and 400 MHz), and LOCK rose after the lead and N_ref checks.

=================  ======  ==================  ================  ===============  ==================
Point              locked  static_error (ps)   fall_error (ps)   model (%)        loop CPU (s)
=================  ======  ==================  ================  ===============  ==================
tt, 400 MHz        1       +13.0               +15.0             14.6             4,127
tt, 533 MHz        1       +5.3                +11.4             17.6             3,575
ss_hot, 400 MHz    1       +6.5                +10.2             12.5             3,820
ss_hot, 533 MHz    1       -7.0                -5.6              7.1              3,103
ff_cold, 400 MHz   1       +5.1                -0.5              none             4,439
ff_cold, 533 MHz   1       +5.0                -0.9              29.4             3,758
=================  ======  ==================  ================  ===============  ==================

Every static error lies inside the plan's 15 ps target and every falling-edge error inside the stretch
row's 30 ps. The model still misses its row at ff_cold:

- At 533 MHz the model put the start code (3, 2) 113 ps short of its lock point where the settling
  run's waveforms read 146 ps, and its first window error was -12 counts where the settling run read
  -15 and the transistor run -17. Near the lock point the two agree within 2 ps (+3.7 ps against
  +1.9 ps at rest). The model's fine LSB near the start is the one measured in place within four LSB
  moves of the lock point, and at ff_cold the line's fine steps are larger at low fine codes: from
  (3, 2) to (3, 4) the run moved 5 counts for two LSBs of both segments, from (3, 4) to (3, 6) 4 counts.
  Smaller errors also make the model's logic move one segment an update where the run moved both, so
  the model's trajectory lags the run's by about two updates.
- At 400 MHz the master started at (6, 9) above the predicted (5, 10), came down row 6 and locked at
  (6, 5) and (6, 4), one code from the predicted point by position in the line, but the model reads that
  code 10 counts from its prediction, so the bench gives no model_error_pct. The model's row beyond the
  borrow is measured on the way back only to two moves past the centre's place, and its low fine codes
  there are off.

Attempts recorded on model_agreement: the model with one in-place code (67 % at tt and 400 MHz,
section 10), the in-place sweep with the far row of a carry (9.2 % at tt and 400 MHz before the matched
edges, section 24), and this run (7.1 to 17.6 % at tt and ss_hot, 29.4 % and no figure at ff_cold). The
next step is to measure the master line in place at the loop bench's start code and along the whole
walk from it, so that the model's fine steps away from the lock point are the line's own. The row stays
open with these figures.

31. The receiver stage as a cell of its own
-------------------------------------------

When slv, clk_t, clk_c, path_rep and CLK90's receiver load became one subcircuit, rx_stage sat in
clk_rx.spice, and path_rep.spice and rx_dummy.spice used it from there. signoff judges each cell's
schematic with the subcircuits of its own file, the other cells and the kit, so every bench that held
path_rep stopped with "the schematic of path_rep has no .subckt rx_stage" (the CI run of the merged
matched edges, 38 minutes). rx_stage then got a file and a cell of its own, and the benches list it. A
deck must also name every cell that its bench lists, and the glitch and mismatch decks reached rx_stage
only through clk_rx and rx_dummy, so both stopped in the CI run at b132321, as did the ripple bench,
whose path deck now instantiates tdc_front without listing it. rx_dummy was only a receiver stage with
its output open, so the core and every deck that loads CLK90 now instantiate rx_stage there with a 2 fF
wire, the glitch deck gains that load, which it lacked, and the ripple bench lists tdc_front. The glitch
bench then gave 0 runts and 46.8 to 54.7 % duty at every corner and frequency, the ripple bench 14.6 to
21.5 ps and the mismatch bench 25.2 ps at 3 sigma (signoff sim, schematic).

32. The segment drawn
---------------------

The slave segment is drawn by ``layout/dl_segment.tcl``, a Magic batch script that places every device of
the schematic from the kit's generators and joins them by explicit coordinates. Five rows stand on each
other: the supply filter at the bottom, the line with the fine switches, the decoder row of kit cells,
the coarse register and the fine register. Each transistor row has its nmos under its pmos with a gate
channel between them and a source and drain channel on either side. Metal2 stubs leave each terminal
vertically, every net has its own Metal3 track in the channels it reaches, on a track list written in
the script, and Metal4 columns at named terminals join a net's tracks across channels and rows. The
fine capacitors stand over their switches, four units a column, under one TopMetal1 sheet that drops to
out beside the array. The script stops where two nets would share a track or two columns meet. The
block is 9,576 µm² (signoff run of ``signoff/dl_segment.toml``), and DRC and LVS pass with no error.

Four traps of the generators and the kit were met on the way.

- On narrow devices (0.15 to 0.45 µm) the generated gate pad sits within the Metal2 spacing of the
  drain and source pads. Every gate now leaves on Metal1 and climbs to Metal2 0.4 µm away, and a
  Metal1 patch under each drain and source stub brings the narrow pads to the minimum area.
- A 2 µm long keeper with a full-length gate contact comes within the Metal1 spacing of its own pads.
  Long devices take a gate contact over half the gate length.
- Magic writes no EXTBlock over rppd, so the filter resistor has no device in LVS. A mask hint on the
  generated cell came out 40 µm wide over the filter. The resistor is now the kit's KLayout PCell
  (``layout/kit_rppd.py``), read into Magic as a read-only cell that keeps its layers.
- Each finger of a multi-finger device is extracted as a device of its own, so the six 16-finger
  filter devices became 96 PSP instances. Each 80 µm device is drawn as two 40 µm fingers gated at
  both ends, which the schematic now states (two fingers), and the extraction holds 12.

33. Register timing on the drawn wires
--------------------------------------

The drawn wires load the segment's nodes three to eight times what the schematic's wire loads assumed:
7 to 9 fF on each line node r_k, t_k and e_k against 1 to 1.5 fF, 26 fF on in against 8 fF, 34 fF on
out against 5 fF, and 15 to 30 fF on the clock, code and switch-gate nets that run between rows
(extracted netlist, capacitance only). The first segment bench on the extracted netlist (tt, 533 MHz)
stopped with a fine code that did not delay the rising edge, and then read coarse codes 6 and 7 as 5.

- The fine word is written on the output's falling edge and must settle before the next rising edge
  passes the fine stage, about half a period later. On the drawn wires fclk rose 347 ps after out fell
  and g_k settled 620 ps (turning on) to 1,000 ps (turning off) after it, so the rising edge at the
  shortest codes met half-switched capacitors. The g drivers went from 0.6/0.4 to 1.8/1.2 µm, the
  clock drivers from 1.5/1.0 to 3.0/2.0 µm with their gate pull-ups from 0.45 to 0.9 µm, and the fine
  slave's transmission gates and master inverters doubled, because the larger drivers had moved the
  delay onto the slave node.
- The clock gate latches we while the input is high. The bench raises we 150 ps before the input
  falls, and on the drawn wires cgen reached only 0.7 V before the latch shut, so it stayed near
  mid-rail and the coarse clock never pulsed. The latch's transmission gates went from 0.3 to 0.9 µm in
  both registers, and the q and qn drivers of the coarse register doubled for the decoder wires.

The segment bench then gave, on the extracted netlist, 153 ps and 1,237 ps with a fine span of 1.031
coarse steps at tt, and 109.9 ps and 861.4 ps with 1.023 steps at ff_cold (signoff run of
``signoff/dl_segment.toml``). The largest coarse step grew from about 95 to 135.4 ps at tt while the fine
stage, which now drives 34 fF of out wire, spans 139.6 ps. At ss_hot the bench gives no figure, because
it measures every code at 533 MHz and the drawn segment's top codes take about 1.8 ns there, so one
input period holds no output edge. The fine span keeps a margin of only 2 to 3 % where it was measured.
Both stay open, and the next step is a more compact line, whose r and t columns now run the whole row
height, before the loop is run on the extracted segments.

Attempts recorded on fine_span_drawn: the segment as first drawn (the bench stopped, the rising edge at
the shortest codes met half-switched capacitors), the larger g and clock drivers (coarse codes 6 and 7
lost to the clock gate's latch), and the wider latch (1.031 at tt, 1.023 at ff_cold, no figure at
ss_hot). The schematic loses its wire loads with the drawing, because LVS takes no ideal element. The
entry stage became a cell of its own (dl_entry), since the extracted segment no longer carries its
subcircuit, and its parked copies at clk_c and on the master's output lost their wire loads with it,
as the segment's schematic did, so the copies still load those nodes as a segment's input does.

The CI run of a clean clone at 28bf172, the first with these schematic changes, locked at every point,
but its mismatch bench lost sample 20: the operating point failed after gmin and source stepping with
the slave's vddf at nan, and the filter resistor's model warned that its voltage passed vmax. The other
29 samples give 21.96 ps at 3 sigma (mean 4.40 ps, σ 5.85 ps) against 25.2 ps at 53dd66b. The draw was
solvable: ngspice's default solver turned every node to NaN at its operating point, and KLU solves it
at once (section 34).

34. CI time
-----------

A whole CI run of a clean clone at 37be7c1 took 109.5 minutes and 772 CPU-minutes, and the loop bench's
six runs were 61 % of it. The notes below give what each bench spent, what was cut and what could not be.
CPU figures are each run's own ngspice time with other runs on the machine, schematic.

- The loop bench at tt and 400 MHz took 4,180 s (signoff sim at 50e16b7): the converter fit 575 s, of
  which the offset deck 560 s, the lines in place 308 s, the settling run 1,995 s for 806 ns and the
  transistor run 1,301 s for 178 ns. The transistor run converted the window reference before its master
  conversion, because every entry into TRACK does, so its rings ran twice at the forced step. N_wr is
  now preset to the settling run's first window reference count through the co-simulation wrapper, so
  the run makes the one window master conversion that its evidence needs, and judge() fails a run whose
  first conversion is not that one. At ss_hot and 533 MHz the transistor run then took 539 s for 119 ns
  and still read its count within one of the fitted converter's (50 against 50) with the code moved the
  right way (signoff sim at 91b547a).
- In the settling run an update takes four clk_q cycles (arm, the done synchroniser's two flops and the
  edge that takes the count), and five when the stop select changes. At tt and 400 MHz the run took its
  first window reference at 95.6 ns, reached the dead zone at 405.6 ns, checked the lead source and
  N_ref after four quiet updates, raised LOCK at 685.7 ns and took the first locked slot's master
  count at 785.6 ns. It ran on for twelve clk_q cycles after LOCK, two more than the slot needs, and
  now ends one clk_q cycle after that master count. Its length is otherwise set by LOCK's rules, so the
  settling run keeps about 80 % of its CPU.
- KLU took the same 5,597 time points as the default solver over the first 100 ns of the settling deck
  at tt and 400 MHz, with every CLK90 and mst edge unchanged, in 218 s against 242 s. The loop decks now
  solve with KLU.
- Mismatch sample 20 (seed 20) failed its operating point because the default solver turned every node
  to NaN, while the same draw solved at once with KLU, and also without the deck's nodesets or without
  div4's initial conditions, with the same figure each way (14.06 ps). The mismatch deck now solves
  with KLU, and 30 samples give 30 figures: 22.77 ps at 3 sigma with the mean (mean 4.72 ps, σ 6.02 ps,
  signoff sim at b48b4d0, tt), in 25 to 35 s a sample. The segment deck failed the same way at ss,
  -40 C and 1.14 V, which stopped the model bench there, and solves with KLU too (doc/crossings.rst).
- In batch mode ngspice runs a deck that holds .meas lines once more after its control block. The
  segment deck carried one, so the segment bench and every line deck that the model, loop and ripple
  benches build from it ran twice. The deck now ends its control block with quit, and the segment bench
  at tt took 53 s against about 105 s with the same figures (signoff sim at 30b7f2b).
- The line decks of the model, loop and ripple benches hold COARSE's codes 8 cycles at 400 MHz instead
  of 12, which read within 0.32 ps (coarse deck by hand, tt). At 533 MHz 8 cycles read 1/15 1.5 ps short
  and moved STEP from 22 to 21 and SPAN from 8 to 7, so 533 MHz keeps 12. Where the coarse deck's lock
  code lies far from the first sweep, a second sweep always followed, so the first sweep now leaves out
  the far row of a carry there. Every prediction and lock_time_us was unchanged at tt, ss_hot and
  ff_cold, and the model bench at ff_cold took 862 s against 1,249 s in the CI run at 28bf172 (signoff sim
  at 30b7f2b). A 30 ps step in the coarse deck cut its time points by 28 % and its CPU by 9 %, and moved
  every delay by 3.7 to 6.1 ps, so the line decks keep 20 ps.
- With one conversion the transistor run at tt and 400 MHz read its master count 20 ns after the warm
  start's code write, while the supply filters were still settling, as 68 (e = +16) against the
  settling run's 73 (e = +21) a window reference later, and within one of the fitted converter's 69 for
  the interval at its go nodes. It took 876 s against 1,301 s (signoff sim at 91b547a with the offset
  deck of b6410c4, tt, 400 MHz).
- A larger maximum step was tried on the same 100 ns. At 50 ps the deck took 178 s, but CLK90 came 25 to
  33 ps late and mst less clk_c 43 ps off. With trtol at 4 and 30 ps it took 221 s and moved the edges by
  6 ps, and with trtol at 2 and 40 ps it took 301 s. The settling run keeps 20 ps and trtol 7.
- The converter fit's offset deck ran at T_fast/60 over its whole 188 ns, four conversions with room
  for 0.8 ns of D in each. It now forces the small step only from before each conversion to its done
  and steps at 50 ps elsewhere, checks its largest step while the rings ran against T_fast/60, and
  leaves room in each slot for D up to two slow laps. By hand the fit took 401, 523 and 364 s at tt,
  ss_hot and ff_cold against 610, 581 and 649 s, with the offset moved by 0.04 to 0.08 count. The
  forced step averages 0.79 of T_fast/60 while the rings run, so the saving is smallest at ss_hot,
  where the conversions are long. Two offset conversions in place of three took 297 s at tt, but the
  fit's short window then read two counts under the fitted law and the fit stopped, so three are kept.
- The tdc bench keeps its conversions. At tt the half period, the window-length set and the range
  conversion keep its rings running about 200 ns, about 1,200 s at the forced step, before its counter
  deck and the half-period conversions at the trims that calibration visits.
- The power bench records one clk_q cycle from 25 ns while tracking and from 20 ns after the hold edge,
  at a 40 ps step, and its converter run arms two periods after the supply ramp. It took 277 to 332 s
  against 534 s with both rows within 0.25 % (signoff sim at 53baff6, tt, 533 MHz). Starting the block
  run in HOLD, so that the master's filters would settle first, left the master segments at their reset
  code, because their clock gates latch we only while the segment's input or output runs.
- The glitch deck now instantiates dl_entry and tdc_front where it held device copies, about 200 more
  devices at every time point, and took 375 to 500 s a run against 322 to 440 s in the same number of
  time points.
