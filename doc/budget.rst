Budget
======

The budget of the plan is restated here from the session's own rates and from the counts of the first cells' runs. Limits in Ecmis are counts (points, rounds, retries, restarts), never seconds, so the times below are measurements and estimates, not bounds.

Session rates
-------------

``ecmis rates sky130 a21oi_1 tt_025C`` times one session that only loads the models, forty ``alterparam`` and ``reset`` pairs, and 200 transients at each corner of the kit's grid. The last run and its figures are in ``reports/rates_sky130_a21oi_1.txt``, with its run id. Three such runs on this 8-core machine differed by up to a factor of two in the transients, depending on the load of the other cores, so the CI run's average is taken for the estimates below.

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

Counts of the first cells
-------------------------

The CI run of commit dacf917 characterised every cell of the first issue from an empty cache. Its reports are ``reports/sky130_tt_025C.txt`` and ``reports/sg13g2_tt_025C.txt``. Transients behind the tables count every block, cached or run, including the grid refinement.

.. list-table::
   :header-rows: 1

   * - Cell
     - Grid (slews x loads)
     - Points a split
     - Transients behind the tables
     - Wall time, one core
   * - sky130 a21oi_1
     - 13 x 12
     - 1,560
     - 35,490
     - 473 s
   * - sky130 inv_1
     - 12 x 16
     - 384
     - 8,154
     - 62 s
   * - sky130 buf_1
     - 9 x 7
     - 126
     - 2,446
     - 41 s
   * - SG13G2 nand2_2
     - 13 x 11
     - 572
     - 19,056
     - 395 s
   * - SG13G2 inv_1
     - 13 x 11
     - 286
     - 9,528
     - 86 s
   * - SG13G2 buf_1
     - 10 x 10
     - 200
     - 5,192
     - 96 s

The grid refinement costs more than the seven splits themselves. For a21oi_1, the seven splits on the final grid are 10,920 transients, and the refinement rounds and their closing check are the other 24,570.

Restated plan
-------------

At 0.015 s a transient, the plan's counts (8 slews by 8 loads) come to the core times below. A refined grid has about 2.4 times the kit's points (a21oi_1: 156 against 49 on the kit's 7 by 7), and the refinement itself costs about twice the splits, so the nominal and split rows are given for both.

.. list-table::
   :header-rows: 1

   * - Job
     - Transients
     - Core time
   * - a21oi_1, one corner, nominal and six splits, plan grid
     - 4,480
     - 1.1 min
   * - a21oi_1, one corner, refined grid with refinement (measured)
     - 35,490
     - 7.9 min
   * - a21oi_1, tt_025C, per transistor
     - 3,840
     - 1.0 min
   * - a21oi_1, tt_025C, pairs
     - 4,104
     - 1.0 min
   * - fa_1, one corner, nominal and six splits, plan grid
     - 16,128
     - 4.0 min
   * - fa_1, one corner, refined grid with refinement (estimate, a21oi_1's factor of 7.9)
     - about 127,000
     - about 32 min
   * - fa_1, tt_025C, per transistor
     - 64,512
     - 16 min
   * - fa_1, tt_025C, pairs
     - 54,432
     - 14 min

fa_1 at one corner would take about half an hour of one core with refinement, so its nominal and split sweeps must also run in blocks of devices or of events in parallel sessions to keep the full build (14 cells, 14 corners a kit) within 90 minutes on 8 cores. The full build is not built yet, and its time is not measured.

CI
--

``.ci/run`` on a clean clone of commit dacf917 with an empty HOME took 677 s on this 8-core machine, and passed, against the 20 minutes that CI is given here. The longest job was sky130 a21oi_1 (473 s), and signoff's planted fault took 142 s, because its build keeps the clean run's grid and makes only the two 12% splits again. An earlier CI run (commit 71661bd), whose fault build refined the grid again, took 1,028 s with 497 s in the fault. The time on a 2-core machine is not measured.
