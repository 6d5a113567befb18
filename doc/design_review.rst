Design review
=============

The plan was reviewed before any design work by readers who had no part in it, each hunting one kind of failure with concrete cases on the machine's kits and tools. A second review of the plan added five cases. The changes made while the first cells were built were reviewed the same way, and their rows follow the plan's. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet says so and has a row in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Groups by 5 nm poly columns split the jogged shapes of sky130 mux2_1 into two columns of opposite groups, and the leftmost-finger rule put all twelve devices of nand3_2 in group 1, so its splits were a uniform shift that signoff could not see.
     - high
     - The coloring unit is the connected poly shape, shapes that hold fingers of one device are merged, and units are ranked by their leftmost gate edge.
     - ``Sky130Groups.Nand3InputsAlternate``, ``Sky130Groups.Mux2JoggedShapes`` against ``tests/cases/groups``, labelled by reading each layout
   * - R2
     - SG13G2 nand2_2 names its stack node net1 in the kit netlist and a_57_115# in Magic's extraction, and writes two fingers as one device, so matching by names and width left devices unmatched.
     - high
     - Devices are matched by their connections anchored on the ports, width per finger, and netgen's comparison must report a unique match.
     - ``Sg13g2Groups.Nand2FingersInOneDevice``, ``Sg13g2Groups.A21oiThreeShapes``, ``Sg13g2Groups.FingerWidthMismatchStops``
   * - R3
     - The held-out prediction interpolated the nominal delay itself and missed by 17.6% at one a21oi_1 point before any length change.
     - high
     - The prediction adds the fitted change to a direct nominal run at the unseen point.
     - not built yet (``ecmis:checks:unseen_split_prediction``)
   * - R4
     - Moving a21oi_1's A1 pull-up moves the A1 rise by only 2.1 to 3.6%, so the planted fault could pass signoff.
     - medium
     - The patch moves the pull-up driven by B1.
     - signoff's faults check: ``pullup_other_group`` is caught on ``tt_025C_g1l_12`` B1 rise at -7.6% against 5% allowed (report ``reports/sky130_tt_025C.txt``)
   * - R5
     - The full build with fa_1 needed 3.1 h in one session and left out the pair sweep.
     - high
     - Per-transistor sweeps at 25 C only, fa_1's sweeps in blocks of devices in parallel sessions.
     - not built yet (``ecmis:cells:sky130_fd_sc_hd__fa_1``, ``ecmis:sweeps:per_transistor``); the measured session rates are in ``doc/budget.rst``
   * - R6
     - The CI sample with every sweep at both corners took 58 minutes on 2 cores before signoff.
     - high
     - CI sweeps only sky130 a21oi_1 at 25 C.
     - the CI wall time, printed by ``.ci/run`` and recorded in ``doc/budget.rst``
   * - R7
     - The fault's copy re-characterised every split of a21oi_1 under one cache key, 39 minutes a corner.
     - high
     - The cache is kept per split block, and the fault's build remakes only the two 12% split corners.
     - ``Session.FailedResetThenGoodSplit`` (second run served from the cache); the fault's build ``make fault-pullup``
   * - R8
     - A path that mixes colorings is bounded by neither C12-only library.
     - high
     - Every library holds each cell in both colorings, C21 as ``CELL_c21``, from the same runs.
     - ``Golden.C21SwapsTheGroups``; signoff arcs on every ``_c21`` cell. The mixed timed-path chain is not built yet (``ecmis:checks:timed_paths``)
   * - R9
     - An arc dropped from one split library only gave OpenSTA warning 1111 and the other library's slack.
     - medium
     - A failed arc leaves both libraries of its offset; the worse-of-two script fails on warning 1111 or a one-sided path.
     - ``Jobs.ArcMissingFromOneSplitLeavesBoth``, ``Jobs.CellTablesNameMissingArcs``; the script is not built yet (``ecmis:checks:worse_of_two``)
   * - R10
     - ngspice hides failures with exit status 0: a failed reset reruns the old circuit, an unknown ``alterparam`` is skipped, and errors and markers arrive out of order.
     - high
     - A read-back source per device in every point, any unexplained stderr line fails the split, a failed reset restarts the session, and vectors are destroyed after each point's measurements.
     - ``Session.FailedResetThenGoodSplit``, ``Session.UnknownParameterGivesNoValue``, ``Session.FailedMeasurementGivesNoValueToThatPointOnly``, ``Session.ReadBackMismatchRejectsThePoint``, ``Session.StderrLineInPointFailsTheSplit`` on ``tests/cases/session``

Second review of the plan
-------------------------

These cases were found by reading the plan. None of the parts they concern is built yet, so each rule below is the one the part must keep, and each case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 60 ps arc whose delay moves 2.4 ps under a 4% single-device move passes the 5% held-out bound with a fitted change of zero, and pair tables have no finite-difference or held-out check.
     - high
     - Bound the predicted change against the simulated change at unseen points and in playback, and run the finite-difference check on pair tables too.
     - not built yet (``ecmis:checks:predicted_change``, ``ecmis:checks:finite_differences``)
   * - S2
     - Two paths to one endpoint, each critical in one library, make the worse-of-two script fail on a path found in one library only.
     - high
     - Take the union of both path lists and time each path in the other library by its pins and edges; fail only where it cannot be timed there. The test holds two paths to one endpoint.
     - not built yet (``ecmis:checks:worse_of_two``)
   * - S3
     - With the skew axis ending at 3 input slews, nand3_2's two pull-ups still share the output edge at the largest load, and the model refuses the case.
     - medium
     - Extend the skew axis at both ends until delay and slew match the single-input arc within the playback bound, and check the match at each end.
     - not built yet (``ecmis:checks:skew_axis_ends``)
   * - S4
     - The plan defers per-transistor fits at 125 C, which the first release requires.
     - medium
     - Run the per-transistor, pair and unseen-split sweeps at tt_125C too, with the same checks, and restate the budget.
     - not built yet (``ecmis:models:sensitivities_tt_125C``, ``ecmis:corners:tt_125C``)
   * - S5
     - The skew model does not say which input its delay is measured from, which is 300 ps apart in a 300 ps skew and sets the playback bound.
     - medium
     - Measure the delay from the input that causes the output edge: the earlier one for parallel devices, the later one for series devices.
     - not built yet (``ecmis:checks:skew_playback``)

Changes made while building the first cells
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - On the kits' own index grids signoff's between-points check failed 8 of 630 sky130 items and 6 of 504 SG13G2 items, all in the slowest slew intervals (sky130 inv_1 fall at 1075 ps slew and 0.92 fF: 12.1 ps in the table against 15.8 ps).
     - high
     - Each cell's session first runs the nominal split at the midpoints of every interval along each axis and at every cell centre. An interval whose linear interpolation misses by more than half of signoff's arc bound (2.5% or 1 ps) is split, at a centre that misses the axis that bends more, for at most three rounds.
     - ``signoff run`` arcs, 630 of 630 and 504 of 504 items
   * - B2
     - PSP on SG13G2 nand2_2 reports "Starting dynamic gmin stepping" on stderr at some operating points, which failed two whole splits.
     - medium
     - The adjacent pair of "Starting dynamic gmin stepping" and "Dynamic gmin stepping completed" is no failure; any other stderr line, or a start without its completion, still fails the split.
     - ``Session.CompletedGminSteppingIsNoFailure``
   * - B3
     - A failed measurement failing the whole split would drop every arc of an offset for one edge outside its window.
     - medium
     - A failed measurement fails only its point. Such points run again with the time after the ramp start four times longer, and sixteen times on a second retry, and a point that still fails gets no value.
     - ``Session.FailedMeasurementGivesNoValueToThatPointOnly``
   * - B4
     - Yosys' ABC stops on an assertion (``Nf_ManCutMatch``) with every sky130 library of this release, whose only multi-input cell is a21oi_1; no AIG node of two inputs finds a match. The SG13G2 libraries, which hold nand2_2, map.
     - medium
     - None until a two-input sky130 cell is built (nand3_2 and nor2_8 are in the first release). Each failing library stands in ``signoff/pending`` and is checked to fail still.
     - ``make yosys-map`` with ``scripts/listed.sh``; ``scripts.listed_and_map``
