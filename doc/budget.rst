Budget
======

The budget of the plan is restated here from the session's own rates and from the counts of the first cells' runs. Limits in Ecmis are counts (points, rounds, retries, restarts), never seconds, so the times below are measurements and estimates, not bounds.

Session rates
-------------

``ecmis rates sky130 a21oi_1 tt_025C`` times one session that only loads the models, forty ``alterparam`` and ``reset`` pairs, and 200 transients at each corner of the kit's grid. Three such runs on this 8-core machine differed by up to a factor of two in the transients, depending on the load of the other cores, so the CI run's average is taken for the wall times below. Since commit e4ec7c7 the command also gives the core time of the ngspice processes, which the other cores' load changes far less, and the cost of one cell against another is taken from it (Cost a transient, below).

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - model load and first reset (sky130)
     - 5.6 to 6.5 s
   * - ``alterparam`` and ``reset``
     - 0.19 to 0.24 s
   * - one transient, 10 ps slew and 0.5 fF to 1500 ps and 74 fF
     - 0.009 to 0.027 s
   * - average transient of sky130 a21oi_1 in the CI run of commit dacf917 (30,810 transients in 473 s, sessions included)
     - 0.015 s

Cost a transient
----------------

The four sky130 cells were measured by ``ecmis rates`` in one run each, all four at once at commit e4ec7c7 (``reports/rates_sky130_CELL.txt``), while the main job loaded every core, so their core times stand beside each other under the same load. Each figure is the mean core time of one transient over the four corners of the kit's grid, 200 transients a corner, with the model load taken off.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices (fingers)
     - Core s a transient
     - Against a21oi_1
   * - sky130 a21oi_1
     - 6 (6)
     - 0.0327
     - 1
   * - sky130 nand3_2
     - 6 (12)
     - 0.0572
     - 1.75
   * - sky130 mux2_1
     - 12 (12)
     - 0.0594
     - 1.82
   * - sky130 nor2_8
     - 4 (32)
     - 0.148
     - 4.5

nor2_8's 4.5 agrees with the plan's 4.4 (design review row T3). a21oi_1's 0.0327 core seconds a transient stand against 0.015 wall seconds a transient, sessions included, in the CI run of commit dacf917 (above), so the other cores' load stretches core time as well, and only the ratios are carried forward.

Counts of the cells built now
-----------------------------

The main job of commit 78b11b6 wrote every library and every fit of the main set, and its closing steps ran again at commit 32c6931 (the same code) once the pending rows of the misses stood, with the characterisations served from the cache of earlier runs of the same decks. The transients behind each library's tables count every block, cached or run, including the grid refinement.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C grid (slews x loads)
     - tt_025C transients
     - tt_125C grid
     - tt_125C transients
   * - sky130 a21oi_1
     - 13 x 12
     - 35,490
     - 14 x 12
     - 36,330
   * - sky130 inv_1
     - 12 x 16
     - 8,154
     - 13 x 13
     - 7,664
   * - sky130 buf_1
     - 9 x 7
     - 2,446
     - 8 x 7
     - 2,244
   * - sky130 nand2_1
     - 12 x 13
     - 14,196
     - 11 x 11
     - 11,472
   * - sky130 nand3_2
     - 11 x 11
     - 17,208
     - 12 x 10
     - 12,324
   * - sky130 nor2_8
     - 13 x 14
     - 15,388
     - 14 x 14
     - 16,548
   * - sky130 mux2_1
     - 9 x 7
     - 14,676
     - 10 x 8
     - 23,772
   * - SG13G2 nand2_2
     - 13 x 11
     - 19,056
     - 13 x 11
     - 19,296
   * - SG13G2 a21oi_1
     - 13 x 10
     - 43,690
     - 13 x 11
     - 47,640
   * - SG13G2 inv_1
     - 13 x 11
     - 9,528
     - 13 x 11
     - 9,528
   * - SG13G2 buf_1
     - 10 x 10
     - 5,192
     - 10 x 9
     - 5,156

The rows of sky130 nand3_2, nor2_8 and mux2_1 come from the main job of commit e4ec7c7. nor2_8 has the fewest events of the three, but at 4.5 times a21oi_1's cost a transient its characterisation at tt_025C took 2,730 s with three sessions on the loaded machine, against 1,445 s for nand3_2 and 1,568 s for mux2_1. mux2_1 has 12 events, one for each edge of each side state. Behind its tables stand 23,772 transients at tt_125C against 14,676 at tt_025C, on a grid of 10 x 8 against 9 x 7, and the rest of the difference, which lies in the refinement rounds, was not taken apart. None of the three is swept, fitted or paired yet, so they add no sweep transients.

The fitted cells add these runs at tt_025C. The sweep holds every slew and load of the library's grid (design review row W2), and every run took 500 time steps in a window that ends three nominal edges after the input ramp (row W3), 1000 since row L1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sweep grid (slews x loads)
     - Sweep: splits, transients
     - Unseen splits: splits, transients
     - Finite differences: splits, transients
   * - sky130 a21oi_1 (6 devices, 6 arcs)
     - 13 x 12
     - 31, 29,016
     - 19, 456
     - 12, 72
   * - SG13G2 nand2_2 (4 devices, 4 arcs)
     - 13 x 11
     - 23, 13,156
     - 15, 240
     - 8, 32
   * - SG13G2 a21oi_1 (6 devices, 6 arcs)
     - 13 x 10
     - 31, 24,180
     - 19, 456
     - 12, 72

At tt_125C the main set fits the same cells on the grids of their tt_125C libraries: sky130 a21oi_1 31 splits and 31,248 transients (14 x 12), SG13G2 nand2_2 13,156 (13 x 11) and SG13G2 a21oi_1 26,598 (13 x 11), with unseen-split and finite-difference runs of the same counts as at tt_025C.

With the characterisations cached, ``make checks`` at commit 0db192c ran the three cells' sweeps, fits and checks at tt_025C in 12 minutes on this machine, each sweep with four sessions at once. ``make checks costs`` with the tt_125C cells added (the tree just before commit a0ea334, whose code differs only in the order of one error check of the sweep and the signature of one function) ran their sweeps, fits, checks and both corners' costs in 16 minutes, and the closing ``make report`` of commit a0ea334, with every run served from the cache and signoff run again on all four configurations, took 6.6 minutes.

The pair sweeps run on every fitted cell at both base corners in the main set. Each pair table runs nominal on its searched axes refined twice, and the 30 other splits of the per-transistor sweep on the searched axes alone (design review rows P1 to P3). The counts below are the transients run by the pair sweeps of the main job at commit 7ea4b03 (``make pairs SET=main``), with four sessions for each of the six jobs at once on this machine, 12 minutes in all. sky130 a21oi_1 at tt_025C is counted from its own run of the same decks just before, whose splits the main job took from the cache. Playback runs nominal and ten group splits at a point in every searched interval of a table, and every device alone at +4 and -4% at 12 points of it (design review rows Y1 and Y3), and the pair finite differences one point a table at two runs a device. Its counts are those of the main job's playback at commit a10dc4a (``make pairs SET=main``, 7 minutes with the pair sweeps served from the cache, and sky130 a21oi_1 at tt_025C served from a run of the same decks just before).

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair tables
     - Pair sweep transients, tt_025C
     - tt_125C
     - Playback transients
     - Pair difference transients
   * - sky130 a21oi_1 (6 devices)
     - 6
     - 10,122
     - 10,140
     - 4,428
     - 72
   * - SG13G2 nand2_2 (4 devices)
     - 2
     - 2,634
     - 2,678
     - 1,336
     - 16
   * - SG13G2 a21oi_1 (6 devices)
     - 6
     - 10,926
     - 9,916
     - 4,560 and 4,296
     - 72

sky130 a21oi_1's pair sweep at tt_025C, alone on the machine with six sessions, took 2.5 minutes and 12.8 core-minutes. With an absolute skew axis and every split on the refined grid it ran 35,650 transients, 30 core-minutes (row P1).

Two-layer fit
-------------

The two-layer fit screens every device at ±6% at five points of each arc, runs the devices past the change floor at eight steps on the whole grid, adds the four one-group runs and the centre runs of the change grid, and refines the grid where the centre test misses (design review rows Z1 to Z3 and D1). The counts below are the transients behind each sweep as ``ecmis sweep`` prints them (every point of every split, run or cached), from the main job's runs of commits 3a2bffa and 3e139b6, whose sweeps take the same points and splits as the final code. Before the change every device ran at -6, -2, +2 and +6% on the library's grid (31 splits for a cell of six devices).

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Arcs
     - Devices past the floor, of arc devices
     - Sweep transients before
     - after
   * - sky130 a21oi_1, tt_025C
     - 6
     - 22 of 36
     - 29,016
     - 74,415
   * - sky130 a21oi_1, tt_125C
     - 6
     - 26 of 36
     - 31,248
     - 99,930
   * - SG13G2 nand2_2, tt_025C
     - 4
     - 12 of 16
     - 13,156
     - 49,940
   * - SG13G2 nand2_2, tt_125C
     - 4
     - 12 of 16
     - 13,156
     - 49,949
   * - SG13G2 a21oi_1, tt_025C
     - 6
     - 25 of 36
     - 24,180
     - 77,937
   * - SG13G2 a21oi_1, tt_125C
     - 6
     - 25 of 36
     - 26,598
     - 87,245

The sweeps grew by a factor of 2.6 to 3.8. Most of the growth is the change grid, which ends at its cap of two rounds of three intervals an axis on most arcs (the rounds are printed in the reports), so an arc of about 156 library points ends near 17 x 16 points. CI sweeps three of sky130 a21oi_1's arcs at tt_025C (A1-Y/rise, A1-Y/fall, B1-Y/rise), 36,197 transients behind the sweep in the sample run of commit 5dee5d2, against the 29,016 of all six arcs before. A first version that split every interval of every missed cell ran 97,781 transients for the same three arcs, because B1-Y/rise grew to 42 x 40 points (row D1).

The pair sweeps grew for the same reasons, each table now running every device at ±6% on its whole change axes, the devices past the floor at eight steps, and the change grid of the pair table. sky130 a21oi_1's six pair tables at tt_025C ran 53,329 transients in the main job (10,122 before), and SG13G2 nand2_2's two tables 15,610 at tt_025C and 15,638 at tt_125C (2,634 and 2,678 before). CI's two pair tables of sky130 a21oi_1 ran 7,288 transients in the sample run, with their nominal search served from the cache (3,568 before, search included).

A cell job runs up to three sessions at once (``SESSIONS``), and the characterisation, sweep and checks of a fitted cell up to six (``FITTED_SESSIONS``), because they make up the longest chain. The CI sample, the full main job and their measured times are below.

Fits and pairs of sky130 nand3_2, nor2_8 and mux2_1
---------------------------------------------------

The three cells were swept, fitted and paired at both base corners in the main job of commit 9678349 with the three cells added to the fitted and paired lists. nand3_2 ran in the main job itself, and nor2_8 and mux2_1 in a second ``make -k`` of their check files in the same build folder, started 53 minutes later and run beside it. The counts are those that ``ecmis sweep`` and ``ecmis pairs`` printed, every point run, none from the cache. A device is counted with its fingers (nand3_2 6 devices, nor2_8 4, mux2_1 12).

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Devices past the floor, tt_025C and tt_125C
     - Sweep transients, tt_025C
     - tt_125C
     - Pair tables
     - Pair sweep transients, tt_025C
     - tt_125C
   * - sky130 nand3_2
     - 6
     - 21 and 24 of 36
     - 68,965
     - 79,884
     - 6
     - 55,087
     - 53,385
   * - sky130 nor2_8
     - 4
     - 11 and 12 of 16
     - 52,933
     - 61,965
     - 2
     - 15,145
     - 16,636
   * - sky130 mux2_1
     - 6
     - 38 and 42 of 72
     - 57,848
     - 81,088
     - 4
     - 47,250
     - 53,872

The three cells add 402,683 sweep and 241,375 pair sweep transients to the main job, against 174,345 and 109,394 for sky130 a21oi_1 at both corners. At the measured cost a transient (nand3_2 1.75, nor2_8 4.5 and mux2_1 1.82 times a21oi_1's 0.0327 core-seconds, section Cost a transient) that is about 560 core-minutes for the sweeps and 280 for the pair sweeps, before playback, the unseen splits and the finite differences. The main job started from an empty cache at 22:04 and ended at 00:26, 142 minutes, with nand3_2 in it and the second make beside it from 22:57. The second make ended at 00:37, so the whole of this build took 153 minutes of wall time on this machine. Neither make ran alone, so no figure of either alone is given. The full build stands past the plan's first 90 minutes, as the plan's Budgets section states, and ``ecmis:budget:main_job_time`` keeps the figure.

CI
--

``.ci/run`` on a clean clone of commit 0db192c with an empty HOME took 1,057 s on this 8-core machine, against the 20 minutes that CI is given here. The longest chain was sky130 a21oi_1's characterisation (509 s, three sessions at once, 30,810 transients run) followed by its sweep of 29,016 transients with four sessions at once, its fit and its checks, which ran beside signoff's sky130 run (planted fault 317 s) and ended after it. The earlier sweep of four slews at 1000 steps (commit 715df75, 1,029 s) ran beside signoff instead. The same CI took 1,050 s at commit e09ca09 and 1,155 s at commit 7350c1f, whose CI sample and sweeps are those of 0db192c with the cost rules added, so a run varies by about a tenth and the margin to 20 minutes is small. Commit 16b2b60 took 1,212 s, past the 20 minutes, with a fitted cell's jobs at three and four sessions, and the fitted cell's jobs were then given six sessions so that the longest chain takes a larger share of the cores. With them, CI at commit d1ff26b took 1,017 s, and sky130 a21oi_1's characterisation (516 s) had ended within the first ten minutes of the run, against ten to fifteen minutes at commit 0db192c (read from the logs at intervals). The time on a 2-core machine is not measured.

The pairs added to CI's sample its pair sweep, playback and pair differences of sky130 a21oi_1 at tt_025C and the planted skew fault, whose command signoff runs on a clean copy of the tree and on the patched one. The CI runs of that work, all green on clean clones with an empty HOME:

.. list-table::
   :header-rows: 1

   * - Commit
     - CI time
     - Change
   * - 07045f1
     - 1,644 s
     - all six pairs, playback at 12 points a table; signoff's faults check took 880 s, because the skew fault's command compiled the whole tree twice in sequence after a21oi_1's characterisation (625 s)
   * - 7a3260f
     - 1,277 s
     - the build through ccache, so a copy compiles the patched file and the file that holds the tree's path (faults check 307 s); playback in every searched interval (design review rows Y1, Y3)
   * - 1cb00c2
     - 1,276 s
     - two of the six pairs in CI (3,568 pair sweep transients); a21oi_1's characterisation took 505 s but ended about 15 minutes into the run
   * - 099f60f
     - 1,154 s
     - the flow waits for the ``ecmis`` target alone, the unit tests build in their own target, and the pair jobs run under ``nice -n 5``
   * - 197ed73
     - 1,134 s
     - the same flow, with the two gates sharing one argument parser (faults check 258 s)
   * - 91fbbf5
     - 1,234 s
     - the budget text alone changed against 197ed73 (faults check 276 s)

The pairs cost CI about 160 to 260 s over the runs before them, most of it as contention with the characterisation of a21oi_1 at the start of the run. With the flow no longer waiting for the unit tests' build and the pair jobs at a lower priority, CI came back within the 20 minutes of the plan in two runs, by 45 and 65 s, and passed it by 34 s in the third, with the same code. Runs of one commit differ by a tenth, so the plan's 20 minutes were not held reliably then, and ``ecmis:budget:ci_wall_time`` stood in ``signoff/pending`` until the run below.

With the two-layer fit, ``.ci/run`` on a clean clone of commit 185fdc2 with an empty HOME took 914 s on this 8-core machine with nothing else running, and 1,106 s on a clean clone of commit 9a35c35 (the same flow, with playback's device splits no longer marked held out), both within the plan's 20 minutes. Its sweep ran 36,197 transients and its two pair tables 18,141, nominal search included, and signoff's faults check took 163 s. Under ``taskset -c 0,1`` the same CI on a clean clone of commit 7db74ff took 3,278 s, within the 60 minutes that CI is given on 2 cores but with less than six minutes to spare, so a larger sample needs a budget of its own first. With the skew fault judged on value rows and the direct change of the cost rules (the same sample), CI on a clean clone of commit 05ec5a7 under ``taskset -c 0,1`` took 3,580 s with nothing else running, 20 s within the 60 minutes, and signoff's faults check took 334 s of it. The 302 s between the two runs were not taken apart, and the margin is gone, so time must be taken out of CI's sample before anything is added to it (``ecmis:weak:ci_two_core_margin``).

With the three cells fitted in the main set and CI's sample unchanged, ``.ci/run`` on a clean clone of commit 9370ede with an empty HOME under ``taskset -c 0,1`` took 2,694 s, 546 s within the 54 minutes that leave a tenth of CI's 60, with 353 unit tests, SIGNOFF PASS on all four configurations and both planted faults caught (faults check 265 s). The other six cores ran the closing makes of the main job for its first 16 minutes and the CI below for 16 minutes of its last 34, so the run shared memory and disk with them but no core. On a clean clone of commit 2d62c51, whose code differs from 9370ede only in a test helper, ``.ci/run`` with an empty HOME under ``taskset -c 2-7`` took 949 s on six cores, within the plan's 20 minutes, with the same results (faults check 143 s). The 2-core time fell from 3,580 s at commit 05ec5a7 with the same sample. In between, the Sky130Groups tests were changed to extract only the cell that each test reads (commit 17ffdd9), and the unit tests took 88 s of the new run, but the two runs were not taken apart step by step, so the saving is not attributed. ``ecmis:weak:ci_two_core_margin`` has left ``signoff/pending``.

With sky130 nand3_2, nor2_8 and mux2_1 in the main set, the main job ran from an empty cache on a clean clone of commit 8726644 for 148 minutes with the earlier cell set, and was then stopped, moved to commit e4ec7c7 (the three cells added) and run again with ``make -k`` from its cache for 73 minutes, to SIGNOFF PASS on all four configurations. A run of CI's sample shared the machine for 70 of those 73 minutes, and helpers' unit test builds and the rates runs for parts of the first 148, so the 221 minutes are no figure of one run alone. nor2_8's characterisations, 46 and 49 minutes with three sessions each, made the longest chain of the second run beside SG13G2 a21oi_1's playback. Every measured main job so far (129 minutes at commit 9ff63b7 below, and these runs) lies past the plan's 90 minutes on 8 cores, though none ran alone, and the three new cells are not yet swept, fitted or paired. The cut that the plan's Budgets section named then (every other library point as the start of the sensitivity grid) was later dropped from the plan, because on sky130 a21oi_1 it grew back to every library slew in its first round, and the three cells were swept on their full library grids (section Fits and pairs of sky130 nand3_2, nor2_8 and mux2_1).

The main job was started from an empty cache on a clean clone of commit 3a2bffa (``make``). For 46 of its first minutes a run of CI's sample shared the machine with it, and it was stopped twice to take changes of the fit's checks and the gates' pending rows, each time going on from its cache (``make -k`` at commits 3e139b6 and f3db4bd, then ``make`` at commit 167a737, which passed whole with SIGNOFF PASS on all four configurations). The four runs took 84, 25, 16.5 and 6.3 minutes, 132 minutes of wall time in all, which is no clean figure for one run alone on the machine. On a clean clone of commit 9ff63b7 (the same flow), ``make -k`` ran from an empty cache to SIGNOFF PASS on all four configurations in one run of 129 minutes, but a run of CI's sample shared the machine for 82 of them and another for 26, so that is no clean figure either. The transients behind the main job's sweeps are those of the table above, and its longest chains are SG13G2 a21oi_1's sweeps at both base corners (77,937 and 87,245 transients at about 1.9 times sky130 a21oi_1's cost a transient) followed by their pair sweeps and playback.

Sensitivity runs at 1000 steps a window
---------------------------------------

The sweep, unseen-split and finite-difference runs take 1000 steps a window since commit 04bb9c5 (design review row L1), and the finite differences add the ladders of the slowest-slew grid corners. The count of transients does not change with the step. CI's sweep of sky130 a21oi_1 still ran 36,197 transients, its unseen splits 372 and its finite differences 192, of which 156 are the corner ladders (6 corner points, every device at +1 and -1%, one ladder going to a third run).

On trial runs of SG13G2 a21oi_1 at tt_125C a window of 1000 steps held 2.0 times the time steps of 500 (commit message of 04bb9c5). ``.ci/run`` on a clean clone of commit 04bb9c5 with an empty HOME under ``taskset -c 0,1`` took 3,159 s, 81 s within the 54 minutes, and stopped in its last step, the report, which did not yet read the corner rows (mended in commit f056e84). The run was not alone on its two cores. The main job ran on the other six, a reader of the change ran unit tests on core 1 at nice 15, and unit-test builds ran unpinned for some minutes. CI's sweep took 20.6 minutes of it, from the end of sky130 a21oi_1's characterisation to the sweep file. The 2-core run of commit 53df608 below had its cores to itself.

The main job was started from an empty cache on clean clones of commits 04bb9c5 and d0bcd2f, and neither run ended within its session: after 2 hours 50 minutes and 3 hours 34 minutes both still had sweeps running.

``.ci/run`` on a clean clone of commit 53df608 with an empty HOME under ``taskset -c 2-7`` took 981 s on six cores, within the plan's 20 minutes, with 362 unit tests, SIGNOFF PASS on all four configurations and both planted faults caught (faults check 128 s). Under ``taskset -c 0,1`` the same commit took 2,929 s on a clean clone with an empty HOME, 311 s within the 54 minutes, with the same results (faults check 386 s). The six-core run shared memory and disk with it for its first 16 minutes but no core, and nothing else ran. The weak row ``ecmis:weak:ci_two_core_margin`` has left ``signoff/pending``.

Since commit d0bcd2f the step of a sensitivity run is also at most a fiftieth of the least nominal transition at the grid points around its point (design review row L2). The count of transients does not change with the step. Over the grid points and grid-cell centres of every state in the nominal characterisations of the main job of d0bcd2f, with the 20-80% ramp of both kits, the rule gives a finer step at 574 of 1,332 points of sky130 mux2_1 at tt_025C and 665 of 1,716 at tt_125C, whose buffered output keeps a fast edge at slow input slews, and it raises the sum of window / step over those points, a bound on the time steps of a run, 1.25 and 1.19 times. At every other fitted cell and corner that sum grows by less than 1.03 times, and at CI's sky130 a21oi_1 at tt_025C by 1.004 times (106 of 2,880 points). These figures are computed from the characterisation's tables, not timed runs.

The main job ran whole from an empty cache on a clean clone of commit 9ed623c, whose code is that of d0bcd2f, in one build folder on all eight cores of this machine with nothing else running. ``make -k`` started at 12:49 UTC, and from 12:57 the jobs of sky130 nor2_8's characterisation, sweep and checks ran at nice -5 (``renice``), because they make up the longest chain. At 14:47 make had started the pair sweeps of eight cells and corners but not yet the sweeps of sky130 a21oi_1, nand3_2 and mux2_1 at tt_025C, so it was held (SIGSTOP) and a second ``make -k`` of the fitted cells' check files ran beside its jobs. Three more makes of named pair check files and of the cost tables followed as their inputs were written, each target made by one make only, and the first make was ended at 15:50, when none of its jobs ran any more. The last check file was written at 16:02, 3 hours 13 minutes after the start. A ``make -k`` from the cache then ran the gates, signoff and the Yosys mapping check: SIGNOFF PASS on all four configurations, both planted faults caught, and one gate fault, the row ``ecmis:unseen:sky130/tt_025C/sky130_fd_sc_hd__nand3_2/B-Y/fall`` under which nothing failed any more. That row left ``signoff/pending``, the other miss rows were written from this run's check files by ``scripts/pending-rows.py``, and a second ``make -k`` from the cache passed every gate and pair gate and wrote ``reports/`` in 4 minutes 50 seconds.

The sweeps ran these transients, as ``ecmis sweep`` printed them, each line with 0 cached splits: sky130 a21oi_1 72,540 and 98,254 (tt_025C and tt_125C), nand3_2 68,965 and 79,875, nor2_8 50,896 and 61,947, mux2_1 51,111 and 70,938, SG13G2 nand2_2 49,931 and 49,185, and SG13G2 a21oi_1 76,622 and 89,974. The first make was ended holding the printed line of SG13G2 a21oi_1's sweep at tt_125C, so that count, whose splits had also run from the empty cache, comes from ``ecmis sweep`` run again in a scratch copy of the build, which served all 189 splits from the cache and wrote the same sweep file byte for byte. Their finite-difference files hold these corner rows:

.. list-table::
   :header-rows: 1

   * - Cell, corner
     - Corner rows
     - Failing
     - Worst row, share of its allowance
   * - sky130 a21oi_1, tt_025C
     - 144
     - 0
     - A1-Y/fall transition X0 at 74.17 fF, 0.13
   * - sky130 a21oi_1, tt_125C
     - 144
     - 0
     - B1-Y/rise transition X4 at 0.5 fF, 0.20
   * - sky130 nand3_2, tt_025C
     - 144
     - 0
     - A-Y/fall transition X4 at 260 fF, 0.28
   * - sky130 nand3_2, tt_125C
     - 144
     - 0
     - C-Y/rise transition X0 at 0.5 fF, 0.22
   * - sky130 nor2_8, tt_025C
     - 64
     - 0
     - A-Y/rise transition X3 at 433 fF, 0.22
   * - sky130 nor2_8, tt_125C
     - 64
     - 0
     - A-Y/rise transition X0 at 0.5 fF, 0.40
   * - sky130 mux2_1, tt_025C
     - 288
     - 0
     - S-X/rise transition X7 at 173 fF, 0.28
   * - sky130 mux2_1, tt_125C
     - 288
     - 0
     - S-X/rise transition X0 at 173 fF, 0.20
   * - SG13G2 nand2_2, tt_025C
     - 64
     - 0
     - A-Y/fall transition XN0 at 600 fF, 0.31
   * - SG13G2 nand2_2, tt_125C
     - 64
     - 0
     - A-Y/fall transition XP0 at 1 fF, 0.43
   * - SG13G2 a21oi_1, tt_025C
     - 144
     - 0
     - B1-Y/fall transition XN0 at 1 fF, 0.48
   * - SG13G2 a21oi_1, tt_125C
     - 144
     - 0
     - B1-Y/fall transition XP1 at 1 fF, 0.31

Every ladder settled. sky130 mux2_1 A1-X/rise transition at tt_125C, 1500 ps and 0.5 fF publishes 0.00221 ps/nm for X7 at a 1.04 ps step against a settled 0.00220, where 1000 steps a window published 0.0224 (row L2), and SG13G2 a21oi_1 B1-Y/fall transition at tt_125C, 2507.4 ps and 300 fF publishes 0.0246 ps/nm for XN1 against a settled 0.0250, where 500 steps a window published 0.0615 (row L1). Of the 64 fitted arcs of the main set the gates published 27 in ``build/sensitivities`` (sky130 10 of 22 at tt_025C and 9 of 22 at tt_125C, SG13G2 4 of 10 at each corner), and of the 56 pair tables 2 in ``build/skew``, sky130 nand3_2's one table at each corner. Over the 10 sky130 arcs that test the cost rule, the rule's and the fitted cost correlate at 0.887 at tt_025C and 0.852 at tt_125C (``reports/sky130_tt_025C.txt`` and ``reports/sky130_tt_125C.txt``).
