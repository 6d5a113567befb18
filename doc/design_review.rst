Design review
=============

Before any design work, readers who had no part in the plan each hunted one kind of failure in it with concrete cases on the machine's kits and tools. A second reading of the plan added five cases. The changes made while the first cells were built were then worked through by one more reader who had no part in them, and their rows follow the plan's. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet says so and has a row in ``signoff/pending``.

First reading of the plan
-------------------------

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
     - The unseen-split prediction interpolated the nominal delay itself and missed by 17.6% at one a21oi_1 point before any length change.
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
     - ngspice hides failures with exit status 0: a failed reset reruns the old circuit, an unknown ``alterparam`` is ignored, and errors and markers arrive out of order.
     - high
     - A read-back source per device in every point, any unexplained stderr line fails the split, a failed reset restarts the session, and vectors are destroyed after each point's measurements.
     - ``Session.FailedResetThenGoodSplit``, ``Session.UnknownParameterGivesNoValue``, ``Session.FailedMeasurementGivesNoValueToThatPointOnly``, ``Session.ReadBackMismatchRejectsThePoint``, ``Session.StderrLineInSplitFailsTheSplit`` on ``tests/cases/session``

Second reading of the plan
--------------------------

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
     - A 60 ps arc whose delay moves 2.4 ps under a 4% single-device move passes the 5% unseen-split bound with a fitted change of zero, and pair tables have no finite-difference or unseen-split check.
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

The rows B1 to B5 were found while building. A reader who had no part in the changes then worked cases through seven of them on this machine (grid refinement, session error rules, window retries, golden netlists, capacitance, both colorings per library, and the cache key), and the rows C1 to C4 are the faults found.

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
     - Each cell's session first runs the nominal split at the midpoints of every interval along each axis and at every cell centre, and the two 12% splits at every centre. An interval whose linear interpolation misses by more than half of signoff's arc bound (2.5% or 1 ps) is split, at a centre that misses the axis that bends more in the nominal runs, for at most four rounds and a closing check.
     - ``Refine.*`` on made-up tables; ``signoff run`` arcs on every library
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
   * - B5
     - ngspice's exit status was not read, so a session that printed every marker and then exited with an error kept and cached its results.
     - medium
     - A session with a non-zero exit status fails its first split, and the splits after it run in a new session.
     - ``Session.ErrorExitStatusFailsTheSplits``
   * - C1
     - Two pipes do not keep stdout and stderr in order. With p1's measurement failing and p2 healthy, 79 of 200 runs placed the stderr line in p2 and failed it, and 1 of 100 runs with two splits failed a whole split and restarted the session.
     - high
     - stderr is placed by split only, between markers that ``mark.sh`` writes to stderr; a failed measurement is placed in its point by its stdout line, and its stderr companion is accepted in the same split; any other stderr line fails the split and restarts the session.
     - ``Session.StreamsInAnyOrder``, ``Session.StderrLineInSplitFailsTheSplit``, and 60 repeats of ``Session.FailedMeasurementGivesNoValueToThatPointOnly``
   * - C2
     - One failed charge point in split g1s_04 of sky130 a21oi_1 left the C12 variant in one library of the offset and the C21 variant in the other, and the removed arc was not named.
     - medium
     - A cell is in both libraries of an offset in both colorings or in neither; the charge point counts apart from the other points of its event; every arc removed is named in ``CORNER.missing``.
     - ``Jobs.FailedChargeLeavesTheCellOutOfBothLibrariesOfTheOffset``, ``Jobs.FailedArcLeavesBothColoringsOfBothLibrariesAndIsNamed``
   * - C3
     - The third refinement round added points that were never checked, and on SG13G2 nand2_2 the split g1l_12 missed by 4.8% at a centre (Af_Yr, 1885 to 2507 ps) where only the nominal split had been refined.
     - medium
     - Refinement also checks the centres of both 12% splits, runs at most four rounds, and a closing round checks the last grid; a grid that still misses is named in the cell's notes.
     - ``Refine.SplitCentreTakesTheAxisFromTheNominalShape``; the notes in ``reports/KIT_tt_025C.txt``
   * - C4
     - The cache key held the ``osdi`` line of SG13G2's PSP model but not the file's content, and none of the acceptance rules, so a new model binary or a stricter parser reused old results.
     - medium
     - The key holds the SHA-256 of every ``osdi`` file and a version string of the session rules.
     - ``Session.CacheKeyFollowsOsdiFiles``
