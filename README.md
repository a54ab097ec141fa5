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
transistors with junction areas, and the kit's wire-load capacitors on every block but the segment, whose
schematic lost its wire loads when it was drawn (section Drawn segment). Rows marked open stand in
`signoff/pending` with their reasons. Every figure comes from the CI run of a clean clone at fe16cfc
(verdict SIGNOFF OPEN for both configurations), in which every loop run locked. Every bench that drives
the CLK pin takes it from a kit sg13g2_buf_8 through an rppd and cap_cmim network, which gives a pin edge
of 68.6 to 115.6 ps (20 to 80 %) over the corners. The static error holds for that source. A sharper edge
leaves CLK90 early: with that buffer driving the pin directly, the static error fails the specification's
30 ps at ss_hot.

| Row | Limit | Figure | Run |
|---|---|---|---|
| segment_min_delay | ≤ 469 ps | 111.3 ps tt, 158.1 ps ss_hot, 81.26 ps ff_cold | segment bench in the CI run of a clean clone at fe16cfc, 533 MHz, schematic |
| segment_max_delay | ≥ 625 ps | 944.4 ps tt, 1340 ps ss_hot, 670.3 ps ff_cold | same runs |
| fine_span | ≥ 1.0 coarse step | 1.614 tt, 1.622 ss_hot, 1.510 ff_cold | same runs |
| fine_span_drawn | ≥ 1.0 coarse step | open: 1.031 tt, no figure ss_hot, 1.023 ff_cold | segment bench on the extracted netlist, signoff/dl_segment.toml in the same CI run |
| logic_cases, logic_failures | ≥ 8, 0 | 48 cases, 0 failures | logic bench, RTL around the behavioural loop with two master segments |
| logic_reset_unknowns | 0 | 0 | logic bench, Icarus reset test |
| tdc_step | 8 to 20 ps | 9.84 ps tt (trim 10), 10.10 ps ss_hot (trim 12), 9.39 ps ff_cold (trim 8), at the trim that calibration's 9 to 10.8 ps window selects | tdc bench in the CI run of a clean clone at fe16cfc, schematic |
| tdc_range | ≥ 2500 ps | 2599.0 ps tt, 2598.7 ps ss_hot, 2599.2 ps ff_cold | same runs |
| tdc_monotonic | 0 reversals | 0 at every corner | same runs |
| lock_typical, lock_corners | locked | locked = 1 at every corner and both frequencies | loop bench in the CI run of a clean clone at fe16cfc: settling run with the fitted converter, then the transistor run |
| static_error | ±30 ps | +2.0 and -5.5 ps tt, -9.1 and -8.3 ps ss_hot, +10.6 and -0.8 ps ff_cold (400 and 533 MHz) | same runs, CLK through the benches' source network, CLK90's rise over the settling run's last 16 cycles |
| falling_edge_error (stretch) | ±30 ps | +3.4 and -0.4 ps tt, -7.4 and -8.4 ps ss_hot, +8.8 and -7.6 ps ff_cold | same runs, CLK90's fall |
| model_agreement | ≤ 20 % | open: 13.7 and 20.0 % tt, 35.2 and 40.4 % ss_hot, no figure and 42.9 % ff_cold (400 and 533 MHz) | same runs |
| lock_time, relock_drift | ≤ 2.0 µs, ≤ 20 updates | 1.09 µs and 0 at tt, 1.11 µs and 0 at ss_hot, 1.62 µs and 0 at ff_cold | model bench in the CI run of a clean clone at fe16cfc, model fitted to schematic decks |
| ripple_jitter | ≤ 35 ps | 21.4 and 17.3 ps tt, 22.0 and 16.0 ps ss_hot, 20.6 and 15.0 ps ff_cold (400 and 533 MHz) | ripple bench in the same CI run, slave at the model's lock point |
| random_jitter | ≤ 2 ps rms | 0.221 and 0.191 ps tt, 0.285 and 0.209 ps ss_hot, 0.122 and 0.140 ps ff_cold, estimates | noise bench in the same CI run |
| slave_mismatch | ±20 ps at 3σ | open: 22.77 ps over 30 samples (mean 4.72 ps, σ 6.02 ps) | mismatch bench in the same CI run, tt, 533 MHz |
| glitch_free | 0 runts | 0 at every corner and both frequencies, with the receiver gate on CLK90 and the entry stages and converter front end instantiated on the receiver's branches | glitch bench in the same CI run |
| power_tracking | ≤ 2.5 mW | 1.742 mW at tt | power bench in the same CI run, tt, 533 MHz, logic clock-gated |
| power_hold (stretch) | ≤ 0.8 mW | missed: 0.838 mW at tt; a stretch row, printed as missed by signoff, not an open item (tdc_front_idle_power) | same run |
| flow_setup_slack, flow_hold_slack, flow_violations | | open, no flow yet | |

The clock path was measured with `make clkpath` outside the sign-off (benches/clkpath.py, schematic,
533 MHz, code 3/8 in every segment, tt at e6f4681 and the other corners at 49c4ef7 with the same decks).
Its blocks are the core's own, and its source network gives a pin edge of 88.6 ps at tt, 115.6 ps at
ss_hot and 68.6 ps at ff_cold.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| CLK pin to CLK90, slave receiver and out_drv | 161.2 ps | 233.4 ps | 113.8 ps | 135 ps tt, 190 ps ss_hot (open, fixed_path_budget) |
| first and second replica less that fixed path | -1.48, -2.02 ps | 1.76, 0.43 ps | -2.48, -2.84 ps | ±5 ps |
| mst less clk_c through the window delay | -1.95 ps | -1.16 ps | -1.03 ps | ±4 ps |
| clk_c fall less clk_t fall less T/2 | 4.61 ps | -5.08 ps | -2.89 ps | ±5 ps |
| slave segment less master segment, one code | 2.5 to 3.4 ps | 2.8 to 3.9 ps | 1.9 to 2.7 ps | |

`make review-r2` holds every segment at the minimum code at ss_hot and 533 MHz. CLK pin to CLK90 is then
308.5 ps, 160.6 ps under a quarter period (schematic, without the segment's wire loads), because out_drv
takes 74.3 ps at the minimum code against 141.7 ps at code 3/8. At that code the replicas are 14.8 and
16.1 ps faster than the fixed path, and the stop legs differ by -4.85 ps (mst) and -8.23 ps (lead), both
outside their budgets (open items replica_edge and stop_input_skew).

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
writes. It runs until the first locked slot's master count has been taken, one clk_q cycle more, and
gives the static error of CLK90's rising and falling edges. The transistor run warm-starts every block as
transistors, with the slave at the predicted lock point and the master at the same start code. The
wrapper also loads N_wr with the settling run's first window reference count, so the run's first
conversion is the window master conversion, and the run ends with the code write that follows it. The
two runs go one after the other, one ngspice thread each, and both decks solve with KLU. The settling run must lock within one fine code of the prediction, and the transistor run's
first window master count must lie within one count of the fitted converter's count for the interval
that it saw at the go nodes, and the code must move the right way. From
arm to done the transistor run's steps are held under a sixtieth of the fast ring's period by a gated
source on nodes of its own, and the run measures its largest step while the rings run. `locked` is 1 only
when both runs pass. Both runs are made at every corner and both frequencies.

## Drawn segment

The slave segment is drawn in Magic by `layout/dl_segment.tcl` from the kit's device generators, with the
filter resistor from the kit's KLayout PCell (`layout/kit_rppd.py`). `make layout` builds
`build/layout/dl_segment.gds`, and `signoff/dl_segment.toml` signs the drawn block off on its own: DRC
with no error in the kit's KLayout deck, an LVS match, and the fine span on the extracted netlist. The
block is 9,576 µm², of which the 30 pF filter takes about 3,700 µm². The picture (`make layout-plot`)
shows, from the bottom, the filter, the line with the fine switches and their capacitors at the right,
the decoder row of kit cells, and the coarse and fine registers.

![drawn segment](doc/dl_segment_layout.png)

The segment bench gives these figures on the extracted netlist (signoff run of `signoff/dl_segment.toml`
on the drawn block, 533 MHz, the same figures in the CI run at 28bf172) against the schematic with its former wire loads (segment bench in the CI
run of a clean clone at 53dd66b).

| Figure | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic | ff_cold extracted | ff_cold schematic |
|---|---|---|---|---|---|---|
| min_delay_ps | 153.0 | 119.9 | no figure | 171.2 | 109.9 | 86.46 |
| max_delay_ps | 1237 | 1026 | no figure | 1471 | 861.4 | 721.3 |
| fine_span_steps | 1.031 | 1.444 | no figure | 1.417 | 1.023 | 1.400 |
| coarse_step_ps | 135.4 | | | | 93.14 | |

The drawn wires load each line node with 7 to 9 fF where the schematic assumed 1 to 1.5 fF, so the
segment is about 25 % slower and its fine span keeps only 2 to 3 % of margin. At ss_hot the bench gives
no figure, because its longest codes take about 1.8 ns, and every input period at 533 MHz must hold one
output edge. The benches of `signoff/arovern.toml` still simulate the segment's schematic, which lost its
wire loads when the segment was drawn, until the loop has been run on the extracted segments. Both are
open items (`dl_segment:spec:fine_span_drawn`, `extracted_segment`).

## CI time

The table gives each bench's CPU at each point in the CI run of a clean clone at fe16cfc (`.ci/run` with an
empty HOME, eight cores, signoff given all eight), as each bench printed it in cpu_s, and the minutes that
the configuration gives it, each at least twice the slowest run. The whole run took 89.4 minutes, over
the 50 minutes that CI aims at (open item `ci_time`): signoff of `signoff/arovern.toml` took 5,267 s of
wall time, with 98 s of faults, and of `signoff/dl_segment.toml` 58 s. In the CI run at 28bf172 it took
106.5 minutes. The CI run of a clean clone at 6fdb7e1, whose change touched only documents, gave the same
figures in 78.8 minutes, and no bench took more than half its minutes there.

| Bench | Runs | CPU a run (s) | Slowest | Minutes |
|---|---|---|---|---|
| loop | 6 | 4,158 and 3,188 tt, 3,746 and 3,164 ss_hot, 4,572 and 3,934 ff_cold (400 and 533 MHz) | 4,572 | 240 |
| tdc | 3 | 2,387 tt, 2,013 ss_hot, 1,864 ff_cold | 2,387 | 100 |
| model | 3 | 1,085 tt, 1,251 ss_hot, 1,036 ff_cold | 1,251 | 50 |
| glitch | 6 | 464 and 524 tt, 438 and 471 ss_hot, 497 and 580 ff_cold | 580 | 40 |
| ripple | 6 | 375 and 397 tt, 431 and 429 ss_hot, 439 and 394 ff_cold | 439 | 25 |
| power | 1 | 357 tt | 357 | 30 |
| noise | 6 | 181 and 161 tt, 141 and 154 ss_hot, 171 and 187 ff_cold | 187 | 15 |
| segment | 3 | 53 tt, 50 ss_hot, 52 ff_cold | 53 | 45 |
| segment, drawn (dl_segment.toml) | 3 | 44 tt, 46 ff_cold; ss_hot stops without a figure | 46 | 45 |
| mismatch | 30 samples | 30 to 47 a sample at tt | 47 | 6 |
| logic | 1 | 3 | 3 | 10 |

The loop bench's runs by part are given below (s of CPU in the same CI run).

| Point | Converter fit | Lines in place | Settling run | Transistor run | Whole run |
|---|---|---|---|---|---|
| tt, 400 MHz | 515 | 281 | 2,468 | 893 | 4,158 |
| tt, 533 MHz | 513 | 218 | 1,775 | 682 | 3,188 |
| ss_hot, 400 MHz | 629 | 296 | 1,827 | 994 | 3,746 |
| ss_hot, 533 MHz | 658 | 267 | 1,514 | 725 | 3,164 |
| ff_cold, 400 MHz | 448 | 348 | 2,941 | 835 | 4,572 |
| ff_cold, 533 MHz | 452 | 204 | 2,668 | 610 | 3,934 |

## Use

The register block leaves reset two CLK_Q cycles after RST_N rises, so a write is taken from the third
CLK_Q rising edge after the release. An earlier write is lost, and a PERIOD write lost this way makes
calibration at 533 MHz select a step under 8 ps.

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
`make layout` draws the slave segment into `build/layout`, and `make layout-plot` remakes its picture.
`make clkpath` runs the clock-path bench at tt, ss_hot and ff_cold: the receiver, the slave path, the
master line and the converter's front end as in the core, with each stop leg timed from its own driver.
The block benches' runs at the crossings of the corners (slow and cold, fast and hot at low supply, and
either transistor corner with the other passive corner) are recorded in `doc/crossings.rst`.

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice 45
with d_cosim, Icarus Verilog 13, Yosys, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line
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
| layout/ | the Magic script that draws the slave segment, its kit resistor and its picture |
| doc/ | design review, design notes and the datasheet |
