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
