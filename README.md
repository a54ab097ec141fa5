<!-- ----------------------------------------------------------------------- -->
<!-- README.md   Arovern quarter-cycle DLL                                   -->
<!-- ----------------------------------------------------------------------- -->

# Arovern

Arovern is a master-slave digital DLL that delays the DQS clock of one memory channel by a quarter period,
469 to 625 ps for a 400 to 533 MHz clock, built at transistor level in IHP SG13G2 with sg13_lv devices at
1.2 V ±5 % from -40 to 125 °C. A vernier ring-oscillator TDC measures the master line in one shot against a
known half period, the logic jumps to the coarse code and then tracks in fine steps, and the slave segment
copies the master's code.

```
 CLK ──► clk_rx ─┬─ slv ─────► dl_segment (slave) ──► out_drv ──► CLK90 ──► FO4 buffer ──► 100 fF
                 │                  ▲ code
                 ├─ clk_t ──► dl_segment ─► path_rep ─► dl_segment ─► path_rep ──► mst
                 │                              └── lead
                 ├─ clk_c ───────────────────────────────────────────────┐
                 │                                                         ▼
                 │        tdc_front (start = armed clk_t fall, or clk_c fall in a window conversion;
                 │                   stop = clk_c | mst | lead | clk_t, through the window delay D in a window)
                 │             │ start                        │ stop
                 │        tdc_ring, slow                  tdc_ring, fast (4-bit trim)
                 │             └─► tdc_arb, lap pairing ─► tdc_cnt (10-bit TSPC ripple) ─► count, done
                 └─ clk_d ──► div4 ──► CLK_Q ──► dll_ctrl ──► code_rt (clk_d) ──► segment codes
```

Matched edges hold the loop's error budget by construction. slv, clk_t and clk_c each end in the same
receiver stage as the copy inside path_rep that drives lead and mst. mst and clk_c each drive a parked copy
of the segment's input stage (dl_entry, which every dl_segment instantiates), as lead and slv drive a
segment, and CLK90 carries a receiver stage with its output open, the gate that path_rep's pin carries. Both CLK90 edges are
timed, so a DQS strobe can capture on either.

## Results

The table gives each row of the specification with the run that made its figure. "Schematic" means
transistors with junction areas and the kit's wire-load capacitors, before any layout. Rows marked open
stand in `signoff/pending` with their reasons. The figures come from the CI run of a clean clone at 16a0910, the first with the
matched stop inputs and replicas, both CLK90 edges timed and the line sized for mismatch. In that run the
loop did not lock at tt and 533 MHz, and the ss_hot loop runs stopped in the model's start, whose path deck
has since been given the core's loads (design notes, section 27).

| Row | Limit | Figure | Run |
|---|---|---|---|
| segment_min_delay | ≤ 469 ps | 119.9 ps tt, 171.2 ps ss_hot, 86.46 ps ff_cold | segment bench in the CI run of a clean clone at 16a0910, 533 MHz, schematic |
| segment_max_delay | ≥ 625 ps | 1026 ps tt, 1471 ps ss_hot, 721.3 ps ff_cold | same runs |
| fine_span | ≥ 1.0 coarse step | 1.444 tt, 1.417 ss_hot, 1.400 ff_cold | same runs |
| logic_cases, logic_failures | ≥ 8, 0 | 48 cases, 0 failures | logic bench, RTL around the behavioural loop with two master segments |
| logic_reset_unknowns | 0 | 0 | logic bench, Icarus reset test |
| tdc_step | 8 to 20 ps | 9.84 ps tt (trim 10), 10.10 ps ss_hot (trim 12), 9.39 ps ff_cold (trim 8), at the trim that calibration's 9 to 10.8 ps window selects | tdc bench in the CI run of a clean clone at 16a0910, schematic |
| tdc_range | ≥ 2500 ps | 2599.0 ps tt, 2598.7 ps ss_hot, 2599.2 ps ff_cold | same runs |
| tdc_monotonic | 0 reversals | 0 at every corner | same runs |
| lock_typical, lock_corners | locked | open: locked = 0 at tt 400 and 533 MHz and ff_cold 533 MHz, where full reference conversions before LOCK read 121 to 164, 94 to 126 and 105 to 110 counts for one half period; no figure at ss_hot | loop bench in the CI run of a clean clone at 16a0910 |
| static_error, falling_edge_error (stretch) | ±30 ps | open: no figure where the run did not lock; CLK90's rise ended +5.3 ps and its fall +11.4 ps from a quarter period at tt 533 MHz | same run |
| model_agreement | ≤ 20 % | open: 123.8 % tt 533 MHz, 488.0 % tt 400 MHz, 232.8 % ff_cold 533 MHz where the runs did not lock; 9.2 % at tt 400 MHz in a loop run before the circuit changes | same run; loop bench by hand |
| lock_time, relock_drift | ≤ 2.0 µs, ≤ 20 updates | 1.62 µs and 0 at tt, 0.97 µs and 0 at ff_cold; 1.13 µs and 0 at ss_hot with the path deck's loads mended | model bench in the CI run of a clean clone at 16a0910 (ss_hot: signoff sim after the mend), model fitted to schematic decks |
| ripple_jitter | ≤ 35 ps | 19.9 and 15.2 ps tt, 20.3 and 16.0 ps ff_cold (400 and 533 MHz); open at ss_hot | ripple bench in the CI run of a clean clone at 16a0910, slave at the model's lock point |
| random_jitter | ≤ 2 ps rms | open: 12.3 to 64.0 ps, estimates, almost all from the segment | noise bench in the CI run of a clean clone at 16a0910 |
| slave_mismatch | ±20 ps at 3σ | open: 25.2 ps (mean 5.9 ps, σ 6.43 ps over 30 samples) | mismatch bench, signoff sim, tt, 533 MHz |
| glitch_free | 0 runts | 0 at every corner and both frequencies | glitch bench in the CI run of a clean clone at 16a0910 |
| power_tracking | ≤ 2.5 mW | 1.778 mW at tt (analog 1.446 mW, logic 0.332 mW) | power bench in the CI run of a clean clone at 16a0910, tt, 533 MHz, logic clock-gated |
| power_hold (stretch) | ≤ 0.8 mW | open: 0.856 mW at tt (analog 0.657 mW, logic 0.199 mW) | same run |
| flow_setup_slack, flow_hold_slack, flow_violations | | open, no flow yet | |

The clock path was measured with `benches/clkpath.py` outside the sign-off (schematic, 533 MHz, code 3/8
in every segment). Its blocks are the core's own, and its source network gives an 88 ps pin edge at tt.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| CLK pin to CLK90, slave receiver and out_drv | 169.3 ps | 246.1 ps | 119.1 ps | 135 ps tt, 190 ps ss_hot (open, fixed_path_budget) |
| first and second replica less that fixed path | -2.52, -2.96 ps | 0.49, -0.78 ps | -3.28, -3.59 ps | ±5 ps |
| mst less clk_c through the window delay | -1.70 ps | 2.24 ps | -2.49 ps | ±4 ps |
| clk_c fall less clk_t fall less T/2 | 5.46 ps | -3.80 ps | -2.37 ps | ±5 ps |
| slave segment less master segment, one code | 2.6 to 3.6 ps | 2.9 to 4.2 ps | 2.0 to 2.8 ps | |

The loop's lock rows come from two runs of the loop bench at each corner and frequency, because a run
from reset on transistors takes hours. First the bench measures the TDC's ring periods at every trim and
three short transistor window conversions, and fits a converter to them, whose window conversions also
give the window delay D at the corner. It then measures the segment and the master line in place, fits
the phase-domain model, and takes from the model's prediction the lock point of both master segments,
the N_ref, OFFSET, STEP and SPAN presets, and a master start code ten counts or more outside the dead
zone, long at 400 MHz and short at 533 MHz. No code or count is tabled in the bench.

The settling run warm-starts the logic with the slave at the predicted lock point and both master
segments at the start code, with every block as transistors except the TDC's
rings, arbiter and counter, which the fitted converter replaces and which answer 1 ns after the stop. The
co-simulation wrapper loads the logic's registers at the reset release, so the run begins with the code
writes. It runs until LOCK has risen and the first locked slot has been taken, and gives the static error
of CLK90's rising and falling edges. The transistor run warm-starts every block as transistors, with the
slave at the predicted lock point and the master at the same start code, and runs through the first
window conversions and the code write that follows them. The two runs go one after the other, one
ngspice thread each. The settling run must lock within one fine code of the prediction, and the transistor run's
first window master count must lie within one count of the fitted converter's count for the interval
that it saw at the go nodes, and the code must move the right way. From
arm to done the transistor run's steps are held under a sixtieth of the fast ring's period by a gated
source on nodes of its own, and the run measures its largest step while the rings run. `locked` is 1 only
when both runs pass. Both runs are made at every corner and both frequencies.

## CI time

The table gives each bench's CPU at each point in the CI run of a clean clone at 16a0910 (`.ci/run` with an
empty HOME, eight cores, signoff given all eight), as each bench printed it in cpu_s, and the minutes that
`signoff/arovern.toml` gives it. That run was stopped before its last loop run (ff_cold, 400 MHz) ended, so
it has no verdict and no wall time. The last whole CI run, of the previous landing, took 87
minutes.

| Bench | Runs | CPU a run (s) | Slowest | Minutes |
|---|---|---|---|---|
| loop | 6 | 5,698 tt 400 MHz, 4,653 tt 533 MHz, 4,915 ff_cold 533 MHz; both ss_hot runs stopped in the model's start; ff_cold 400 MHz was stopped before it ended | 5,698 | 240 |
| tdc | 3 | 2,312 tt, 1,853 ss_hot, 1,682 ff_cold | 2,312 | 100 |
| model | 3 | 1,177 tt, 1,443 ff_cold; ss_hot stopped in its start | 1,443 | 50 |
| power | 1 | 654 tt | 654 | 30 |
| ripple | 6 | 384 to 461 at tt and ff_cold; ss_hot stopped | 461 | 25 |
| glitch | 6 | 263 to 365 | 365 | 40 |
| noise | 6 | 175 to 211 | 211 | 15 |
| segment | 3 | 83 to 86 | 86 | 45 |
| logic | 1 | 3 | 3 | 10 |

## Use

`make` runs the loop bench at the typical corner (`make FCLK=533` for 533 MHz). It prints the simulated
time of each long run against its stop time about once a minute, and ends with the figures and a note
naming the run behind each. `make test` runs the tests, and `make check` builds the logic, runs the tests
and the whole sign-off, and prints the open items in `signoff/pending`. CI runs the build, `make test`,
then `signoff run` on every configuration in `signoff/`. signoff schedules one core a bench run, and
every bench runs one ngspice process at a time, so CI gives signoff every core.

Review runs outside CI are make targets: `make review-r1` (the TDC swept densely at tt), `make review-r2`
(CLK to CLK90 at the minimum code, ss_hot and 533 MHz), `make review-r4` (code changes swept across the
segment's capture edges), `make review-r5` (the glitch bench from 400 to 533 MHz at tt and ss_hot) and
`make review-s1` (the converter's supply sensitivity and the locked model under 20 mV of 20 MHz ripple).
`make clkpath` runs the clock-path bench at tt, ss_hot and ff_cold: the receiver, the slave path, the
master line and the converter's front end as in the core, with each stop leg timed from its own driver.
The block benches' runs at the crossings of the corners (slow and cold, fast and hot at low supply, and
either transistor corner with the other passive corner) are recorded in `doc/crossings.rst`.

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice 45
with d_cosim, Icarus Verilog 13, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in
`signoff/pending`.

The sign-off configuration is of kind models, which does not check by itself that a bench loaded the
corner, that the blocks are transistors, or that a figure came from a simulation. Every bench script here
includes the corner header and netlist that signoff hands it, fails when either is missing, when ngspice
reports an error or a measure finds nothing. The loop bench also names in a `note:` line which blocks
were transistors in each of its runs, and prints each run's CPU time.

## Layout of the project

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block, and the levels above (tdc, mst_line, arovern_core) |
| rtl/ | the control logic in SystemVerilog, one module a file |
| behav/ | behavioural stand-ins of the analog blocks, used by the logic bench, and the fitted converter of the loop's settling run |
| benches/ | bench scripts and decks, and the co-simulation wrapper of the loop bench |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| model/ | the sampled phase-domain model of the loop, in NumPy and SciPy |
| faults/ | deliberate test bugs, as patches that the sign-off applies to a copy |
| tests/ | pytest for the measurement code, and the logic bench sources |
| doc/ | design review, design notes and the datasheet |
