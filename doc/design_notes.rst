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
sets ``xtrtol=7``, and the segment and retiming registers are compact transmission-gate latches and TSPC
stages instead of kit flip-flops (457 to 209 devices a segment, 692 to 238 in code_rt, 72 to 24 in
div4).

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
