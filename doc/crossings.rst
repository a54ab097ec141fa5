.. ---------------------------------------------------------------------------
.. crossings.rst   block benches at the crossings of the ranges
.. ---------------------------------------------------------------------------

Crossings of the corners
========================

The sign-off corners pair slow transistors with the low supply, heat and worst-case passives (ss_hot), and
fast transistors with the high supply, cold and best-case passives (ff_cold). The specification's ranges
(1.14 to 1.26 V, -40 to 125 °C, either passive corner with either transistor corner) allow other
pairings, and each block's shortest bench was run once at four of them, outside CI. Every figure here
comes from the schematic (transistors with junction areas and the kit's wire-load capacitors). The
earlier runs of sections 3 to 7 changed no circuit or bench. The later runs through the review
configuration (sections 3, 7, 8 and 9) found that the segment deck lost its operating point at slow_cold,
so that deck now solves with KLU (section 8). Each bench's CPU line is that of the Arovern architecture
(section 6).

1. Crossings
------------

The four crossings are listed below. The passives column gives the kit's sections of the resistor,
capacitor and HBT libraries.

============  ===========  ===========  ======  ========
Crossing      Transistors  Temperature  Supply  Passives
============  ===========  ===========  ======  ========
slow_cold     ss           -40 °C       1.14 V  wcs
fast_hot_low  ff           125 °C       1.14 V  bcs
slow_bcs      ss           125 °C       1.14 V  bcs
fast_wcs      ff           -40 °C       1.26 V  wcs
============  ===========  ===========  ======  ========

2. Runs
-------

The transistor crossings were run with ``signoff sim`` from a defined corner with ``--at`` settings, one
ngspice process a run, as the table shows. The frequency was set with a further ``--at fclk_mhz``, and
the segment bench runs at 533 MHz, its default.

============  =======================================================================================
Crossing      Run
============  =======================================================================================
slow_cold     ``signoff sim signoff/arovern.toml BENCH --corner ss_hot --at temp=-40``
fast_hot_low  ``signoff sim signoff/arovern.toml BENCH --corner ff_cold --at temp=125 --at vdd=1.14``
slow_bcs      ``signoff sim review/crossings.toml BENCH --corner slow_bcs``
fast_wcs      ``signoff sim review/crossings.toml BENCH --corner fast_wcs``
============  =======================================================================================

``--at`` sets the supply, the temperature or a deck parameter, but not the passive corners. The review
configuration ``review/crossings.toml`` includes ``signoff/arovern.toml`` and adds the four crossings as
corners, each with its transistor section, temperature, supply and passive sections, so ``signoff sim``
writes every deck of a bench at a crossing itself. CI does not read it, since CI runs only the
configurations under ``signoff/``. The segment and model benches at every crossing, and the tdc and noise
benches at the passive crossings, were run through it (sections 3, 7, 8 and 9). Its header for slow_bcs
holds ``mos_ss``, ``res_bcs``, ``cap_bcs`` and ``hbt_bcs`` at 125 °C and 1.14 V.

The ripple and glitch figures of slow_bcs and fast_wcs below come from an earlier route, before the
review configuration existed. The deck that signoff wrote for the nearest transistor crossing was taken
with the RES, CAP and HBT library sections swapped and with the temperature, supply and frequency set on
every line where signoff writes them, and ran in ngspice with signoff's own ``.spiceinit``. These runs
were not repeated through the review configuration.

The clock path bench (``benches/clkpath.py``) takes only a defined corner (``--corner``, ``--mhz``) and
builds its own header from the corner table, so it cannot run at a crossing by itself. It was run by a
short driver, kept with the run outputs and not in the project, that adds the crossing to that table and
calls the bench unchanged. Its header holds the MOS, resistor and capacitor sections, the temperature and
the supply. The bench prints no CPU time of its own, so its cpu_s is the driver's total over its ngspice
runs.

3. Delay segment
----------------

The segment bench gave the figures below at 533 MHz through the review configuration, at every crossing,
on the present schematic, which no longer carries the segment's wire loads. The runs were made at
b48b4d0, where the segment deck solves with KLU. The limits are 469 ps at most at the shortest code, 625
ps at least at the longest, and a fine span of at least one coarse step. The bench's CPU line is 10 CPU-
minutes (600 s).

============  =========  =========  =========  ===========  ============  ==============  ===========  =====
Crossing      min_delay  max_delay  fine_span  coarse_step  fine_lsb_min  fine_reversals  gated_jumps  cpu_s
              (ps)       (ps)       (steps)    (ps)         (ps)                                       \(s)
============  =========  =========  =========  ===========  ============  ==============  ===========  =====
slow_cold     153.9      1383       1.539      141.0        7.030         0               2            93.42
fast_hot_low  101.3      841.5      1.637      86.26        8.156         0               0            100.2
slow_bcs      152.4      1258       1.483      129.4        8.260         0               0            81.57
fast_wcs      84.28      726.1      1.760      71.92        6.822         0               0            87.55
============  =========  =========  =========  ===========  ============  ==============  ===========  =====

Every row holds at every crossing. The narrowest fine span (1.483 steps) is at slow_bcs, the longest line
(1383 ps) at slow_cold and the shortest (726.1 ps) at fast_wcs. The two gated jumps at slow_cold are no
captured word. In the six cycles with we low after the top word the delay rose from 1347.5 to 1382.7 ps
in steps of 4.7 to 9.6 ps, as the filtered supply settled, and two of those steps passed half of that
crossing's 15.2 ps fine LSB. A captured inverse word would move the delay by coarse steps. The run at
slow_bcs before the change to KLU (50e16b7) gave the same figures to the last printed digit in 85.84 s,
and ``signoff sim signoff/arovern.toml segment --corner ss_hot`` after it gave 158.1 ps, 1340 ps and
1.622 steps in 79.21 s, as in the CI run of a clean clone at 28bf172.

The earlier runs below were made on the schematic that still carried the segment's wire loads, with the
passive crossings on decks edited by hand (section 2).

============  =========  =========  =========  ===========  ============  ==============  ===========  =====
Crossing      min_delay  max_delay  fine_span  coarse_step  fine_lsb_min  fine_reversals  gated_jumps  cpu_s
              (ps)       (ps)       (steps)    (ps)         (ps)                                       \(s)
============  =========  =========  =========  ===========  ============  ==============  ===========  =====
slow_cold     228.2      1458       1.257      151.5        8.975         0               0            82.6
fast_hot_low  156.4      946        1.688      92.3         9.723         0               0            74.9
slow_bcs      231.1      1390       1.365      139.5        9.750         0               0            82.5
fast_wcs      125.2      782.5      1.573      77.23        7.177         0               0            85.0
============  =========  =========  =========  ===========  ============  ==============  ===========  =====

4. Slave path under supply ripple
---------------------------------

The ripple bench holds the slave at a code tabled by supply and frequency, not at the loop's lock point,
so every supply below 1.17 V takes the ss code. The table gives the code that each run used, read from
the code sources in the operating point, and the CLK90 delay against a quarter period (625 ps at
400 MHz, 469 ps at 533 MHz). The limit is 35 ps peak to peak. The bench's CPU line is 6 CPU-minutes
(360 s).

============  =====  =============  =========  ======  =============  ===========  =====
Crossing      Clock  Code           jitter_pp  delay   quarter_error  filter_drop  cpu_s
              (MHz)  (coarse/fine)  (ps)       (ps)    (ps)           (mV)         \(s)
============  =====  =============  =========  ======  =============  ===========  =====
slow_cold     400    21 (1/5)       27.265     621.95  -3.05          24.0         131.8
fast_hot_low  400    21 (1/5)       13.007     400.72  -224.28        24.0         105.0
slow_bcs      400    21 (1/5)       24.847     599.92  -25.08         20.7         114.0
fast_wcs      400    88 (5/8)       20.130     652.37  27.37          48.1         119.5
slow_cold     533    4 (0/4)        18.498     457.19  -11.85         24.7         131.3
fast_hot_low  533    4 (0/4)        9.811      297.87  -171.18        25.7         117.5
slow_bcs      533    4 (0/4)        18.223     447.62  -21.43         22.3         119.0
fast_wcs      533    54 (3/6)       14.875     492.49  23.44          49.8         140.8
============  =====  =============  =========  ======  =============  ===========  =====

Every run meets the limit. CLK90 sat near a quarter period only at slow_cold (-3.05 ps at 400 MHz,
-11.85 ps at 533 MHz). At slow_bcs and fast_wcs it was 21 to 27 ps off, about two fine steps. At
fast_hot_low the ss code left CLK90 224 ps early at 400 MHz and 171 ps early at 533 MHz, so the jitter
figures there describe a short line and not the lock point, and the ripple jitter at that crossing is
not known yet.

The first hand run of fast_wcs at 400 MHz kept the supply at 1.14 V, because the supply line at the end
of signoff's deck was not yet replaced. It stands as a fifth crossing (ff, -40 °C, 1.14 V, wcs): code 21,
14.887 ps peak to peak, CLK90 at 412.11 ps (-212.89 ps from a quarter period), 123.3 s of CPU.

5. Glitch-free code changes
---------------------------

The glitch bench drives the slave's words through every coarse and fine boundary and counts runt and
missing CLK90 pulses. The limit is zero runts. The bench's CPU line is 10 CPU-minutes (600 s). At
slow_cold no run gave a figure, for the reason given below the table.

============  =====  =====  ==========  =======  ========  ========  ======  ===========  =====
Crossing      Clock  runts  bad_phases  missing  duty_min  duty_max  writes  wrong_words  cpu_s
              (MHz)                              (%)       (%)                            \(s)
============  =====  =====  ==========  =======  ========  ========  ======  ===========  =====
slow_cold     533    none   none        none     none      none      none    none         3.4
fast_hot_low  533    0      0           0        47.03     53.47     61      0            318.2
slow_bcs      533    0      0           0        45.04     55.87     61      0            358.8
fast_wcs      533    0      0           0        46.47     53.51     61      0            370.4
slow_cold     400    none   none        none     none      none      none    none         3.9
fast_hot_low  400    0      0           0        47.72     52.64     46      0            310.7
slow_bcs      400    0      0           0        46.14     54.39     46      0            269.9
fast_wcs      400    0      0           0        47.44     52.52     46      0            334.6
============  =====  =====  ==========  =======  ========  ========  ======  ===========  =====

At slow_cold the run at 533 MHz stopped before its first time point, after 3.4 s, and the run at 400 MHz
after 3.9 s. Both logs show a singular matrix at ``xrt.r3sb``, a dynamic node of a TSPC stage in code_rt
that neither stack drives while the stage holds, then failed gmin and source stepping, and end with
"Transient op failed, timestep too small". The 533 MHz deck with ngspice's sparse solver in place of KLU
failed in the same way (33.5 s). With ``.option rshunt=1e12`` added by hand (about 1 pA at the rail,
against femtocoulombs moved on each node every cycle) the operating point converged at both
frequencies, and the runs gave the figures below.

=====  =====  ==========  =======  ========  ========  ======  ===========  =====
Clock  runts  bad_phases  missing  duty_min  duty_max  writes  wrong_words  cpu_s
(MHz)                              (%)       (%)                            \(s)
=====  =====  ==========  =======  ========  ========  ======  ===========  =====
533    0      0           0        44.70     55.99     61      0            339.8
400    0      0           0        45.97     54.48     46      0            287.8
=====  =====  ==========  =======  ========  ========  ======  ===========  =====

Code_rt therefore works at slow_cold once started, and it is the bench's start that fails there.

6. Clock path
-------------

The clock path bench gave the figures below at 533 MHz. Its limits are the block budgets of the Arovern
architecture (section 3): the slave branch and out_drv at most 190 ps at ss_hot (135 ps at tt), clk_c
against clk_t within 5 ps, the replica within 5 ps of the slave's fixed path, and the code bus settled at
most 450 ps after the clock at ss_hot. The CLK pin edge comes from the bench's fixed source network, so its 20-80 % time moves with
the crossing.

============  ==========  =========  ==========  ===========  ===========  ==============
Crossing      fixed_path  clkc_skew  rep_offset  code_settle  edge_at_pin  cpu_s
              (ps)        (ps)       (ps)        (ps)         (ps)         \(s)
============  ==========  =========  ==========  ===========  ===========  ==============
slow_cold     165.97      -3.10      -33.40      433.27 (a)   115.25       30.9, 88.8 (a)
fast_hot_low  97.94       0.42       -12.40      284.50       84.06        117.3
slow_bcs      147.45      2.27       -17.85      434.20       104.48       119.1
fast_wcs      92.71       -3.40      -19.50      229.88       94.35        108.2
============  ==========  =========  ==========  ===========  ===========  ==============

(a) At slow_cold the bench's code deck failed its operating point ("Transient op failed, timestep too
small") after 73.5 s of CPU for the whole attempt, and the bench printed no figure. Its timing deck, run
alone with ``--only timing``, gave the other figures in 30.9 s. The code deck, run alone with
``.option rshunt=1e12`` added, gave the bus settled 433.27 ps after the clock (both master buses
433.27 ps, slave bus 430.49 ps) in 88.8 s.

The replica misses its 5 ps budget at every crossing, as at the sign-off corners, and most at slow_cold
(-33.40 ps, against -19.0 ps at tt and -24.3 ps at ss_hot). The other figures meet their budgets.

7. Time-to-digital converter
----------------------------

The tdc bench ran at the transistor crossings in the earlier runs and at the passive crossings through
the review configuration at b48b4d0. The limits are a step of 8 to 20 ps at the selected trim, no
reversals and a range of at least 2500 ps. The bench's CPU line is 25 CPU-minutes (1500 s).

============  =====  ====  =============  =====  ======  =========  ==============  ============  =========  =====
Crossing      step   trim  trims_visited  n_ref  range   reversals  counter_errors  largest_step  t_fast_60  cpu_s
              (ps)                               (ps)    (codes)                    (ps)          (ps)       \(s)
============  =====  ====  =============  =====  ======  =========  ==============  ============  =========  =====
slow_cold     8.310  12    2              167    2598.8  1          3               6.244         6.494      1872
fast_hot_low  9.798  8     1              138    2598.9  0          2               3.885         4.245      1389
slow_bcs      10.06  12    2              139    2598.7  0          2               6.333         6.558      1579
fast_wcs      9.406  8     1              142    2599.1  0          2               3.099         3.390      1577
============  =====  ====  =============  =====  ======  =========  ==============  ============  =========  =====

The step and the range hold at every crossing, and tdc_monotonic at every crossing but slow_cold. At
slow_cold one reversal misses tdc_monotonic. It comes from the counter alone, whose halt readings are
given below. After 256 pulses the counter read 0, and 256 counts (about 2.0 ns on this crossing's
conversions) lie inside a full period at 400 MHz, so the reading is judged as a reversal. counter_errors
counts every wrong reading, and those above the full-period count are judged there only.

==============================  ==========  ============  ==========  ==========
Pulses                          slow_cold   fast_hot_low  slow_bcs    fast_wcs
==============================  ==========  ============  ==========  ==========
1, 7, 8, 15, 16, 127, 128, 255  as counted  as counted    as counted  as counted
256                             0           256           256         256
511                             511         511           511         511
512                             256         0             0           none (a)
1023                            1023        1023          1023        1023
1024                            768         512           512         none (a)
1025                            1025        1025          1025        1025
==============================  ==========  ============  ==========  ==========

(a) At fast_wcs bit 8 sat at 0.77 and 0.74 of the supply at the halt, so these readings gave no word.

Each wrong reading at slow_cold is 256 low (bit 8 not set), and each at fast_hot_low and slow_bcs is
512 low (bit 9 not set). At fast_wcs the readings after 512 and 1024 pulses gave no word, because bit 8
sat between the rails at the halt, so the top bits settle late there too (open item
``counter_top_bits``). These
readings lie above the full-period count at every crossing but slow_cold, so they are judged as
counter_errors only. Every conversion kept its largest time step below a sixtieth of the fast ring's
period. The runs at slow_cold (1872 s), slow_bcs (1579 s) and fast_wcs (1577 s) took more CPU than the
bench's line, and the run at fast_hot_low 1389 s.

8. Loop model at the crossings
------------------------------

The model bench (``signoff sim review/crossings.toml model --corner NAME``) fits the phase-domain model to
the corner's schematic decks (the converter's rings and window conversions, the segment deck that
benches/segment.py builds, the master path in place at 400 and 533 MHz, and a 10 °C drift) and judges
lock_time and relock_drift on the model. It was run once at each crossing. The limits are a lock time of
at most 2 µs and at most 20 updates to relock. The bench's CPU line is 8 CPU-minutes (480 s). The model
bench's decks are being changed for CPU at the same time on other branches, so these figures belong to
the commit named in the table.

============  =======  ===========  =========  ==============  ====  =======
Crossing      Commit   Decks        lock_time  relock_updates  trim  cpu_s
                       solved       (µs)                             \(s)
============  =======  ===========  =========  ==============  ====  =======
slow_cold     6e49742  11 of 11     0.97       0               12    1145.78
fast_hot_low  b48b4d0  11 of 11     0.83       1               9     1094.42
slow_bcs      b48b4d0  11 of 11     1.22       0               12    1214.52
fast_wcs      b48b4d0  3 of 3       none       none            none  none
============  =======  ===========  =========  ==============  ====  =======

Both rows hold at the three crossings that gave figures. The two commits differ only in the mismatch
deck, which the model bench does not run. Every deck found its operating point, some after dynamic gmin
stepping, and every run took more than twice the bench's CPU line, as at the sign-off corners (open item
``model_bench_cpu``).

At fast_wcs the bench stopped in the converter fit (benches/tdc_fit.py), after its two ring decks (19.8
and 22.5 s of CPU) and its window conversions (641.4 s), with "the window 135.4 ps long read 22 against
24". The fit's shortest window, 16 steps inside D, must read within one count of the law that the other
window conversions give, and it read two counts low. Each of the three decks found its operating point,
so the fit, not a deck's start, stopped the run, and lock_time and relock_drift have no figure at that
crossing. The bench printed no cpu_s, and its three decks took 683.7 s. The cause is not found yet. The
window, 135.4 ps, is shorter than the plan's shortest convertible interval of 0.2 ns, and the front end's
reading of such a window has not been checked at this crossing (open item ``model_fast_wcs``).

Before the change to KLU the run at slow_cold (50e16b7) stopped after the converter fit, because the
segment deck found no operating point. Gmin stepping and source stepping failed, ngspice ended with
"Transient op failed, timestep too small", and every node of the deck read NaN, the source buffer's
inner node first among them. No cpu_s was printed. The same deck, cut to its operating point, converged
at the first iteration with KLU, with an ideal resistor in place of the source network's rppd, or with
an ideal capacitor in place of its MIM capacitor, but not with nodesets or initial conditions on the
source network's nodes. The segment deck therefore names KLU, as the model bench's path deck and the
clock path bench's decks already did.

9. Random jitter
----------------

The noise bench ran at the passive crossings only, through the review configuration at b48b4d0. It
searches the slave's code nearest a quarter period at the crossing and gives the random jitter that the
90-degree path adds. The limit is 2.0 ps rms. The bench's CPU line is 6 CPU-minutes (360 s).

========  =====  =============  =============  ======  =========  ==========  ==========  =====
Crossing  Clock  Code           quarter_error  rj_rms  rj_clk_rx  rj_segment  rj_out_drv  cpu_s
          (MHz)  (coarse/fine)  (ps)           (ps)    (ps)       (ps)        (ps)        \(s)
========  =====  =============  =============  ======  =========  ==========  ==========  =====
slow_bcs  400    27 (1/11)      -2.497         0.2846  0.06103    0.2471      0.1269      179.5
slow_bcs  533    10 (0/10)      4.755          0.2154  0.06459    0.1632      0.1243      132.6
fast_wcs  400    91 (5/11)      -3.502         0.1566  0.05560    0.1409      0.03942     219.1
fast_wcs  533    46 (2/14)      2.907          0.1495  0.03739    0.1270      0.06920     192.1
========  =====  =============  =============  ======  =========  ==========  ==========  =====

Every run meets the limit, with 0.2846 ps at most (slow_bcs, 400 MHz), and the segment gives the
largest part in each. Every deck found its operating point, some after dynamic gmin stepping, and every
run took less CPU than the bench's line.

10. Open items
--------------

The crossings leave the items below open. Each is given with the key and reason under which it belongs
in the open items, beside the rows already there. The earlier item ``passive_crossings`` is closed,
because the review configuration runs every bench at the passive crossings through ``signoff sim``, and
``tdc_passive_crossings`` is closed by the runs of section 7.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Reason
   * - ``cold_start``
     - At ss, -40 °C and 1.14 V the glitch deck and the clock path bench's code deck find no operating point (singular at code_rt's node r3sb), so glitch_free has no figure there. With rshunt=1e12 added by hand the glitch runs give 0 runts.
   * - ``tdc_counter_cold``
     - At ss, -40 °C and 1.14 V the counter alone reads 0 after 256 pulses, inside a full period at 400 MHz, so the tdc bench gives 1 reversal against none.
   * - ``ripple_codes``
     - Widens the existing item. At ff, 125 °C and 1.14 V the supply-keyed ss code leaves CLK90 224 ps (400 MHz) and 171 ps (533 MHz) early, so the ripple jitter at that crossing is not known.
   * - ``replica_edge``
     - Widens the existing item. path_rep is 33.4 ps faster than the slave path at ss, -40 °C and 1.14 V.
   * - ``clkpath_crossings``
     - The clock path bench takes only a defined corner and prints no cpu_s, so its crossing runs need a driver outside the project.
   * - ``tdc_bench_cpu``
     - Widens the existing item. The tdc bench took 1,872 s at ss, -40 °C and 1.14 V and 1,579 s at ss, 125 °C and 1.14 V with bcs passives, against its line of 1,500 s.
   * - ``model_fast_wcs``
     - At ff, -40 °C and 1.26 V with wcs passives the model bench's converter fit reads its shortest window (135.4 ps) at 22 counts against 24, so lock_time and relock_drift have no figure there.
   * - ``model_bench_cpu``
     - Widens the existing item. The model bench took 1,094 to 1,215 s at the crossings, against its line of 480 s.
