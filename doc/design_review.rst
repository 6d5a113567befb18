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
     - ``Unseen.ValueJustInsideAndJustPastBothLimits``, ``Unseen.SplitsAndPoints`` (points in the last interval of both axes), ``Interpolation.OffGridInBothAxesAndLastInterval``; the unseen-split run of sky130 a21oi_1 at tt_025C (``build/checks/sky130/tt_025C/a21oi_1/unseen.json``, summarised in ``reports/sky130_tt_025C.txt``)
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
     - ``Unseen.ZeroSensitivitiesFail`` (the case of this row: a 60 ps arc moving 2.4 ps passes the value bound and fails the change bound with zero sensitivities), ``Unseen.ChangeJustInsideAndJustPastBothLimits``, ``Differences.JustInsideAndJustPastBothLimits``; the unseen-split and finite-difference runs of sky130 a21oi_1. For pair tables: ``Playback.ZeroSensitivitiesFailTheChange``, ``Playback.ChangeJustInsideAndJustPastTenPercent``, ``Playback.ChangeJustInsideAndJustPastTheFloorPerNanometre``; the playback and pair finite-difference runs of sky130 a21oi_1 (``build/checks/sky130/tt_025C/a21oi_1/playback.json``, ``pair_differences.json``, summarised in ``reports/sky130_tt_025C.txt``)
   * - S2
     - Two paths to one endpoint, each critical in one library, make the worse-of-two script fail on a path found in one library only.
     - high
     - Take the union of both path lists and time each path in the other library by its pins and edges; fail only where it cannot be timed there. The test holds two paths to one endpoint.
     - not built yet (``ecmis:checks:worse_of_two``)
   * - S3
     - With the skew axis ending at 3 input slews, nand3_2's two pull-ups still share the output edge at the largest load, and the model refuses the case.
     - medium
     - Extend the skew axis at both ends until delay and slew match the single-input arc within the playback bound, and check the match at each end.
     - ``Pairs.EndMatchJustInsideAndJustPastBothBounds``, ``Pairs.AxisGrowsOnlyAtTheMissingEndAndStopsAtTheCount``; the axis ends of every pair table in the pair sweep and the model, listed in the report, and playback at both ends of the axis in the last load interval
   * - S4
     - The plan defers per-transistor fits at 125 C, which the first release requires.
     - medium
     - Run the per-transistor, pair and unseen-split sweeps at tt_125C too, with the same checks, and restate the budget.
     - The tt_125C libraries are built and signed off (``signoff/sky130_tt_125C.toml``, ``signoff/sg13g2_tt_125C.toml``). The per-transistor sweeps, fits, unseen-split and finite-difference checks and cost rules at tt_125C run in the main job (``reports/*_tt_125C.txt`` of commit a0ea334) but not in CI (row W6); pair sweeps are not built yet (``ecmis:models:sensitivities_tt_125C``, ``ecmis:sweeps:pairs``)
   * - S5
     - The skew model does not say which input its delay is measured from, which is 300 ps apart in a 300 ps skew and sets the playback bound.
     - medium
     - Measure the delay from the input that causes the output edge: the earlier one for parallel devices, the later one for series devices.
     - ``Pairs.Nand2RiseIsSeriesAndFallIsParallel``, ``Pairs.A21oiHasSixPairsEachWithOneSideState``, ``Pairs.PointSkewsTheSecondInputAndMeasuresFromTheCausingOne``; playback of sky130 a21oi_1's three series and three parallel tables, whose positive ends lie past the delay (1,243 ps at 74 fF for ``A1,A2-Y/rise@B1=0``)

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

Review of the plan after the first cells
----------------------------------------

One more reader, given only the requirements and the changed plan, worked these cases on this machine. They were fixed in the plan before the per-transistor sensitivities were built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The (A1, B1) falling pair of sky130 a21oi_1 is a series edge whose far end matches B1's own arc (74.3 ps), not A1's (92.7 ps), so an end matched against the leading input's arc never converges.
     - high
     - Each end of the skew axis is matched against the arc of that end's causing input, and the axis grows in doublings under a count limit.
     - ``Pairs.EndEventsTakeTheOtherInputAtItsLevelThen``, ``Pairs.AxisGrowsOnlyAtTheMissingEndAndStopsAtTheCount`` (a pair that reaches the count), ``Pairs.GapOfAnEndThatNeverMatchedNamesItsFigures``; the pair sweep of sky130 a21oi_1, whose ``A1,B1-Y/rise@A2=1`` negative end took two doublings
   * - T2
     - The causing input of a pair swaps at zero skew, so one causing input per pair misplaces Y by 2 ns on half the axis.
     - high
     - The skew model names the causing input for each half of the axis, side state and edge.
     - ``Pairs.Nand2RiseIsSeriesAndFallIsParallel`` (both halves of a NAND2's rise and fall), ``Playback.RowsNameTheCausingInputOfTheModel`` (the causing input read from the model file); the planted fault ``skew_lead_swapped``
   * - T3
     - The budget priced every cell at a21oi_1's cost per transient and counted fingers as transistors.
     - high
     - A transistor of the sweeps is a device of the characterised netlist with its fingers, and sessions are cut into blocks of devices under the kit file's ``session_transients``.
     - ``Sweeps.SplitsAndSlews`` (one split per device and step), ``Fits.RecoversKnownSensitivities``, ``Session.ParallelSessionsKeepTheOrderAndTheFailures``; the sweep of sky130 a21oi_1 (six devices, 31 splits, 8,928 transients, ``doc/budget.rst``)
   * - T4
     - The sky130 libraries hold no two-input gate, so Yosys' ABC stops on every one of them.
     - high
     - Every sky130 library carries nand2_1 as a mapping cell.
     - ``Sky130Groups.Nand2TwoShapes``, ``scripts.listed_and_map`` (a library of an inverter and a buffer must fail, one with a NAND2 must map), ``make yosys-map`` on all 28 libraries
   * - T5
     - SG13G2's nmos conducts more when longer at low gate drive, so a NAND direction check that asks both sensitivities to be positive fails on every SG13G2 NAND arc.
     - medium
     - Magnitudes are compared, and the sign expected of each device comes from a DC run of the kit's device at the corner at half and full drive.
     - ``Direction.DcSignRunSg13g2`` (the nmos conducts more when longer at half drive, so a negative slope is expected on both sides), ``Direction.DcSignRunOnTheKitNand2`` (XN0 at 32.29 uA at drawn length), ``Direction.OrderRuleInBothOrdersAndEqual``; ``ecmis direction`` on every fitted cell

Changes made while building the sensitivities
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The plan leaves an arc that misses the unseen-split check out of both split libraries of its offset. On sky130 a21oi_1 every arc misses the change bound, so the 12% libraries would lose B1-Y/rise, which the planted pull-up fault must fail, and libraries whose tables come from direct runs that signoff passes would lose arcs for a fault of the fit.
     - high
     - The arc leaves the written sensitivity model instead: ``ecmis gate`` publishes ``build/sensitivities/KIT/CORNER/CELL.json`` without every arc that missed the unseen-split or finite-difference check, and every miss stands in ``signoff/pending`` by name with its figure. The libraries keep every arc.
     - ``Gate.*`` (a missed arc is absent from the published file, a listed miss passes, an unlisted one fails, a stale row fails); signoff's faults check on the 12% libraries
   * - U2
     - The length response of the sky130 FET copies is not quadratic near the drawn length (nfet: 1.55 uA/nm between dl = -2 and -1 nm, 0.96 uA/nm between -0.5 and +1 nm; hvt pfet: largest current near -3 nm). On sky130 a21oi_1 the quadratic fit misses the change bound on 166 of 864 change rows, while all 864 value rows are within 5% or 2 ps; a quadratic through the grid points alone, with no slew or load interpolation, still misses 122.
     - high
     - None in this issue: the model form is the plan's. The misses are listed by arc, the published model leaves them out, and ``ecmis:weak:length_response_not_quadratic`` stands in ``signoff/pending``.
     - the unseen-split and finite-difference runs of sky130 a21oi_1 (``reports/sky130_tt_025C.txt``)
   * - U3
     - The CI sample of the plan (sky130 a21oi_1 at both base corners with all sweeps, and every sample cell at tt_125C) and the issue's sample at tt_125C (inv_1 alone) do not both hold: a library of inv_1 alone cannot be mapped by Yosys, and the whole sample did not fit 20 minutes on 8 cores.
     - medium
     - ``make test`` builds a fixed sample (tt_125C: inv_1, buf_1 and each kit's two-input gate), ``make`` the main set, and each signoff configuration takes its cells from ``signoff/cells/NAME.SET.toml``.
     - ``scripts.cell_sets``; the CI wall time in ``doc/budget.rst``
   * - U4
     - One cell job ran its sessions one after another, so sky130 a21oi_1 (35,000 transients with refinement) and its sweep held up the libraries and signoff.
     - medium
     - ``--sessions N`` deals the blocks of a run to N sessions that run at once, each in a folder of its own, and the results are merged in the blocks' order.
     - ``Session.ParallelSessionsKeepTheOrderAndTheFailures``

Review of the sensitivity changes
---------------------------------

A reader who had no part in the changes above was given the requirements and the changes, and worked cases through them on this machine (sweeps, fits and checks of sky130 a21oi_1 and SG13G2 nand2_2 at tt_025C, characterisations at tt_125C, hand-written ngspice decks, refits offline). The rows below are the faults found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The gate passes while sky130 a21oi_1 publishes none of its six arcs, because every miss is left out of the published model and listed.
     - high
     - None beyond U1: an accuracy gate's miss leaves the part out and lists it, as signoff does for a missed delay. The report and ``signoff/pending`` give every missed arc with its figure, and the closing figure of the run says how many arcs were published.
     - ``Gate.*``; the gate's line "0 arcs published, 6 left out" in the CI log
   * - V2
     - The value rows (5% or 2 ps) pass on sky130 a21oi_1 at 862 of 864 points with the predicted change set to zero, so they cannot catch a factor of 2 or a swapped sign.
     - high
     - None: the value bound is the requirement's, and the change rows (row S1) are the rows that catch these cases. An arc misses when either row misses.
     - ``Unseen.ZeroSensitivitiesFail``
   * - V3
     - The delay of sky130 a21oi_1's B1 pull-down bends sharply at the drawn length (B1-Y/fall at 1500 ps and 14 fF: -16.35, -4.66, +0.40, +1.51 ps at -6, -2, +2, +6%), and the bend sits at the effective length of the device, not at the offset. A quadratic misses its own group splits at 1135 of 3456 grid rows. One-sided quadratics, fitted to -6 and -2% and to +2 and +6% apart, cut the unseen-split change misses from 166 to 105 offline, with all six arcs still missing.
     - high
     - Not in this issue: the fit form is the plan's. Listed as ``ecmis:weak:length_response_not_quadratic`` with the one-sided fit as the proposed fix.
     - the unseen-split and finite-difference runs of sky130 a21oi_1
   * - V4
     - SG13G2 nand2_2 B-Y/fall at 1387 ps and 504 fF: the transition change of the split (+1, -1) was -0.12 ps at the library runs' step (window / 200 = 165 ps) and +2.33 ps at 17 ps, against a predicted +2.32 ps.
     - high
     - The sweep, unseen-split and finite-difference runs take 1000 steps a window, five times the library runs', and a window retry keeps the ratio. On sky130 inv_1 this costs 1.9 times the core time of the sweep.
     - the main job's runs of SG13G2 nand2_2 and a21oi_1 (``reports/sg13g2_tt_025C.txt``)
   * - V5
     - The side state is chosen on the nominal run, but the split libraries take the largest state at every point: SG13G2 a21oi_1 g1s_12 B1-Y/rise writes A1=0 A2=1 at 38 of 49 delay points, up to 131 ps (8.2%) slower than the swept A1=1 A2=0.
     - high
     - Not in this issue. Listed as ``ecmis:weak:sweep_side_state``: every state that wins at any point of any split must be swept and the prediction taken as the largest.
     - not covered yet
   * - V6
     - The four sensitivity slews are never refined: with one-sided fits, the group-split changes at the nine library slews between them miss the change bound at 21% of rows, against 7.8% at the sensitivity slews.
     - medium
     - Not in this issue; ``ecmis:models:sensitivity_slews`` stands in ``signoff/pending``. The group-split tables already hold every library slew, so the decision costs no new runs.
     - not covered yet
   * - V7
     - The least squares over single-device runs and group splits together gives a device that does not move an arc (X3, off in B1-Y/rise) a fitted abs(a) up to 0.0233 ps/nm, above the 0.02 floor at 4 of 48 points, from the group splits' misfit.
     - medium
     - Not in this issue: the plan fits both together. Listed as ``ecmis:weak:group_split_leak``.
     - not covered yet
   * - V8
     - The direction check wrote its sign rows as passing where the DC run expects no sign (all 88 pull-down sign rows of SG13G2 nand2_2).
     - medium
     - Such a device set gets no sign rows; a note names it as not judged, with the reason.
     - ``Direction.CheckOnMadeUpFit``, ``Direction.CheckSumsTheDevicesOfASet``, ``Direction.CommandOnSg13g2Nand2``
   * - V9
     - The gate passes a pending row for a kit, corner or cell that it does not judge (a row for kit nokit passed).
     - low
     - None: the CI sample gates fewer cells than the main job, whose rows must stand in the same list. Listed as ``ecmis:weak:gate_rows_outside_the_run``.
     - not covered yet
   * - V10
     - Pipes to ngspice were inherited by the sessions started beside it, so one hung session kept the others' streams open.
     - low
     - The pipes are opened close-on-exec.
     - ``Session.ParallelSessionsKeepTheOrderAndTheFailures``

Changes of the sensitivity method and the cost rules
----------------------------------------------------

The first fits missed the unseen-split change bound on every fitted arc. Probes of single devices at fine length steps, slews and time steps found three causes, and the method was changed for each (rows W1 to W3). Rows W4 and W5 are choices of the cost-rule derivation where the slides give no case, and row W6 is a conflict of the plan's CI sample with the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - sky130's nfet copy bends at l + dl = 149.75 nm in the kit's bin for widths from 0.55 to 1 um (w = 0.65 um, Vgs = 0.9 V: -0.34 uA/nm below the bend, -0.042 uA/nm above it). The delay of a21oi_1 A2-Y/fall at 990 ps and 66 fF moves 0.45 ps/nm with X5 shorter and 0.03 ps/nm with X5 longer, so one quadratic over -6 to +6% misses both sides. Refitted offline on the runs of the first fits, the quadratic missed 144 of 864 change rows, one-sided quadratics 73, a quartic 105.
     - high
     - Each device's a and b are fitted apart for the longer and the shorter side. The published sensitivity is the central difference of the fitted change at +-1% of L0, the quantity that the finite-difference check measures and a small symmetric move sees.
     - ``Fits.RecoversKnownSensitivities``, ``Fits.PredictedChangeByHand``, ``Unseen.EachMoveTakesItsOwnSide``, ``Fits.FileRoundTripAndBadFiles``; the unseen-split and finite-difference runs of the main job
   * - W2
     - The sensitivity of SG13G2 nand2_2's A-Y/fall transition to XN0 is flat up to 952 ps of input slew and changes sign before 2507 ps (probe at 504 fF, +4%: -2.23 ps up to 952 ps, +2.34 ps at 2507 ps). With four sensitivity slews the change at 1387 ps was interpolated as -0.13 ps against a simulated -1.14 ps.
     - high
     - The sensitivity grid holds every slew of the library's refined grid, whose refinement already placed slews where the delay bends. The sweep costs 3.25 times the transients of four slews on a 13-slew grid.
     - ``Sweeps.SplitsAndSlews``; the main job's sweeps
   * - W3
     - The characterisation's window suits the weakest cell at the largest load (0.5 ns plus 60 ps/fF after the ramp). SG13G2 nand2_2 A-Y/rise at 2134 ps and 504 fF ran 34 ns at 1000 steps, and the transition change of XN1 at +4% came out 0.26 ps against 0.00 ps at 4000 steps, above the 0.104 ps floor of the change bound.
     - high
     - Sweep, unseen-split and finite-difference points end three nominal edges (the largest absolute delay plus transition at the grid points around the point) and 50 ps after the input ramp, never later than the characterisation's window. Within the shorter window the runs took 500 steps, 1000 since row L1. The unseen-split runs of sky130 a21oi_1 at 500 and 1000 steps differ by 0.0014 ps in the median change and 0.083 ps at most, and miss the change bound at 25 and 30 of 864 rows.
     - ``Sweeps.NominalEdgeTakesTheLargestCorner``, ``Sweeps.EdgeWindowNeverPassesTheCharacterisation``; the unseen-split runs of sky130 a21oi_1 at both step counts
   * - W4
     - The slides average series transistors and take the activated one of a parallel set, but give no case of a parallel set inside a stack. In an OAI21 pull-down, B's nfet (group 1) in series with A1's and A2's nfets in parallel (groups 1 and 2, both on) gives -1/3 when every device of the stack counts and -1/2 when the parallel set counts as one place.
     - low
     - A device or a parallel set holds one place in a series chain, so the fingers of one device weigh as much as a single device. Parallel branches weigh the same.
     - ``CostRules.ParallelSetInSeries``, ``CostRules.EveryBranchWeighsTheSame``, ``CostRules.ThreeDeviceStackIsTheMeanOfThree``
   * - W5
     - In a cell with several outputs one input can switch stages that do not lead to the arc's output (sky130 fa_1: A rising with B = 0 and CIN = 1 switches the SUM stages as well as COUT). Counting every switching stage would add their cost to the A to COUT arc.
     - low
     - Only the switching stages on the way from the input to the arc's output count.
     - ``CostRules.StagesOffThePathDoNotCount``
   * - W6
     - The sensitivities issue asks CI's sample to carry sky130 a21oi_1's sweeps at tt_125C as well. CI took 1,050 s at commit e09ca09 with a21oi_1 fitted at tt_025C only. At tt_125C a21oi_1 adds its characterisation (36,330 transients at the CI run's 0.05 core-seconds each) and its sweep (31,248 transients), about an hour of core time, or some 460 s more on 8 cores at best.
     - medium
     - The main set fits every fitted cell at both base corners, and the CI sample keeps tt_025C only. ``ecmis:models:sensitivities_tt_125C`` stays in ``signoff/pending`` with this reason.
     - the CI wall time in ``doc/budget.rst``

Review of the sensitivity method changes
----------------------------------------

A reader who had no part in rows W1 to W3 was given the requirements, the plan and the change, and worked cases through it on this machine (a sweep of sky130 a21oi_1 from an empty cache, single devices at fine length steps in copies of the check decks, DC sweeps of the sky130 nfet copy at 25 and 125 C, and refits of the main job's sweep offline). The rows below are the faults found. The manual now gives the bend of X2 as a spread over gate drive. X7 was answered by 500 steps a window (row W3) and four sessions for a fitted cell's sweep and checks, and the CI time is in ``doc/budget.rst``. The other rows are not fixed in this change, and each stands in ``signoff/pending`` or in the arc rows of the checks. Rows X1, X3 to X6 and X9 were fixed later by the two-layer fit (section Review of the two-layer fit), and their Fix and Covered by cells give what was built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The shorter side is anchored at the drawn length, but the sky130 nfet's delay response keeps its longer-side slope down to about -0.25 nm and then steepens over the first 3 nm. X0 in A1-Y/fall at the finite-difference point (246.3 ps, 7.87 fF) was run alone at 16 lengths in a copy of the differences deck. The changes are -0.039, -0.327, -0.899 and -3.864 ps at -0.25, -1.5, -3 and -9 nm, and +0.230 ps at +1.5 nm. The shorter-side quadratic through the -3 and -9 nm runs gives -0.401 ps at -1.5 nm, 23% too large. The published sensitivity is therefore 0.210 ps/nm against a simulated central difference of 0.186 ps/nm. That is 13% and 0.024 ps/nm off, so the point misses the 10% or 0.02 ps/nm bound and is the one miss in ``differences.json``. At the unseen point 1372.6 ps, 65.78 fF the split (+1,-1) simulates -0.781 ps and is predicted as -1.332 ps. Run alone, X0 at -1.5 nm gives -1.682 ps against a fitted -2.099 ps, and X5 at +1.5 nm gives +0.860 ps against a fitted +0.832 ps. X0 and X5 run together give -0.820 ps, which is their sum within 0.002 ps. The miss therefore comes from the form of X0's shorter side and not from the series interaction. At 125 C (the same deck at ``.temp 125``) the shorter quadratic is 18% too large at -1.5 nm. There it gives 0.181 ps/nm against 0.164 ps/nm, which passes only on the 0.02 floor.
     - high
     - Fixed by the two-layer fit (rows Z1 to Z3). Every device past the change floor runs alone at ±1, ±2, ±4 and ±6%, and each side of its response is a monotone piecewise cubic through the origin and that side's runs, so the shorter side passes through the -1% run and follows the bend. The published sensitivity is the central difference of the two direct runs at ±1%. The proposal of this row, a cubic through three runs a side, was tried offline on the whole cell and cut the finite-difference misses from 1 to 0 and the change misses from 30 to 24, but it overshoots where a side turns (row Z1), and the leak of X3 is removed by the interaction layer.
     - ``Response.*``, ``Fits.OwnResponseReproducedAtItsRunsWithoutInteraction``; the unseen-split runs
   * - X2
     - The manual places the bend at l + dl = 149.75 nm. A DC sweep of ``ecmis_nfet_01v8`` (w = 0.65 um, l = 0.15 um, Vds = 1.8 V, dl from -3 to +0.5 nm in 0.025 nm steps, tt) finds the largest change of slope at a length that moves with gate drive. At 25 C it sits at dl = -0.175, -0.225, -0.35, -0.50 and -0.65 nm for Vgs = 0.6, 0.9, 1.2, 1.5 and 1.8 V. At 125 C it sits at -0.175, -0.225, -0.35, -0.475 and -0.60 nm. Temperature moves the bend by at most 0.05 nm (at 1.8 V), and it sharpens the bend at 0.9 V, where the slope ratio rises from 5.0 to 6.2. Below 0.9 V the current rises with length just above the bend (+0.014 uA/nm at 0.6 V and +0.028 uA/nm at 0.75 V, 25 C). During a transient the device passes through every gate drive, so no knot at one fixed length can follow the bend.
     - medium
     - The manual gives the bend as a spread of lengths that depends on gate drive, with these figures. The fix of X1 needs no knot. The tt_125C sweep, when it is built, needs the same form, because the bend sits within 0.05 nm of its position at 25 C.
     - not covered yet
   * - X3
     - Each side of a device now has two unknowns and exactly two single-device runs, so the six group splits' misfit can move every device's terms at no cost in its own runs. Devices that hardly move an arc therefore receive a fitted change. In A1-Y/rise the single runs of X1, X2 and X5 move the rise transition by at most 0.005 ps at the four grid points around 1372.6 ps and 65.78 fF. At that point each is nevertheless predicted at -0.12 ps for a -4% move, against simulated 0.000, 0.000 and +0.002 ps and a bound of 0.12 ps. X2 and X3 in A2-Y/rise's delay show the same. Over every grid point, the largest fitted change at ±6 nm of a device whose four runs leave the point unchanged is 0.138 ps (X1, A1-Y/rise transition, 1075 ps, 74.2 fF). An offline refit of the main job's 31 sweep splits (read from ``build/cache``, checked to reproduce every model value of ``unseen.json``) accounts for the misses. Of the 30 change misses, 10 pass when the fit takes the single-device runs alone. Five of those 10 are these devices, three are single moves of the turning-off nfets X0 and X5, and two are (+1,-1) rows of A1-Y/rise. The fit from single-device runs alone still misses 33 rows in all, so the group splits help elsewhere. Group splits weighted by 0.3 leave 24 misses and halve the leak (0.079 ps).
     - high
     - Fixed by the two layers. Each device's response is taken from its own runs alone, so the group runs no longer move it. What the group runs add beyond the devices' own responses is fitted at each table point as A x^2 + B y^2 + C x y of the two group moves, from the six group splits and the four one-group runs, in place of the terms of device pairs in series proposed here.
     - ``Fits.X3InertDevices``, ``Fits.InteractionTermsWithALargerThanC``, ``Fits.InteractionTermsWithCLargerThanA``, ``Interaction.*``
   * - X4
     - The delay of sky130 a21oi_1's A2-Y/fall has its largest value at X5's drawn length whenever the input is slow, so a move either way speeds the arc. At 1500 ps and 0.5 fF the sweep's X5 runs give -2.399, -0.461, -1.873 and -5.082 ps at -9, -3, +3 and +9 nm. The published central difference is -0.256 ps/nm. It is below -0.02 ps/nm at 46 points, at slews from 467 ps upwards. The DC run takes the expected sign from the ends, ±9 nm at 0.9 and 1.8 V, and expects +, so the 46 sign rows miss. The committed report from the quadratic a_i had 8 sign misses on A2. One signed figure cannot hold this device. Under G1S-G2L at 4% X5 moves -3 nm, where the sensitivity predicts +0.77 ps and the run gives -0.46 ps.
     - high
     - Fixed as proposed. The slope of each side at 1% (``slope_longer`` R(+h) / h and ``slope_shorter`` -R(-h) / h) is published beside the central difference. The direction check judges each side by its own secant slope, and the expected sign of each side comes from the DC run at half drive (abs(Vgs) = VDD/2, where the arc switches), +6% against 0 on the longer side and 0 against -6% on the shorter side. The cost rules take the central difference at ±1%, the mean of the two side slopes.
     - ``Direction.SignRowsOfEachSideFromHalfDrive``, ``Direction.ExpectedSignOfEachSideFromHalfDrive``
   * - X5
     - The NAND direction verdict depends on the step. At ±1% all 312 order rows of sky130 a21oi_1 pass, whereas the committed report from the quadratic a_i missed 23 of 96. The fit's own one-sided changes at the moves that the libraries make fail the order rule at many points. With a group 6% shorter (9 nm, the 12% offset), the fall change to the pull-down is at least the rise change to the pull-up (X0 and X3 for A1, X5 and X1 for A2) at 58 of 156 points of A1 and at 39 of 156 points of A2. At 4% shorter (6 nm, the 8% offset) the counts are 41 and 30. They were computed from ``build/fit/sky130/tt_025C/a21oi_1.json`` as the secant f(h)/h of each side, for h = -9 and -6 nm. The longer side passes everywhere. SG13G2 nand2_2 (fit of 17:59) passes on both sides at every step. SG13G2 a21oi_1 (fit of 17:49) misses 12 of 260 order rows at ±1%, and on the longer side it misses 18 at 4% and 21 at 6%.
     - medium
     - Fixed as proposed. The order, other and sign rules are judged on each side at 1, 2, 4 and 6% of L0 (the 2, 4 and 6% being the group moves of the written offsets) with the secant slope R(m) / m, and every row carries its ``step_percent``.
     - ``Direction.StepDependentVerdict``, ``Direction.SidesAreJudgedApart``; the direction table by step in the report
   * - X6
     - The change still interpolates badly between library points, in load as well as in slew. B1-Y/rise transition, X4 at ±4%, at 234.4 ps and 0.89 fF: the simulated changes are -0.7185 and +1.5817 ps, against predictions of -0.572 and +1.254 ps with a bound of 0.12 and 0.158 ps. These rows miss with and without the group splits in the fit. The fit in dL is right at the four grid corners (202.4 and 282.3 ps, 0.5 and 1.15 fF), where it gives -0.590, -0.249, -0.448 and -1.122 ps at +6 nm against simulated -0.581, -0.239, -0.442 and -1.114 ps. Bilinear interpolation of the simulated corner changes gives -0.563 ps. Re-running the corners with a tenth of the step moved each change by at most 0.007 ps, so step noise is ruled out.
     - medium
     - Fixed by the change grid (row Z2). The nominal, ``g1l_12`` and ``g1s_12`` run at the centre of every cell of the sensitivity grid, and where the predicted change of a 12% split misses the direct change there by more than half the change bound, both intervals of the cell are split, at most three intervals of each axis a round and two rounds, then a closing check (rows D1 and D2). The test compares the fit's prediction at the centres, not the bilinear value of the group-split changes proposed here, because a miss inside one cell does not show at grid points.
     - ``ChangeGrid.*``; the rounds of every swept arc in the report
   * - X7
     - Every library slew triples the sweep of the CI cell. sky130 a21oi_1 at tt_025C now has 31 splits x 6 arcs x 13 slews x 12 loads = 29,016 transients, against 8,928 before. ``ecmis sweep sky130 a21oi_1 tt_025C --sessions 2 --build /tmp/review_w/build`` from an empty cache was stopped after its first two sessions. Those sessions ran 11,232 transients in 1,398 CPU seconds (``time``, user and sys), or 0.124 s a transient at 1000 steps a window, while the machine's load average was 8 to 12. At that rate the whole sweep needs about 60 core-minutes, or about 20 minutes of wall time with three sessions (``SESSIONS``). That alone fills CI's 20 minutes on 8 cores, and the 462 s characterisation runs ahead of it, so the sweep no longer hides behind signoff. The old sweep of 8,928 transients needed about 6 minutes at the same rate. On 2 cores the CI sample grows by about 42 core-minutes. sky130 a21oi_1 at tt_125C has 14 library slews (31,248 transients), and the X1 fix would add 39% more.
     - high
     - Measure ``.ci/run`` with this change before it lands. Take the sensitivity slews from the change test of X6 instead of every library slew, and split the sweep into more sessions only where cores are free.
     - not covered yet (no CI run of this change)
   * - X8
     - ``nominal_edge`` throws when any of the four nominal values around a sweep point is null, so one failed nominal point stops the sweep of every arc of the cell. Before this change the sweep did not read those values. No nominal file of the build holds a null today (16 files at both base corners).
     - low
     - Leave out the arcs whose points have no nominal edge, and list them with the reason, as for a failed point.
     - ``Sweeps.NominalEdgeTakesTheLargestCorner`` tests the error, not the leaving out
   * - X9
     - In SG13G2 the shorter side of an nmos can rise to a maximum near -2% and fall steeply beyond it, which a quadratic through the -2 and -6% runs cannot follow. The four change misses of SG13G2 nand2_2 (``unseen.json`` of 18:00) are all ``XN0_-4`` at 504 fF. In A-Y/fall at 282.8 ps and 504 fF, XN0 was run alone in a copy of the unseen deck. The transition changes by +0.297, +0.422, -0.049 and -1.923 ps at -1, -2, -4 and -6%, and by -0.968 ps at +2%. A tenth of the step moved each figure by at most 0.005 ps. The shorter quadratic through the -2 and -6% runs gives -0.219 ps at -4%, against -0.049 ps simulated and a bound of 0.104 ps. The fitted table interpolates to -0.190 ps. SG13G2 a21oi_1 misses in the same way (``XN1_-4``, A1-Y/fall and A2-Y/fall at 252 fF).
     - medium
     - The fix of X1. XN0 runs at -1, -2, -4 and -6% when it passes the change floor, so the peak near -2% and the fall beyond it lie among the runs of the monotone piecewise cubic, and the unseen single moves are at ±3 and ±5% between them.
     - ``Response.*``, ``Fits.OwnResponseReproducedAtItsRunsWithoutInteraction``, ``Fits.DesignReviewX9FromTheBuild`` (XN0 in A-Y/fall transition at 594.1 ps and 504 fF, +0.311 ps at -3% and -0.782 ps at -5%, cut from the main job's sweep); the unseen-split runs

Changes made while building the pairs
-------------------------------------

The pair sweeps, the skew model and its playback were built on sky130 a21oi_1 at tt_025C. Rows P1 to P4 are changes from the plan found while building them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With an absolute skew axis, the knee where the later input of a parallel pair stops mattering moves with the load: sky130 a21oi_1 ``A1,A2-Y/rise@B1=0`` reaches its single-input arc near 245 ps of skew at 6 fF and near 1,100 ps at 74 fF. The refined table needed 30 skews and 11 loads, the cell 35,650 transients, and playback still missed 131 of 1,152 change rows, up to 9.96 times the allowance, between loads.
     - high
     - The axis is relative, skew = u x scale, with the input slew as the scale of a series edge and the larger of the slew and that half's single-input delay for a parallel edge, interpolated linearly in load. The same table needs 14 relative skews and 5 loads, the cell 10,122 transients, and playback misses 51 of 2,304 rows, up to 2.31 times the allowance.
     - ``Pairs.ScaleIsLinearInLoadPerHalfAndRefusesOffItsLoads``, ``Pairs.ScaleOfASeriesEdgeIsTheSlew``, ``SkewModel.RelativeSkewTakesEachHalfsScaleAtTheLoad``; the playback run of sky130 a21oi_1 at tt_025C
   * - P2
     - Running every split on the nominal grid as refined costs about 30 runs for every refined point, which CI cannot hold.
     - medium
     - The nominal table is refined, and the splits run on the searched axes (at least nine relative skews and five loads). The value adds the two, each interpolated on its own axes. Where the change bends between the searched points, playback misses, and the table stands in ``signoff/pending``.
     - playback's change rows at the held-out splits and in the last load interval
   * - P3
     - The plan runs each device of a pair at +6 and -6% only, which gives two runs for the four unknowns of the one-sided fit of a device (row W1), so the least squares has no unique solution.
     - medium
     - The pair sweep runs the splits of the per-transistor sweep, each device at -6, -2, +2 and +6%, so the pair tables are fitted as the arcs are.
     - ``SkewModel.FitRecoversLinearSlopes``; the budget in ``doc/budget.rst``
   * - P4
     - The plan's CI sample carries the pair sweeps of sky130 a21oi_1 at both base corners. CI ran at about 1,050 s of its 1,200 s before the pairs, and one corner's pair sweep (10,122 transients), playback (4,428) and the planted fault's playback (4,428 more) add about 19,000 transients.
     - medium
     - CI runs two of the six pairs of sky130 a21oi_1 at tt_025C, (A1, B1) rising and falling, a parallel and a series edge (``ecmis pairs --pair``), and the main set every pair at both base corners. ``ecmis:models:skew_model_tt_125C`` stands in ``signoff/pending``. With all six pairs and the denser playback of row Y1, CI took 1,277 s at commit 7a3260f, and with two pairs and the pair jobs at a lower priority 1,154 s at commit 099f60f.
     - the CI wall time in ``doc/budget.rst``

Review of the pair sweeps and the skew model
--------------------------------------------

A reader who had no part in rows P1 to P4 was given the requirements, the plan and the change (commit 7ea4b03), and worked cases through it on this machine. The pair sweep of sky130 a21oi_1 at tt_025C was run again from an empty cache (``ecmis pairs sky130 a21oi_1 tt_025C --sessions 2``, identical tables), and SG13G2 nand2_2's pair sweep was run at tt_025C. Off-grid points were run in copies of playback's golden session decks (``build/run/sky130/tt_025C/a21oi_1/playback/SPLIT``) with their own control sections, and the planted fault was built and played back in a copy of the tree. The causing inputs of all six a21oi_1 tables and both nand2_2 tables agree with the cells' functions, and each end's single-input run agrees with ``build/char/sky130/tt_025C/a21oi_1/nominal.json`` at the middle slew within 0.13% (delay) and 0.38% (transition). The model's nominal tables were checked at 729 off-grid points on every table (the first load interval, the last and the intervals around zero skew), and the worst point used 53% of the playback bound. The rows below are the faults found. Y1, Y3 and Y5 are fixed in this change, and Y2, Y4 and Y6 stand in ``signoff/pending`` as weak rows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - Playback places six relative skews and two loads on each table: both ends, the first and last skew intervals, one interval in the middle of each half, the middle load interval and the last one. It never runs the intervals next to zero skew, where the causing input swaps and the change bends most, nor the load intervals below the middle. ``A1,B1-Y/rise@A2=1`` passed all 192 change rows (u = -12, -9.6, -1.4, 0.7, 2.6 and 3 at 4.02 and 57.4 fF) and is the one table of ``build/skew/sky130/tt_025C/a21oi_1.json``. Run at the quarter points of every searched skew interval in the middle of each searched load interval, at six of playback's splits, it misses 58 of 1,440 change rows, all at 1.57 and 4.37 fF. The worst is ``held_-5_+5``'s rise transition at u = 0.25 (30.6 ps) and 4.37 fF: a simulated change of -1.058 ps against a predicted -0.709 ps, with 0.150 ps allowed (2.3 times). ``g1s_12``'s delay at u = -0.75 (-91.9 ps) and 4.37 fF changes by +0.706 ps against a predicted +0.433 ps (0.180 ps allowed). A tenth of the time step moved these changes by at most 0.005 ps. Row P2 relies on playback's change rows to find such tables, so the table is published with misses.
     - high
     - Playback runs the group splits at a point inside every interval of the searched skew axis and at both ends, at a load inside every searched load interval (``interval_points``), 40 points a table of nine skews and five loads. With the splits of Y3, sky130 a21oi_1 at tt_025C runs 4,428 transients in place of 648, and ``A1,B1-Y/rise@A2=1`` now misses 42 change rows, worst 2.34 times the allowance, and leaves the published model.
     - ``Playback.IntervalPointsFillEveryIntervalOfBothAxes``; the playback run of sky130 a21oi_1 at tt_025C
   * - Y2
     - The change is interpolated on the searched axes alone, so it misses where the nominal refinement already found a bend. In ``A1,B1-Y/rise@A2=1`` at the searched load 2.65 fF, the fit matches ``g1s_12`` within 0.013 ps at the searched skews u = -1, -0.5 and 0. At u = -0.25, a skew of the refined nominal axis, the delay changes by -0.767 ps against a predicted -1.020 ps (0.180 ps allowed), and the transition by -0.300 ps against -0.552 ps. At 0.5 fF and u = -0.75 the delay change is +2.096 ps against +1.774 ps (0.210 ps allowed). The change also bends between searched loads. At u = 2.25, where the pair gives B1's own arc, ``g1s_12`` changes the delay by -5.175, -4.993, -4.722, -4.983 and -5.301 ps at 0.5, 1.0, 1.57, 2.0 and 2.65 fF. At 1.57 fF the prediction is -5.232 ps, with 0.472 ps allowed.
     - medium
     - Run one group split (``g1s_12``) on the refined nominal axes, which costs one run a point, and add to the searched axes every skew and load where its change misses the bilinear value from the searched points by more than the change bound. This is the test of row X6 applied to pairs. For this table the skew u = -0.25 adds 150 transients over the 30 splits.
     - Not fixed: it adds split runs to a CI run that is near its budget. ``ecmis:weak:pair_change_grid`` stands in ``signoff/pending``, and the tables it spoils are left out of the model by playback.
   * - Y3
     - Playback runs only group splits, and both held-out splits lie on the line of the fitted group splits: (+3,-3) sits between ``g1l_04`` and ``g1l_08``, and (-5,+5) sits between ``g1s_08`` and ``g1s_12``. No single-device or asymmetric split ever tests a pair table's per-device terms. At playback's own points of the published table ``A1,B1-Y/rise@A2=1``, X3 alone at -4% (-6 nm) misses 11 of its 24 change rows, and the groups at (+1,-1) miss one (0.048 against 0.018 ps, 0.030 ps allowed, at -171.5 ps and 4.02 fF). At u = 3 (367.4 ps) and 57.4 fF the delay change is -1.571 ps against a predicted -1.304 ps (0.157 ps allowed), and the transition change -3.110 ps against -2.771 ps (0.311 ps allowed). The eight playback splits pass at the same points. In this pair X3 (A1's pull-up) conducts alone in series with X4, whereas in the library's B1-Y/rise arc (A1 = 0, A2 = 0) it sits in parallel with X1 and moves the delay by 0.001 ps. The arcs' unseen-split check therefore never sees X3 in this role. The miss has the shorter-side form of row X1, a quadratic through the -2 and -6% runs.
     - medium
     - Playback runs every device alone at +4 and -4% at its 12 points of the first placement, and the uneven groups (+5,+1) and (-3,+5) with the other group splits at every point. A device alone is written by the golden writer as the only device of group 1.
     - ``Playback.SplitsHoldTheWrittenCornersAndFourHeldOut``, ``Playback.EachDeviceAloneAtBothSignsMovesOnlyItself``; the playback run of sky130 a21oi_1 at tt_025C
   * - Y4
     - ``skew_lead_swapped.patch`` swaps ``first`` and ``second`` but leaves ``causing.negative`` and ``causing.positive`` on their halves. The patched model therefore names the earlier input of every series half and the later input of every parallel half, against the cell's function. Playback measures from that input and catches the fault because each delay is off by about the skew. Of 1,152 value rows, 823 miss, 240 measured delays are negative (down to -2,041 ps), and the worst row is 264 times its allowance. A writer that swaps the lead and names the causing inputs by the function for the swapped order (both swaps, built and played back the same way) is still caught on all six tables, with 569 value misses. On the series table ``A2,A1-Y/fall@B1=0``, however, its worst value row is only 1.51 times the allowance (transition 61.30 against 56.99 ps at ``g1l_12``, -367.4 ps, 4.02 fF). The recorded margin measures the mislabelled causing input and not a mirrored table. Any reader that checks the causing inputs against the function would refuse this model before playback. ``read_skew_model`` and ``pair_run`` do not make that check.
     - low
     - The patch also swaps the causing inputs, so that it plants a mirrored table that is consistent with the function, and the fault's margin is recorded from that run. ``pair_run`` compares each table's causing inputs with ``input_pairs`` of the kit's function and fails on a mismatch.
     - Not fixed: the patch plants the bug the requirements name (the other input leads the skew), and the margin recorded in the report is that of this patch. ``ecmis:weak:skew_fault_margin`` stands in ``signoff/pending`` with the 1.51 times of the consistent swap.
   * - Y5
     - ``doc/budget.rst`` holds the pair counts but no CI time with the pairs, and row P4 names that time as its cover. The pairs add the following to the CI sample, measured here or in the budget. The pair sweep takes 12.8 core-minutes (budget, 768 core-s, and 571 core-s in the run made here). Playback's 648 transients and the differences' 72 take about 130 core-s. ``make fault-skew`` compiles the whole tree into an empty ``fault-cmake`` (380 core-s, ``make -j2 ecmis``, 3 min 20 s) and plays back again (117 core-s). In all that is about 1,400 core-s, or about 175 s on eight busy cores. CI took 1,017 s at commit d1ff26b and between 1,050 and 1,212 s at other commits, so the sum is 1,190 to 1,390 s against 1,200 s. ``signoff-sky130`` now also waits for both pair checks. The time on 2 cores against its 60 minutes is not measured, and the pairs add about 23 core-minutes to it.
     - medium
     - Measure ``.ci/run`` at this commit and record it in ``doc/budget.rst``. If the run passes 1,200 s, let the fault's build reuse the copy's objects (for example through ccache), so that only ``src/skew_model.cpp`` is compiled again, and start the pair sweep ahead of the characterisation of the fitted cell.
     - ``.ci/run`` at commit 07045f1 took 1,644 s, of which signoff's faults check took 880 s, two full compiles of the tree and a playback in sequence after the characterisation. The build now runs through ccache, and only the file that holds the tree's path carries it, so a copy of the tree compiles the patched file and that one file again. The CI time after the change is in ``doc/budget.rst``.
   * - Y6
     - An end converges when the pair is within the whole playback bound of the single-input arc, but for a series edge with a stack node the pair does not approach that arc within the axis. SG13G2 nand2_2 ``A,B-Y/fall`` at 1 fF was accepted at +988 ps with a transition of 53.19 ps against B's 50.71 ps (4.9%, 98% of the bound) and a delay of 80.83 against 83.31 ps. At four times the end (3,953 ps) the pair still gives 52.70 ps (3.9%) and 81.35 ps (-2.4%), because the node between XN0 and XN1, charged through XN0 when A rises, has not reached its DC level. sky130 a21oi_1 ``A1,B1-Y/rise@A2=1`` at 0.5 fF ends at -1,470 ps after two doublings, with 114.20 ps against A1's 119.62 ps (-4.5%). The model says that a skew beyond an end is timed by the single-input arc. There that arc is up to 3.9% from the transistor-level value before the Liberty file's own interpolation error is added. No row misses the 5% bound.
     - low
     - Converge each end on the pair itself (within 2.5% or 1 ps of the pair at twice the end, the refinement's bound). Write the remaining gap to the single-input arc in the end's entry, and let ``doc/skew_model.rst`` say that a skew beyond the end takes the arc plus that gap.
     - Not fixed. ``ecmis:weak:series_end_gap`` stands in ``signoff/pending`` with the 3.9% of SG13G2 nand2_2.

Review of the two-layer fit
---------------------------

After the first fits, 25 of 32 fitted arcs and all 28 pair tables missed the change bound of the unseen splits or of playback. The plan was then changed to take each device's response from its own runs and to add interaction terms of the two groups. One reader, given the requirements and the changed plan, worked cases through it in copies of CI's decks, about 6,000 transients in all, which reproduced CI's 864 unseen-split change rows exactly. The plan was fixed for each row, and the Fix column below gives what was built. Z4 and Z5 were built in the next change, and their Fix and Covered by cells give what was built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A cubic through the three runs of one side overshoots where the side turns. In sky130 a21oi_1's A1-Y/fall transition at 1372.6 ps and 65.78 fF, X0 alone changes it by -0.029, +0.531 and +1.390 ps at -1, -2 and -6%. The cubic predicts +1.963 ps at -4% against +0.910 ps simulated, with 0.12 ps allowed. At the four library points around it ``g1l_08`` is predicted at 3.91 to 5.12 ps against 3.23 to 4.16 ps simulated.
     - high
     - Every stepped device also runs at -4 and +4%, and each side of its response is a monotone piecewise cubic through the origin and the runs at 1, 2, 4 and 6%. The unseen single-device moves are +3, -3, +5 and -5%, between the runs. On the reader's runs this cut the group-split misses from 8 to 0 at library points and from 7 to 4 at unseen points.
     - ``Response.DesignReviewZ1`` (the review's X0 runs), ``Fits.DesignReviewZ1FromTheBuild`` (this build's runs); the unseen-split runs of the main job
   * - Z2
     - A grid that grows at library points cannot catch a miss inside one library cell. In B1-Y/rise transition at 234.4 ps and 0.89 fF, bilinear interpolation of the direct changes at the cell's four corners misses all six library splits by 1.25 to 2.26 times the change bound.
     - high
     - The change is tested at the cell centres, and both intervals of a cell whose centre misses half the change bound are split. At this cell the centres miss by 1.95 and 2.30 times. The plan took the centre runs of the 12% splits from the characterisation's refinement. As built, the sweep runs them itself (row D2) and caps the intervals split in a round (row D1).
     - ``ChangeGrid.DesignReviewZ2CellSplit``; the rounds notes of every swept arc and pair table printed in the report
   * - Z3
     - The budget still counted four steps per device, and a coarse start grows back. Started from a 4 by 12 grid, a21oi_1 misses half the bound at 2,874 of 7,776 rows, so its grid returns to 156 points. With six steps, one-group runs and six-step pairs, fa_1 alone needed 829 core-minutes for both corners against 720 for the whole build.
     - high
     - The budget is restated on the full library grid. Every device is screened at -6 and +6% at five points of each arc table, and only devices past the change floor run the finer steps. CI sweeps a fixed subset of a21oi_1's arcs (A1-Y/rise, A1-Y/fall and B1-Y/rise) and pairs that holds the faults' tables. The plan's start from every other library point for a cell past its budget is not built, and every arc starts from the library's refined grid.
     - the measured sweep counts and the CI time in ``doc/budget.rst``
   * - Z4
     - The cost-rule correlation over arcs is undefined. The three a21oi_1 arcs that test the rule each have two series devices of opposite groups, so every rule cost is 0, and SG13G2 nand2_2's two rows are 0 as well.
     - medium
     - Each arc and side state counts once, in coloring C12, since C21's rows are the same negated. The arcs whose every stage lies in one group, which agree in size by construction, are counted apart, and the correlation of each class is taken over the arcs with a stage of both groups, which test the rule (row G1). A correlation over fewer than three arcs, or over rule or fitted costs that are all equal, is printed as "undefined" with its reason. The correlation over colorings of a timed path stays in ``signoff/pending`` as ``ecmis:checks:cost_correlation_paths``. Beside each arc's costs the report gives its direct change between the two 8% split characterisations (``g1l_08`` minus ``g1s_08``, no fit in it) and the fit's prediction of it, and lists the arcs whose direct change disagrees with the rule's sign. In a copy of CI's build the direct and fitted changes of sky130 a21oi_1 were -3.560 and -3.569 ps (A1-Y/rise), -2.292 and -2.363 ps (A1-Y/fall), and +31.85 and +31.91 ps (B1-Y/rise).
     - ``Costs.CorrelationOfEqualValuesIsUndefinedWithItsReason``, ``Costs.KindOfAnArcByTheGroupsOfEachStage``, ``Costs.DirectChangeByHandAgainstTheFitAndTheRule``, ``Costs.SplitDelayOffTheGridInBothAxesAndTheLastInterval``, ``Costs.DirectDisagreementJustEitherSideOfZero``, ``Report.OwnChecksInTheWholeReport``; the cost-rule section of every report under ``reports/`` (main job at commit f1873dc)
   * - Z5
     - The skew fault has no table to act on. Without the patch both CI pair tables already miss playback on change rows (5.39 and 2.34 times the allowance), the published model is empty, and "missed the playback check" is printed with or without the patch. All 2,816 value rows pass.
     - medium
     - ``make fault-skew`` plays the rewritten model back into ``build/fault-skew/playback.json``, and ``ecmis value-rows`` judges every table whose value rows all pass in the build's playback on the value rows of its match, found by the two inputs in either order, the output edge and the side state. The command fails when no such table exists, when a table has no match or several, and on a value miss, which alone prints "value rows passed before and miss now", the ``says`` of the ``[[fault]]``. In a copy of CI's build the clean command passed both tables (worst value rows at 2.72% and 2.84%), and with the patch ``A1,B1-Y/fall@A2=1`` missed as ``B1,A1-Y/fall@A2=1`` at 175 times its allowance and ``A1,B1-Y/rise@A2=1`` at 18.5 times. In the main job at commit f1873dc all six tables passed their value rows without the patch and missed with it, at 16.8 to 282 times their allowance. The report prints the lines of signoff's command log that name the miss.
     - ``ValueRows.CleanModelPassesAgainOverTheSameRuns``, ``ValueRows.SwappedModelMissesOverTheSameRunsInBothNamings``, ``ValueRows.NoTableThatPassedBeforeIsAFault``, ``ValueRows.MissingOrGarbledPlaybackFileFails`` and the other ``ValueRows`` tests; the ``skew_lead_swapped`` fault run by signoff in CI

Runs of sky130 a21oi_1's (A1, B1) tables at tt_025C with a deck written apart from the project confirmed the sign of the skew, the causing input on each half of the axis and the thresholds, and matched the model's values at six off-grid points. Two transition changes missed, by 0.30 and 0.15 ps, because the change tables kept the searched axes while the nominal table was refined between u = 1 and 2. The pair change axes are therefore refined by the same centre test as the arcs.

Changes made while building the two-layer fit
---------------------------------------------

Rows D1 to D4 are changes from the plan made while the two-layer fit was built on sky130 a21oi_1 at tt_025C.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - sky130 a21oi_1's B1-Y/rise transition change has a ridge along a diagonal of slew and load. The ``g1l_12`` change jumps by about 0.9 ps between neighbouring grid points, for instance from -1.306 ps at 242 ps to -0.421 ps at 262 ps at 0.5 fF, and the jump moves to higher slews as the load grows. A round that split every interval of every missed cell grew the arc's grid from 13 x 12 to 42 x 40 in two rounds, and 93 centre rows still missed.
     - medium
     - A round splits at most three intervals of each axis (``change_splits``), taken from the misses farthest past their allowance, and at most two rounds split (``change_rounds``) before a closing check. The rounds notes count the centre rows past half the change bound, and the unseen-split check judges every centre of the final grid against the whole bound, so an arc that still misses there is left out (row E1).
     - ``ChangeGrid.ChosenIntervalsFarthestFirstUnderTheCap`` (the cap, farthest first, misses in both orders) and ``PairGrid.RoundPastTheCountKeepsTheAxes`` (the count of rounds); the rounds of CI's sweep in the report
   * - D2
     - The plan read the centre runs of nominal, ``g1l_12`` and ``g1s_12`` from the characterisation's refinement. Those runs take the characterisation's window and 200 steps a window, while the grid runs of the sweep take edge windows and 500 steps, so a centre change would be compared across two kinds of runs.
     - low
     - The sweep runs the three splits at every cell centre in its own session, windows and steps, and the characterisation's centre runs are not reused.
     - ``Sweeps.ReadSweepRefusesBadFiles`` and ``ChangeGrid.RefusesAMissingOrMisshapenCentreTable`` (a centre table missing or off the grid). That the centre runs take the sweep's windows and steps is not covered yet.
   * - D3
     - A device below the change floor runs at -6 and +6% at the five screening points only, so its ±6% change has no value at the other grid points.
     - medium
     - At every grid point a screened-out device takes the ±6% change of the nearest screening point, by distance in grid indices scaled to the table, and its response on each side is the straight line through that change.
     - ``Fits.ScreenedOutDeviceIsStraightOnEachSide`` (the screening points take their own runs, and the response is straight on each side) and ``Fits.ScreenedOutFillTakesTheNearestScreeningPoint`` (the other grid points, ties to the first point)
   * - D4
     - The plan fixes A and B by the runs of one group alone and gives a move of one device no interaction. A one-group run of a group that holds a single device moves that device alone, so it is the device's own -6 or +6% run under another name, and its residual after the device's own response is zero by construction. It cannot fix that group's A or B as the plan intends.
     - low
     - A move of one device gets no interaction, whatever the split is called, so such a run is predicted by the device's own response. It still enters the interaction's least squares, and that group's A or B is fitted from the group splits and this zero residual. The residual is zero only where the device is stepped, because its own -6 and +6% runs then cover the whole grid. For a screened-out device it is not zero away from the screening points, because the device's own ±6% change is taken from the nearest screening point (row D3). In the groups files read for this row (sky130 a21oi_1 and SG13G2 nand2_2 under ``build/groups``), every group holds two devices or more.
     - ``Fits.OwnResponseReproducedAtItsRunsWithoutInteraction`` (a move of one device gives its own response while the interaction is not zero). The one-group run of a single-device group is not covered yet.

Review of the two-layer fit as built
------------------------------------

A reader who had no part in rows D1 to D4 was given the requirements, the plan and the change, and re-evaluated the fit on the sweep, fit, check and pair files of CI's sample and of the main job with small programs linked against the project's library (no new ngspice runs). Refitting every sweep reproduced the fit files exactly. The rows below are the faults found. E1, E2 and E5 are fixed in this change, and E3 and E4 stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Centre rows past the whole change bound never reached the gate. In CI's sweep, sky130 a21oi_1 B1-Y/rise ends with 57 centre rows past half the bound, 25 of them past the whole bound. The worst is ``g1l_12`` transition at 374.4 ps and 3.51 fF (simulated -0.540 ps, predicted -0.032 ps, bound 0.180 ps), in a library cell that the capped rounds never split. The arc had no miss in its 480 unseen rows, so it was published. The main job showed the same on sky130 B1-Y/rise at tt_125C (38 rows) and SG13G2 nand2_2 A-Y/fall at tt_025C (15 rows).
     - high
     - The unseen-split check judges the 12% splits at every centre of the final grid against the value and change bounds (items ``g1l_12_centre`` and ``g1s_12_centre``), so such an arc is left out and listed by name.
     - ``Unseen.CentreRowsJustPastAndJustInsideTheChangeBound``; the unseen rows of CI's run and the main job
   * - E2
     - The sweep reader accepted a ``stepped`` list without a device past the change floor. With X0 taken out of A1-Y/fall's list in a copy of CI's sweep, X0 was fitted as screened out and its published sensitivity ranged over 0.077 to 1.647 ps/nm instead of 0.063 to 1.041 ps/nm.
     - medium
     - A device past the change floor at its screening points must be stepped. A stepped device under the floor only costs runs and is accepted, which the cut test cases need.
     - ``Sweeps.ReadSweepRefusesBadFiles`` (just past and just under the floor)
   * - E3
     - One C fitted on the line y = -x does not extrapolate off it. In CI's A1-Y/rise transition near 1287.7 ps and 53 to 74 fF the one-group residuals are at most 0.03 ps, so A and B are at most 0.00035 ps/nm², and C is 0.0086 to 0.0091 ps/nm². At 1372.6 ps and 65.78 fF the fit adds -0.305 ps of interaction at (-3, +5)% where the direct change less the own responses is -0.022 ps. The row passes at 0.51 of its allowance only because the allowance is 10% of a 5.55 ps change. In playback, ``held_-3_+5`` of A1,B1-Y/fall@A2=1 (523.2 ps skew, 67.88 fF) misses at 1.16 times with the interaction and would pass at 0.81 without it. Over the arcs the interaction still helps: at tt_125C it cuts the unseen group-split misses from 11 to 5.
     - low
     - Not fixed in this change. A run that moves both groups the same way, or a C for each sign of x y, would fit the other quadrants.
     - ``ecmis:weak:interaction_quadrant`` in ``signoff/pending``; the unseen and playback rows of (-3, +5) and (+5, +1)
   * - E4
     - The pending row of the interaction blamed the wrong term for the worst playback row. At ``held_+5_+1`` of A1,B1-Y/fall@A2=1 (3.88 times the allowance) the interaction is 0.011 ps and the own responses sum to 1.448 ps, so the row misses at 3.81 times without any interaction. The cell is one the capped centre test of the pair table left missing: ``group1_+6``'s transition change doubles across the skew interval, from 1.12 to 1.38 ps at u = 1.0 to 2.50 to 2.57 ps at u = 1.5.
     - low
     - The pending row gives the decomposition and ties the miss to the pair table's change grid.
     - ``ecmis:weak:pair_change_ridge`` in ``signoff/pending``
   * - E5
     - The sweep reader ran the check of the stepped devices' names twice.
     - low
     - One loop.
     - none needed

Review of the value-row check and the direct change
---------------------------------------------------

A reader who had no part in rows Z4 and Z5 as built (commit 285ac65) was given the requirements, the plan and the change, and worked cases through ``ecmis value-rows`` and ``ecmis costs`` on copies of CI's build and of the main job's fits, with edited playback files and a small program that printed the report's cost section. The direct changes were recomputed by hand from the split characterisations and agreed with the cost rows. No ngspice, make or signoff run was part of the reading. The rows below are the faults found, and all four are fixed in this change.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Correlations were still printed as numbers that hold by construction. Any two arcs give +1 or -1, so SG13G2 nand2_2 printed "one group a stage: 2 arcs, correlation 1", and sky130 a21oi_1's 0.954 over six arcs of the main job came from three arcs of one group a stage at rule and fitted cost -1 against three arcs of rule cost 0.
     - medium
     - Each class takes its correlation over the arcs that test the rule only, three at least, and counts the arcs of one group a stage apart with how many have the rule's sign.
     - ``Costs.CorrelationOfEqualValuesIsUndefinedWithItsReason``, ``Report.OwnChecksInTheWholeReport``
   * - G2
     - ``value-rows`` did not compare the rows of a match with the table's. A second playback with one value row a table, or with every delay row taken out, passed.
     - medium
     - A match must hold as many value rows as the table for every quantity table and split, or the command fails.
     - ``ValueRows.RowsLostOnTheWayAreAFault``
   * - G3
     - A table that missed on a value row of the first playback was passed over without a word, so a table wrong in both files did not show.
     - low
     - Each such table is printed as "not judged" with its count of misses and its worst row.
     - ``ValueRows.OnlyTablesThatPassedBeforeAreJudged``
   * - G4
     - The direct change was compared with the rule's sign only, and arcs of rule cost 0 were never judged. sky130 a21oi_1 A2-Y/fall at tt_025C in the main job has a fitted cost of +0.97 and a direct change of +0.249 ps, -0.249 read as a cost, and nothing was listed.
     - low
     - The report also lists the arcs whose direct change disagrees with the fitted cost's sign.
     - ``Costs.DirectDisagreementJustEitherSideOfZero``, ``Report.OwnChecksInTheWholeReport``

Review of the when groups and the merged fingers
------------------------------------------------

A reader who had no part in the change (commits a282586 to 17ffdd9) was given the requirements, the plan and the diff. It read the code around the change and built the unit tests in a folder of its own, ran 96 of them (the groups tests, which call ``signoff extract``, and the session, playback and report tests were not run), and timed a made-up mux in OpenSTA 3.1.0 with a slow and a fast side state in both orders: the latest arrival through S took the slow state (0.20 ns) and the earliest the fast one (0.05 ns), where the library before the change gave 0.20 ns for both. No ngspice, Magic or signoff run was part of the reading. Rows R1 to R5, R7 and R8 are fixed in this change, and R6 stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The groups step merged shapes only for the fingers of one netlist line, while the new merge also joins parallel lines of one gate. ``ecmis_finger_test_apart.spice`` put A's two lines in groups 1 and 2, and the job then stopped because a finger of one device lay in the other group.
     - medium
     - The groups step joins the shapes of every line of one device into one unit and notes a device whose lines lie on several shapes. No cell of the release hits the case, because none has parallel lines of one gate on two shapes.
     - ``Sky130Groups.FingersOfOneDeviceShareUnit``, ``Sky130Groups.MirroredFingersRankOtherWay``
   * - R2
     - The finger key took the parameters in their written order and spelling, so ``w=0.65 l=0.15`` and ``L=150000u W=650000u`` were two devices, with no message.
     - low
     - Parameters are keyed by lower-case name and by value as a number.
     - ``Fingers.ParameterOrderAndSpellingDoNotSplitADevice``
   * - R3
     - The cost rows listed every finger, while the direction check probes one finger a device, so a miss of a fitted nand3_2 or nor2_8 would read "no DC sign run" for a device that had one.
     - low
     - The cost rows list the devices.
     - the main job's cost rows of nand3_2 and nor2_8 (``build/costs/sky130/CORNER.csv``, for instance ``X0 X5 X6`` for nand3_2 A-Y/fall), and ``CostRulesSky130.FingersMergeIntoDevices``
   * - R4
     - The merge had no test outside ``session_netlist``.
     - medium
     - A test runs ``cell_job`` and ``cell_session`` on a build folder with parallel lines and checks one row and one read-back a device. The pruning of direction probes, the fitted cost of a finger list and the playback split netlists of merged devices have no unit test of their own.
     - ``Fingers.CellJobAndSessionCarryOneRowAndOneReadBackADevice``
   * - R5
     - The OpenSTA test of the when groups had equal states, so it showed only that the file is read.
     - low
     - A slow and a fast state, in both orders, and the latest and earliest arrival through S.
     - ``Writer.OpenStaTimesTheWhenGroups``
   * - R6
     - The when groups carry no ``sdf_cond``. An SDF written by OpenSTA gives S three IOPATH lines without COND, and read back its earliest delay through S is the slowest state's. Writing ``sdf_cond`` by hand did not change that in the reader's run.
     - low
     - None yet: the SDF step is not built, and the row ``ecmis:models:sdf_and_timed_paths`` names the case.
     - ``signoff/pending``
   * - R7
     - No shape ranking test tied on all three keys, so the last tie rule was untested.
     - low
     - A full tie in both orders.
     - ``ShapeOrder.GateEdgeBeforePolyThenLowerGateThenTileOrder``
   * - R8
     - The manual still gave one parameter, one read-back and one DC probe a netlist line, and ``signoff/pending`` said the fingers did not merge.
     - low
     - Both are restated, and the manual gives the merge rule under Per-device length.
     - none needed

Changes made while fitting sky130 nand3_2, nor2_8 and mux2_1
-------------------------------------------------------------

Row K1 was found by a test that derives the rule cost of every arc of the three cells from their extracted netlists and layout groups and compares it with the value worked from the netlist. Rows K2 to K5 are the faults that one reader, who had no part in the change, found in it (commits 86c9db3 to 2b45607). The reader checked the stage walk against an evaluator of its own on every sensitised event of 342 combinational cells of both kits, 5,150 events with no disagreement, and wrote a failing test for each row. No ngspice, make or signoff run was part of the reading.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The derivation counted every switching stage that feeds the output. In mux2_1's S-X with A0 = 0 and A1 = 1, S itself turns the select network on, but the S inverter switches too and its output gates only devices that stay off or lead nowhere. S rise to X rise came out at -2 against -1 worked from the netlist, and S fall to X fall at -1 against 0.
     - medium
     - Walking back from the output, a switching stage counts only when its output gates a conducting device of a counted stage (refined in K2).
     - ``CostRulesSky130.Mux2EveryArc``, ``CostRulesSky130.Nand3EveryArc``, ``CostRulesSky130.Nor2EveryArc``
   * - K2
     - A stage whose output gates a conducting device still counts when that device is redundant. In Y = NOR(A, buf(A)) with A rising, Y falls through the device gated by A at once, but the walk kept both buffer stages and the parallel pair of both groups, cost 0 against -1. No cell of either kit has such a branch.
     - low
     - A stage counts only when holding its output at its level before the switch keeps a counted stage from reaching its level after. The counted stages are costed with the stages left out held at their level before.
     - ``CostRules.BufferedCopyBesideThePathDoesNotCount``
   * - K3
     - A pending ``ecmis:direction:`` row of nor2_8, whose direction check does not apply, was never called stale, because the gate skips an arc that the check did not judge (CI sweeps a subset of arcs).
     - low
     - Every direction row of a cell whose check does not apply is a fault of the gate.
     - ``Gate.DirectionRowOfACellWhereTheCheckDoesNotApplyFails``, ``Gate.DirectionRowOfACellWhereTheCheckAppliesIsJudgedByItsArc``
   * - K4
     - A checks folder of a cell that the kit does not hold stopped the report with "kit sky130 has no cell nand9_9", naming no path.
     - low
     - The cell is looked up before its files are read, and the error names the folder.
     - ``Report.CheckFolderOfACellNotInTheKitFails``
   * - K5
     - The report reads every folder under ``build/checks/KIT/CORNER``, not the fitted cells of the set. After ``make`` of the main set with an older build, ``make test`` in the same folder leaves nand3_2's older ``direction.json`` without ``applies``, and the report stops on it. Before the change the same folder was reported as a current result.
     - low
     - None yet. A clean build and CI are not affected, and the stop names the file. The row ``ecmis:weak:report_reads_every_checks_folder`` names the case.
     - ``signoff/pending``

Step noise at the slowest slews
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - SG13G2 a21oi_1 B1-Y/fall transition, tt_125C, 2507.4 ps, 300 fF: at 500 steps a window XN1's published sensitivity was 0.0615 against a settled 0.0246 ps/nm.
     - high
     - Sensitivity runs take 1000 steps a window, and since row L2 no coarser step than a fiftieth of the least nominal transition around the point.
     - ``CornerDifferences.*``, ``Sweeps.SensitivityWindowTakesTwiceThePairSteps``, the main job's corner rows
   * - L2
     - sky130 mux2_1 A1-X/rise transition, tt_125C, 1500 ps, 0.5 fF: a 3.08 ps step (window / 1000) on a 58.4 ps edge published 0.0224 ps/nm for X7 against a settled 0.0022.
     - low
     - The step is also at most the transition / 50.
     - ``Sweeps.SensitivityStepFollowsAFastTransition``, ``Sweeps.NominalTransitionTakesTheLeastCorner``, the main job's corner rows
