Skew model
==========

Design
------

A single-input Liberty arc assumes that one input switches while the others hold still. When two inputs switch the same way close together, the devices that are on at the same time share the edge, and the delay and output transition depend on the time between the two inputs. The skew model holds these values for every pair of inputs that make one output edge, together with their change under the length of each device.

A pair table belongs to two inputs (``first`` and ``second``, in the kit file's input order) that switch in the same direction, one output edge and one side state of the other inputs in which each input alone can switch the output. Its skew is t50(second) - t50(first), so a negative skew means that the second input leads. The table is given at one input slew (``slew_ps``, the middle slew of the kit's grid), the same for both inputs.

The tables run over the relative skew u and the load, with skew = u x scale. The scale depends on the load and on the half of the axis. For a series edge it is the input slew, because the edge waits for the later ramp whatever the load. For a parallel edge it is the larger of the input slew and the single-input delay of that half's causing input, because the later input stops mattering once the output has crossed its threshold, and that time grows with the load. sky130 a21oi_1's (A1, A2) falling pair at tt_025C reaches the single-input arc near 245 ps of skew at 6 fF and near 1,100 ps at 74 fF, about one delay in both cases, so an absolute skew axis needed 30 skews and 11 loads to interpolate and a relative one needs 14 and 5. The scale is tabulated at the searched loads and interpolated linearly in load, and a user finds u from the skew and the load before reading the tables.

The delay is taken from the causing input. Where either input alone would switch the output (parallel devices) the earlier input causes the edge, and where the edge needs both (series devices) the later input does. The causing input therefore swaps at zero skew, and the model names it for each half of the axis: ``causing.negative`` for skew < 0 and ``causing.positive`` for skew >= 0. A user adds the table's delay to the arrival time of that input. The transition is the output transition as in the library's own tables.

The relative skew axis starts at u = -3, -2, -1, -0.5, 0, 0.5, 1, 2 and 3 and is extended at each end, per load, in doubling steps under a count limit, until the pair's delay and transition both match the single-input arc of that end's causing input within the playback bound. The other input of the pair is then held at the level it has at that time. Each end of the axis therefore equals that single-input arc within the playback bound, and a skew beyond an end is timed by the single-input arc. The model itself covers only its axes.

A value of the model is its nominal table plus the fitted change. The nominal table holds the searched axes with points added where a straight line between two points misses the nominal run between them by more than 2.5% or 1 ps (two rounds), which is half the playback bound. The change is fitted on change axes of its own, because every point of it costs a run of every split. The change axes start as the searched axes (at least nine relative skews, and five loads of the kit's grid) and are refined where the fitted change of a 12% split misses its direct run at a cell centre, the centre test of the per-transistor sweep, with the same bound and caps. The fit is the two-layer fit of the per-transistor sensitivities, run over u in place of slew. Each device's own response comes from its own runs, and an interaction of the two group moves is fitted to what the group runs add beyond those responses. A device runs alone at -6 and +6% of the drawn length at every point, and a device whose runs move the table past the change floor (0.02 ps/nm of the move) at any point also runs at -4, -2, -1, +1, +2 and +4%.

The value at skew s and load c is found as follows.

1. The relative skew is u = s / scale(c), with the scale interpolated linearly in load from ``scale.negative_ps`` where s < 0 and from ``scale.positive_ps`` where s >= 0. A u closer to an end of the change skew axis than 1e-9 of the axis' span is taken as that end, so that a skew made from an end is not refused for rounding.
2. The nominal value is the ``nominal`` table interpolated bilinearly in u and c on the refined axes.
3. At the same u and c, every device's ``changes`` tables are interpolated bilinearly on the change axes. Each side of the device's response R(dL) is the monotone piecewise cubic (PCHIP) through the origin and that side's interpolated changes at ``steps_percent`` of the drawn length, and a device with the steps -6 and 6 only is a straight line on each side.
4. The change is the sum of R(dL) over the moved devices, with dL each device's move in nm. When every device moves with its group, each group by one amount, A x^2 + B y^2 + C x y is added, with x and y the moves of group 1 and group 2 in nm, A and B taken from the side of their own group's move and the five terms interpolated bilinearly. A move of one device has no interaction, and any other set of moves of several devices is refused.
5. The value is the nominal value plus the change.

A point outside either axis of either table, or a move past 6% of the drawn length, is refused and never extrapolated.

The candidate model is generated by ``ecmis skew KIT CELL CORNER`` from the pair sweep ``build/pairs/KIT/CORNER/CELL.json`` and written to ``build/pairs/KIT/CORNER/CELL.model.json``. ``ecmis pair-gate`` publishes it to ``build/skew/KIT/CORNER/CELL.json`` in the same format, without the tables that missed a check.

File fields
-----------

The file is JSON, and its ``generator`` field says which command wrote it and from which file. Tables are lists of rows along the skew axis, each row holding one value per load.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Field
     - Unit
     - Contents
   * - ``generator``
     -
     - ``ecmis skew`` and the pair sweep it read, with the note of ``ecmis pair-gate`` in the published file
   * - ``kit``, ``cell``, ``corner``
     -
     - the kit file's name, the cell's full name and the base corner
   * - ``units``
     -
     - the units below, by quantity
   * - ``skew``, ``relative_skew``, ``value``
     -
     - the definitions of the skew, the relative skew and a value, in words
   * - ``drawn_length_nm``
     - nm
     - the kit's drawn gate length
   * - ``slew_ps``
     - ps
     - the input slew of both inputs
   * - ``devices``
     -
     - every device of the characterised netlist with ``device``, ``type`` (``n`` or ``p``), ``gate`` and exposure ``group``
   * - ``tables``
     -
     - one entry per pair table, below
   * - ``left_out``
     -
     - one entry per pair that the model does not hold, below

Each entry of ``tables`` holds these fields.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Field
     - Unit
     - Contents
   * - ``name``
     -
     - the table's name, ``A1,B1-Y/fall@A2=1`` (no ``@`` part without other inputs)
   * - ``first``, ``second``
     -
     - the two inputs in declared order
   * - ``input_rise``
     -
     - true when both inputs rise
   * - ``output``, ``output_rise``
     -
     - the output and its edge
   * - ``side``
     -
     - the levels of the other inputs, ``A2=1 B1=0``
   * - ``causing.negative``, ``causing.positive``
     -
     - the input the delay is taken from at skew < 0 and at skew >= 0
   * - ``relative_skews``
     - 1
     - the change skew axis of the fit, increasing, with zero included
   * - ``loads_ff``
     - fF
     - the change load axis of the fit, increasing
   * - ``delay``, ``transition``
     -
     - the fit of each quantity on the change axes, below
   * - ``nominal``
     -
     - ``relative_skews``, ``loads_ff`` and the nominal ``delay`` and ``transition`` in ps on the refined axes, which start and end where the change axes do
   * - ``scale``
     -
     - ``loads_ff`` and the scale in ps per unit of u at each of them, ``negative_ps`` for u < 0 and ``positive_ps`` for u >= 0
   * - ``ends``
     -
     - the axis ends, one per end and load, below

``delay`` and ``transition`` have the layout of the fit file, and every table is relative skews x loads on the change axes.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Field
     - Unit
     - Contents
   * - ``nominal``
     - ps
     - the pair's nominal runs on the change axes, which a value does not use, because it takes its nominal from the table's ``nominal`` entry on the refined axes
   * - ``devices.DEVICE.steps_percent``
     - % of L0
     - the steps of the device's own runs, ascending: -6, -4, -2, -1, 1, 2, 4 and 6, or -6 and 6 for a device that is not stepped
   * - ``devices.DEVICE.changes``
     - ps
     - one table per step, the device's run less the nominal run
   * - ``devices.DEVICE.screened_out``
     -
     - true for a device that stayed within the change floor at every point, so it has the -6 and 6% runs only
   * - ``devices.DEVICE.sensitivity``
     - ps/nm
     - (R(+h) - R(-h)) / 2h, h = 1% of the drawn length
   * - ``devices.DEVICE.slope_longer``
     - ps/nm
     - R(+h) / h
   * - ``devices.DEVICE.slope_shorter``
     - ps/nm
     - -R(-h) / h
   * - ``interaction.a_longer``, ``interaction.a_shorter``
     - ps/nm^2
     - A where group 1 is longer and where it is shorter than drawn
   * - ``interaction.b_longer``, ``interaction.b_shorter``
     - ps/nm^2
     - B where group 2 is longer and where it is shorter than drawn
   * - ``interaction.c``
     - ps/nm^2
     - C
   * - ``residual``
     - ps
     - rms residual of the interaction over the six group splits and the four one-group runs

The stepped devices, the rounds of the centre test and the centre runs stay in the pair sweep, ``build/pairs/KIT/CORNER/CELL.json``, and are not part of the model.

Each entry of ``ends`` records how far one end of the axis had to go at one load and how close the pair came to the single-input arc there.

========================  ====  ============================================================
Field                     Unit  Contents
========================  ====  ============================================================
``positive``                    true for the positive end of the axis
``load_ff``               fF    the load
``skew_ps``               ps    the end of the axis at this load
``causing``                     the causing input at this end, whose single-input arc is matched
``doublings``                   the number of times the end was doubled
``pair_delay_ps``         ps    the pair's delay at the end
``single_delay_ps``       ps    the single-input arc's delay
``pair_transition_ps``    ps    the pair's output transition at the end
``single_transition_ps``  ps    the single-input arc's output transition
``converged``                   true when delay and transition both match within the playback bound
========================  ====  ============================================================

Each entry of ``left_out`` holds ``pair``, the table's name, and ``reason``, which gives the measured gap or the missed check.

A reader refuses the file, naming it, when any of the following holds.

- The file is missing or is not valid JSON, or a field is missing.
- The drawn length, the slew, a value of an axis, a table or an end is not a finite number, or a table does not match the sizes of its axes.
- The device list is empty, a table names a device that the list does not hold, or a device of the list has no runs in a table.
- A device's change tables do not match its steps, its steps are neither the eight steps (``screened_out`` false) nor -6 and 6 (``screened_out`` true), or its sensitivity or a side slope is not the one of its runs.
- A table does not name two inputs apart from its side state, its name is not the one its fields give, or a causing input of a half or of an end is neither ``first`` nor ``second``.
- An axis (change, refined or scale loads) has fewer than two points or does not increase, or the refined axes do not start and end where the change axes do.
- A scale value is not a positive number, the scale does not give one value a load, or its loads do not span the change loads.
- A table is given twice.

Checks
------

Two checks stand for the model in CI, because no timing tool of the flow reads it. Both write one row per comparison to ``build/checks/KIT/CORNER/CELL/``, with the table's name as the row's arc and the skew in the row's ``slew_ps`` field.

Playback (``ecmis playback``, ``playback.json``) drives the golden split netlists in ngspice with two ramps at skews and loads off both grids. The points are placed in u and load and turned into a skew by the model's own scale. The six written split corners and the held-out group splits (+3,-3), (-5,+5), (+5,+1) and (-3,+5)% run inside every interval of the change axes and at both ends of the skew axis. Every device alone at +4 and -4% runs at fewer points, on both halves of the axis, in the first and the last skew interval, at both ends of the axis, and at a middle and the last load interval. The delay is measured from the causing input that the model file names. No signoff check judges the model's nominal tables, so playback judges the model's whole value, interpolated from its own tables, against the simulated delay and transition. A value passes within 5% or 2 ps, the larger, and the predicted change within 10% of the simulated change or 0.02 ps per nm of the split's largest device move, the larger, so a model of zero sensitivities fails. Playback is an accuracy gate. The check as a whole never stands in ``signoff/pending``, while a table that misses it is left out of the published model and stands there by name.

The pair finite differences (``ecmis pair-differences``, ``pair_differences.json``) run every device alone at +1 and -1% of the drawn length at one off-grid point of every table. The central difference must agree with the interpolated sensitivity within 10% or 0.02 ps/nm, the larger.

Left-out tables
---------------

A pair whose axis end does not converge within the count of doublings is left out by the pair sweep, and ``ecmis skew`` carries it into ``left_out`` with its measured gap. A table that misses playback or the pair finite differences is left out by ``ecmis pair-gate`` and named in the published file's ``left_out`` with its worst row. Every left-out table stands in ``signoff/pending`` until it passes.
