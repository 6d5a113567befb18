Ecmis reference manual
======================

Design
------

Ecmis characterises standard cells whose gate poly is printed in two exposures. Each exposure prints its own population of gate lengths, so every transistor of a cell is placed in exposure group 1 or group 2, and the Liberty libraries that Ecmis writes give the two groups different lengths. The cells built now are sky130_fd_sc_hd a21oi_1, nand3_2, nor2_8 and mux2_1 with the mapping cells inv_1, buf_1 and nand2_1, and sg13g2_stdcell nand2_2 and a21oi_1 with the mapping cells inv_1 and buf_1, at the base corners tt_025C and tt_125C. Mapping cells are marked ``mapping = true`` in the kit files, because Yosys' ABC maps nothing without an inverter, a buffer and a gate of two inputs. sky130 a21oi_1, nand3_2, nor2_8 and mux2_1 and SG13G2 nand2_2 and a21oi_1 are fitted at both base corners: their per-transistor sensitivities are swept, fitted and checked. The same cells are paired: every two inputs that switch together are swept over skew and load, and the skew model that Ecmis writes for them is played back in ngspice.

A split moves the two groups in opposite directions by half of an offset d, given in percent of the kit's drawn length L0 (``drawn_length``, 0.15 um for sky130 and 0.13 um for SG13G2). The offset is the difference of the two group means, so at d = 12 each group moves by 6% of L0. The splits follow the two timing libraries G1L-G2S and G1S-G2L of Timing Yield-Aware Color Reassignment and Detailed Placement Perturbation for Double Patterning Lithography, slide 10, and each split of a base corner is a corner of its own.

=========  ===========  ===========  ===================
split      group 1      group 2      corner
=========  ===========  ===========  ===================
nominal    0            0            tt_025C
g1l_04     +2% of L0    -2% of L0    tt_025C_g1l_04
g1s_04     -2% of L0    +2% of L0    tt_025C_g1s_04
g1l_08     +4% of L0    -4% of L0    tt_025C_g1l_08
g1s_08     -4% of L0    +4% of L0    tt_025C_g1s_08
g1l_12     +6% of L0    -6% of L0    tt_025C_g1l_12
g1s_12     -6% of L0    +6% of L0    tt_025C_g1s_12
=========  ===========  ===========  ===================

Every cell has two colorings. In C12 the leftmost coloring unit of the cell is in group 1, and in C21 it is in group 2 (same document, slides 3 and 10). The groups file records C12. C21 is the same cell with the groups swapped, so C21 in split g1l_DD has the lengths of C12 in g1s_DD. The library of a split therefore takes its C21 tables from the runs of the mirror split, and C21 costs no further simulation. The mirror of nominal is nominal, so the two variants of the nominal library are equal.

Each of the seven corners of a kit and base corner is one Liberty file, ``build/lib/KIT/CORNER.lib``, with the library name ``ecmis_KIT__CORNER``. It holds every built cell twice, in C12 under the kit's name and in C21 as ``CELL_c21``. A file ``CORNER.missing`` beside it names every cell or arc that was left out, with the reason.

The characterised netlist of a sky130 cell is the one that ``signoff extract`` writes from the kit's layout, parasitic capacitors included. SG13G2 cells are characterised from the kit's SPICE netlist. Signoff simulates the same netlists through the golden netlists described below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - File
     - Written by
     - Contents
   * - ``build/models/sky130/ecmis_fets.spice``
     - ``ecmis devices``
     - sky130 FET copies with a length offset
   * - ``build/extracted/CELL.spice``
     - ``signoff extract``
     - sky130 characterised netlist
   * - ``build/groups/KIT/CELL.groups``
     - ``ecmis groups``
     - exposure group of every device
   * - ``build/char/KIT/CORNER/CELL/SPLIT.json``
     - ``ecmis characterise``
     - delay, transition and charge of every point of one split
   * - ``build/char/KIT/CORNER/CELL/summary.json``
     - ``ecmis characterise``
     - sessions, transients, cached splits, failed points, grid size, notes
   * - ``build/cache/KEY.json``
     - ``ecmis characterise``
     - results of one split block
   * - ``build/golden/CORNER/CELL.sp``, ``CELL_c21.sp``
     - ``ecmis golden``
     - netlists that signoff simulates
   * - ``build/lib/KIT/CORNER.lib``, ``CORNER.missing``
     - ``ecmis liberty``
     - the library and what it leaves out
   * - ``build/sweep/KIT/CORNER/CELL.json``
     - ``ecmis sweep``
     - per arc the group splits, the screening runs, the stepped devices' runs and the centre runs on the arc's change grid
   * - ``build/fit/KIT/CORNER/CELL.json``
     - ``ecmis fit``
     - per arc each device's own runs, sensitivity and side slopes, and the group interaction terms
   * - ``build/checks/KIT/CORNER/CELL/CHECK.json``
     - ``ecmis unseen``, ``differences``, ``direction``
     - the rows of one check of the fit
   * - ``build/sensitivities/KIT/CORNER/CELL.json``
     - ``ecmis gate``
     - the published sensitivity model, without the arcs that missed
   * - ``reports/KIT_CORNER.txt``
     - ``ecmis report``
     - the report of one kit and base corner

Exposure groups from the layout
-------------------------------

``ecmis groups`` reads the layout with Magic and pairs its devices with the characterised netlist. ``magic/groups.tcl`` runs in the cell's run folder (``build/run/groups/KIT/CELL``) on a copy of the layout, because Magic writes .ext files beside the layout it loads. The script checks every line of a .mag file first, since Magic skips a damaged line without a word, and it stops when a GDS file does not hold the cell. It extracts without coupling capacitance and writes ``cell.layout`` with the cell name, the unit in nm, the ports, every device with its position, length, width and terminals, and every gate and poly tile on Magic's internal grid. Ecmis stops the cell when Magic reports an error, creates a new cell, or leaves an .ext file beside the kit's layout.

Two tiles are connected when they overlap or share an edge. Tiles that meet only at a corner are not. A connected set of poly and gate tiles is one poly shape, printed in one exposure whatever its jogs and however many gates it forms. The corner point of each extracted device must lie in a gate region, and each gate region must belong to one device only. Shapes are ranked by their leftmost gate edge, then by their leftmost poly edge, then by their lowest gate. The gate edge comes first because the groups belong to the printed gates. A tie on it goes to the shape whose poly, contact pads included, reaches further left, which is the shape that a left-to-right sweep of the poly layer meets first. sky130 mux2_1 holds such a tie: the A1 pull-up shape and the a_505_21 shape both start their gates at 2.525 um, and the A1 shape, whose pad reaches 2.405 um, ranks first. A tie on both edges goes to the lower gate, and a tie on all three to the shape met first in Magic's tile list. ``shape_order`` in ``src/groups.cpp`` holds the rule, and the ``ShapeOrder`` tests give each tie in both orders.

Layout fingers are paired with netlist fingers by their connections, because internal net names differ between Magic and the kit netlist. A netlist device with ``ng``, ``nf`` or ``m`` counts as that many fingers, each of width w/ng (or w/nf). The port nets anchor the match by name, and the two sides must have the same ports. Classes of fingers start from polarity, model, width and length in nm, and are refined by the classes of the gate net, the unordered pair of source and drain nets, and the bulk net until they stop changing. A class with unequal counts on the two sides stops the cell with an error that lists the fingers of both sides. Where classes stay ambiguous, the leftmost layout finger of the smallest class is tried against each netlist candidate in turn. A candidate whose device already has a finger on the same shape is tried first, then the one with the closest source and drain area and perimeter. The search stops with an error after 2000 trials.

Shapes that hold fingers of one device are merged into one coloring unit, because fingers of one device share a group. The fingers of a netlist line with ``ng`` and the parallel lines of one gate (below, Per-device length) are both fingers of one device. Units are ranked in the order of their leftmost shapes, and rank k is group 1 in C12 when k is even and group 2 when k is odd. A device takes its unit's group. The groups file carries a note for a device whose fingers lie on several shapes (a line with ``ng``, or a line and its parallel lines), and for two neighbouring gates of one diffusion row that sit on different shapes but in the same group.

netgen then compares Magic's ``layout.spice`` with the transistors of the characterised netlist, its parasitic capacitors left out, using the PDK's netgen setup. The cell stops unless ``netgen.out`` says "Circuits match uniquely." and reports no property errors.

The groups file of SG13G2 nand2_2 in the current build reads as follows.

.. code-block:: text

   cell sg13g2_nand2_2
   columns device type gate_net gate_x_um unit rank group
   row XP1 p B 0.66 0 0 1
   row XP0 p A 1.69 1 1 2
   row XN1 n B 0.66 0 0 1
   row XN0 n A 1.69 1 1 2
   end

==========  ==================================================
Column      Contents
==========  ==================================================
device      device name in the characterised netlist
type        n or p
gate_net    gate net as the characterised netlist names it
gate_x_um   leftmost gate edge of the device's fingers, in um
unit        first poly shape of the device's coloring unit
rank        rank of the unit by leftmost gate edge
group       exposure group in C12
==========  ==================================================

The file starts with its ``cell`` line and ends with ``end``. Rows follow the ``columns`` line, a device appears once, the group must follow from the rank, and ``note`` lines hold free text. Any other line stops the reader with its line number.

Per-device length
-----------------

Every device of the session netlist gets its own parameter ``dl_NAME`` in metres (``dl_X0``, ``dl_XN1``). A split sets ``dl_NAME`` to its group's fraction times the kit's L0, so all devices of a group move by the same length.

A device is the set of parallel fingers of one gate. sky130's netlists write every finger as a line of its own (nand3_2 has 12 lines and 6 devices, nor2_8 32 lines and 4), while SG13G2's write one line with ``ng``. Lines with the same model, gate and bulk, the same two diffusion nets in either order, and the same parameters apart from the diffusion areas and perimeters are fingers of one device, whatever the order or spelling of the parameters. NAME is the device's first line in the netlist, every finger's length is ``{dl_NAME}``, and the sweeps, fits, playback and direction probes know the device by that name. ``src/fingers.cpp`` holds the rule. The groups step puts the shapes of one device's fingers in one coloring unit, and a finger whose groups row differs from its device's stops the cell.

sky130 (``length_mode = "xl"``) has binned FET models, so l itself cannot move. ``ecmis devices sky130 build/models/sky130`` writes ``ecmis_fets.spice`` with a copy of each FET subcircuit that the kit file names, ``sky130_fd_pr__nfet_01v8`` as ``ecmis_nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt`` as ``ecmis_pfet_01v8_hvt``. The copy takes one more parameter ``dl=0``, and every model card's ``xl = 0`` becomes ``xl = {dl}``, so the drawn l still selects the bin. The cards are renamed ``COPY__CARD`` because the kit's own cards stay loaded. A card with a nonzero xl or without xl, a subcircuit that already has dl, and a copy in which no device uses the cards are errors. An unchanged copy keeps its time stamp. In the session each device takes the copy as its model with ``dl={dl_NAME}``.

SG13G2 (``length_mode = "l"``) uses PSP, which has no length bins, so each device's l becomes ``{L0+dl_NAME}`` with L0 the device's own drawn l.

ngspice session
---------------

A session is one ngspice process that runs splits of one cell at one corner in ``build/run/KIT/CORNER/CELL``. It loads the models once and runs split after split in its control block. Each refinement round, the run of the seven splits and each round of window retries start a session of their own when any of their splits is not cached. The deck is written from ``decks/session.sp``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Contents
   * - ``{cell}``, ``{corner}``
     - the title line
   * - ``{models}``
     - the kit's ``models`` line with the corner's process
   * - ``{includes}``
     - the sky130 device copies and the kit's ``model_includes``
   * - ``{parameters}``
     - ``dl_NAME=0`` for every device
   * - ``{temp}``
     - the corner's temperature
   * - ``{options}``
     - ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` and abstol = 2 fF x VDD / 2 ns / 1000, the value that signoff's decks set
   * - ``{netlist}``
     - the session netlist with its length parameters
   * - ``{ports}``
     - the cell's ports, supply ports tied to ``vdd`` or ``0`` by the kit's ``[supplies]``
   * - ``{supplies}``, ``{inputs}``, ``{loads}``
     - ``vsupply`` at the corner's VDD, one ``vin_PIN`` PWL source per input, one ``cload_PIN`` per output
   * - ``{readbacks}``
     - ``vrbK rbK 0 dc {dl_NAME}`` for every device
   * - ``{control}``
     - the control text of every split that runs

The deck holds ``.option seed=1 noinit`` and ``set num_threads=1``. Ecmis writes ``.spiceinit`` with ``set num_threads=1``, ``set norefvalue``, ``set numdgt=10`` and the kit's ``spiceinit`` lines, and runs ``stdbuf -o0 -e0 ngspice -b`` with stdout and stderr on two pipes. The reader receives the two streams in no fixed order, so each stream is placed by markers of its own. ``echo`` writes the split and point markers to stdout, and ``shell sh mark.sh`` writes the split markers to stderr, so a stderr line is placed in its split but not in its point. A failed measurement is placed in its point by its stdout line ("meas ... failed!"), and its stderr companion ("Error: measure NAME") is accepted in the same split. The control text of one split is shown below for sky130 a21oi_1.

.. code-block:: text

   echo @@split g1l_12
   alterparam dl_X0 = -9e-09
   alterparam dl_X1 = 9e-09
   ...
   reset
   echo @@point A1r_Yf_A21_B10_s0_l0
   alter @vin_a1[pwl] = [ ... ]
   alter cload_y = ...
   tran STEP STOP 0 STEP
   meas tran d trig v(a1) ... targ v(y) ...
   meas tran t trig v(y) ... targ v(y) ...
   meas tran rb0 find v(rb0) at=0
   ...
   destroy all
   echo @@end A1r_Yf_A21_B10_s0_l0
   ...
   echo @@done g1l_12

ngspice hides several failures behind exit status 0, so every line of the output is judged. A read-back shows the length that the point actually ran with, which catches an ``alterparam`` that ngspice ignored and a ``reset`` that failed and left the old circuit running.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Output
     - Result
   * - every measurement once, every read-back equal to the split's ``dl_NAME`` within 1e-6 relative plus 1e-15 m
     - the point is accepted
   * - a read-back missing or different
     - the point gets no value
   * - "meas ... failed!" on stdout inside a point, or a measurement missing or repeated
     - the point gets no value and is run again in a longer window
   * - "Error: measure NAME" on stderr in a split, one for each failed measurement of the split
     - no further failure
   * - any other stderr line in a split
     - the split fails, and the splits after it run in a new session, because a failed ``reset`` leaves ngspice running the old circuit
   * - a stderr line before the first split
     - the first split fails, and the others run in a new session
   * - no ``@@done`` line, because ngspice stopped
     - the split fails, and the splits after it run in a new session
   * - ngspice exits with a non-zero status
     - the first split of the session fails, and the splits after it run in a new session
   * - "Note: Starting dynamic gmin stepping" directly followed on stderr by "Note: Dynamic gmin stepping completed"
     - no failure (a start without its completion is an ordinary stderr line)

A run may start a new session at most twice. Splits still waiting after that fail with "no session left after 2 restarts".

A split that finishes is cached in ``build/cache`` under the SHA-256 of a version string of these session rules, the ngspice version line, the ``.spiceinit`` lines and the content of every ``osdi`` file they load, the shared deck, the path and SHA-256 of every model file it reads (following ``.include`` and ``.lib FILE SECTION`` lines down), and the split's control text. A split that changes reruns alone. A failed split is never cached, and an unreadable cache file is deleted and its split run again.

Points that failed on a measurement run again after the splits, in a block ``SPLIT_window1`` whose time after the ramp start is four times longer, and then in ``SPLIT_window2`` at sixteen times. A point that still fails has no value, and its reason ends in "(window 2)".

Measurements
------------

The events come from each output's Liberty function in the kit file. Ecmis lists every change of one input that moves an output, for every level of the other inputs (the side state), ordered by input, output, input edge (rising first) and side state. The event ``A1r_Yf_A21_B10`` is A1 rising and Y falling with A2 at 1 and B1 at 0. Every event runs at every slew and load of the grid, as the point ``EVENT_sS_lL``.

The switching input holds its start level until 50 ps and then ramps linearly to the other rail in slew x ``slew_derate_from_library`` / (upper minus lower slew threshold), with the thresholds of the kit's Liberty header. Between its slew thresholds the ramp therefore takes the table's slew times the derate. The other inputs are held at 0 or VDD. The window ends at 50 ps plus the ramp plus 0.5 ns plus 60 ps per fF of load, and the time step is the window over 200.

==============  =============================================================================
Quantity        Definition
==============  =============================================================================
delay           input crossing its input threshold to output crossing its output threshold
transition      output between its lower and upper slew thresholds, divided by the slew derate
charge          integral of the switching input source's current over the whole window
capacitance     mean of abs(charge) / VDD over the events where the pin rises (or falls)
==============  =============================================================================

Thresholds are the header's percentages of VDD, taken for the edge in question. Charge is measured at one point per event, at the grid slew nearest 50 ps by ratio and at the smallest load. The capacitance of an edge needs the charge of every event of that edge, and is kept when another point of the event failed. ``rise_capacitance`` and ``fall_capacitance`` are written apart, and ``capacitance`` is their mean.

An arc is one input, one output and one output edge, and its side states give one table each. The library takes, at every point, the largest value over the side states, delay and transition apart, because no ``when`` condition is written and the arc must hold the slowest side state. The timing sense is ``positive_unate`` or ``negative_unate`` when every event of the pin pair agrees, and ``non_unate`` otherwise.

An arc with a point without a value, in any side state, is left out. An arc left out of a split or of its mirror is left out of both colorings of that library, so the two libraries of an offset lose it together. A split that failed, or an input without a capacitance in either split of an offset, leaves the cell out of both libraries of that offset in both colorings. A corner with no cell left gets no library. Each of these, and every arc left out, is written to ``CORNER.missing``.

Grid refinement
---------------

The grid starts from the kit. It is ``index_1`` and ``index_2`` of the first ``cell_rise`` or ``cell_fall`` table of the cell's first output in the kit's ``header_lib``, converted to seconds and farads. Before the splits run, each cell runs the nominal split on the grid, at the midpoint of every slew interval and every load interval, and at the centre of every grid cell, and the two 12% splits on the grid and at every centre. For the delay and transition of every event, the linear interpolation at each midpoint (the mean of the four corners at a centre) is compared with the direct run. An interval whose interpolation misses by more than 2.5% of the direct value or 1 ps, whichever is larger, is split at its midpoint. This is half of signoff's arc bound. At a centre that misses, the axis that bends more in the nominal runs along the axes is split, and both are split on a tie. Refinement runs at most four rounds, and a fifth round only checks the last grid. A note says whether the last check found every interval within the bound or how many intervals still miss it. A round that fails keeps the grid it started with and leaves a note.

The CI run of commit dacf917 ended with these grids (``reports/KIT_tt_025C.txt``).

=======  ========  ===============  ================
Kit      Cell      slews x loads    points a split
=======  ========  ===============  ================
sky130   a21oi_1   13 x 12          1560
sky130   inv_1     12 x 16          384
sky130   buf_1     9 x 7            126
sg13g2   nand2_2   13 x 11          572
sg13g2   inv_1     13 x 11          286
sg13g2   buf_1     10 x 10          200
=======  ========  ===============  ================

Liberty writer
--------------

``ecmis liberty`` reads the seven split files of every cell and writes one library per split, or per split given with ``--splits``. From the kit's ``header_lib`` it reads the units (time, voltage, current, pulling resistance, leakage power and capacitive load), the eight threshold percentages, ``slew_derate_from_library``, ``default_max_transition``, ``nom_process``, ``voltage_map``, the templates' index values and the cell's ``pg_pin`` groups. The parser passes over every ``values`` attribute without keeping it, so no table value of the kit is read. SG13G2's Liberty has no ``pg_pin`` groups, and the LEF macro's ``USE POWER`` and ``USE GROUND`` pins become ``primary_power`` and ``primary_ground``.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Written
     - Source
   * - units, thresholds, slew derate, ``default_max_transition``, ``nom_process``
     - the kit's header, unchanged
   * - ``nom_voltage``, ``nom_temperature``, ``operating_conditions`` named after the corner
     - the corner in the kit file
   * - ``voltage_map`` of every supply in use
     - 0 where the shipped map gives 0, else the corner's VDD
   * - ``lu_table_template`` ``ecmis_delay_SxL``
     - one per grid size, over ``input_net_transition`` and ``total_output_net_capacitance``
   * - ``area``
     - the LEF macro's ``SIZE``
   * - ``pg_pin``, ``related_power_pin``, ``related_ground_pin``
     - the shipped Liberty or the LEF
   * - input ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
     - the charge measurement
   * - output ``function``
     - the kit file
   * - ``max_capacitance``
     - the smallest last load over the output's tables
   * - combinational ``timing`` with ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
     - the slowest side state, on the refined grid
   * - for a ``non_unate`` arc, one more ``timing`` group a side state, with ``when`` and that state's own sense
     - the side state's own tables

An input whose arcs to an output are positive unate in one side state and negative unate in another, such as sky130 mux2_1's S, is written ``non_unate``. Its first ``timing`` group has no ``when`` and holds the slowest side state at each point, so a tool that reads no ``when`` still times the worst case. A ``timing`` group follows for each side state, in the order the events were run, with ``when`` built from the state (``A0=0 A1=1`` is ``"!A0&A1"``), the state's own ``timing_sense`` and the state's own tables. An input that is unate in every side state gets the first group only. The writer refuses a side state of a ``non_unate`` arc without a unate sense of its own, and a state whose rise and fall arcs disagree on it.

Values carry seven significant digits in the header's units. The writer refuses a cell without positive area, an input without positive capacitance, a table whose axes do not increase or that holds a value that is not finite, side states on different grids, an arc given twice, and rise and fall arcs that disagree on the timing sense.

Golden netlists
---------------

``ecmis golden KIT CELL CORNER`` writes ``build/golden/CORNER/CELL.sp`` and ``CELL_c21.sp`` for the base corner and each of its six split corners, and signoff simulates these files. The lengths come from the corner name alone, and the writer shares no code with the session's split assignment in ``src/splits.cpp``, so a fault in that assignment shows as a table that disagrees with signoff's run. At ``BASE_g1l_DD`` group 1 is at L0 (1 + DD/200) and group 2 at L0 (1 - DD/200), and ``g1s_DD`` is the reverse. The C21 file swaps the groups and names the subcircuit ``CELL_c21``. At the base corner the devices are unchanged. sky130 devices take the copy model with dl equal to the printed length minus L0, and SG13G2 devices take l equal to the printed length. The extracted parasitic capacitors stay in the netlist.

Per-transistor sensitivities
----------------------------

The split libraries are written from direct runs, so their tables carry no fit error. The sensitivities carry the analysis. For every arc and every point of its sensitivity grid, the change of delay and of output transition under a set of length moves is modelled in two layers. The first layer is each device's own response R(dL), taken from runs in which that device moves alone, with dL its length change in nm. The second layer is the interaction of the two exposure groups, fitted to what the runs that move whole groups add beyond the sum of their devices' own responses. A device is the set of parallel fingers of one gate in the characterised netlist (Per-device length), so the fingers of one device move together.

The published sensitivity of a device is the central difference (R(+h) - R(-h)) / 2h with h = 1% of L0, in ps/nm. For a stepped device (below) R(+h) and R(-h) are its direct runs at +1 and -1%, and for a screened-out device they lie on its straight line through the ±6% runs. The slope of each side at 1% is published beside it, R(+h) / h for the longer side and -R(-h) / h for the shorter side. Both are published because the length response of sky130's nfet bends within a nm of the drawn length (Findings, below), so the two sides of one device can differ many times over or disagree in sign (design review row X4).

Sweep
~~~~~

``ecmis sweep KIT CELL CORNER`` runs one arc table per written arc of the cell, or only the arcs named with ``--arc`` (``--arc A1-Y/rise``, repeated, in the order named). The side state of each arc is the one whose nominal delay is the largest at the most points of the library's grid (the first on a tie), because the library writes the largest value over the side states. Each arc starts on the library's refined grid, every slew and every load, and its change grid (below) refines it further. The library's refinement places slews where the delay bends, and the change often bends at the same places. SG13G2 nand2_2's fall transition at 504 fF moves -2.23 ps under a +4% move of XN0 at every library slew up to 952 ps and +2.34 ps at 2507 ps, so a grid of four slews (641 and 2507 ps neighbours) interpolated the change at 1387 ps as -0.13 ps against a simulated -1.14 ps.

Every device is first screened. It runs alone at -6 and +6% of L0 at five screening points of each arc table, the four corners and the middle point (index (n - 1) / 2 of each axis, taken once where it is a corner). A device whose runs move the delay or the transition at any screening point, at either sign, by more than the change floor is stepped in that arc and then runs at every step on the whole grid. The change floor is 0.02 ps/nm times the move, which is 0.18 ps on sky130 (9 nm) and 0.156 ps on SG13G2 (7.8 nm) at 6%. A device below the floor is screened out of that arc and keeps its screening runs only. The screening points stay where they were placed on the starting grid.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Split
     - Lengths
     - Runs at
   * - ``nominal``
     - every device at its drawn length
     - the whole grid, the screening points and every cell centre
   * - ``g1l_DD``, ``g1s_DD``
     - the six group splits of the libraries
     - the whole grid, and ``g1l_12`` and ``g1s_12`` at every cell centre as well
   * - ``group1_+6``, ``group1_-6``, ``group2_+6``, ``group2_-6``
     - one group at +6 or -6% of L0, the other group at its drawn length
     - the whole grid
   * - ``DEVICE_-6``, ``DEVICE_+6``
     - one device alone at -6 or +6% of L0
     - the screening points of every arc, and the whole grid of every arc in which the device is stepped
   * - ``DEVICE_-4``, ``DEVICE_-2``, ``DEVICE_-1``, ``DEVICE_+1``, ``DEVICE_+2``, ``DEVICE_+4``
     - one device alone at that step in percent of L0
     - the whole grid of every arc in which the device is stepped

The sweep runs in the session of the characterisation (same deck, options and read-backs) in ``build/run/KIT/CORNER/CELL/sweep``, with a largest time step of the point's window divided by 1000 (against the library runs' 200) or of the least nominal transition of the written state at the grid points around the point divided by 50, whichever is smaller, because the change of a 1% move, a few hundredths of a ps, must stand clear of the step noise at every grid point. At 500 steps a window the noise of the threshold crossings at the slowest slew outgrew it: SG13G2 a21oi_1 B1-Y/fall at tt_125C, 2507.4 ps and 300 fF published a transition sensitivity to XN1 of 0.0615 ps/nm against 0.0246 ps/nm at settled steps (design review row L1). Where the window is mostly the input ramp and the edge is fast, 1000 steps a window were still too coarse: sky130 mux2_1 A1-X/rise at tt_125C, 1500 ps and 0.5 fF published 0.0224 ps/nm for X7 against a settled 0.0022 ps/nm at a 3.08 ps step on a 58.4 ps transition (row L2). The pair runs keep 500 steps a window. The window of a sweep point ends three nominal edges (the largest absolute delay plus transition of the written state at the grid points around the point) and 50 ps after the input ramp, and never later than the characterisation's window, which suits the weakest cell at the largest load. At SG13G2 nand2_2's 504 fF and 2134 ps the characterisation's 34 ns window at 1000 steps put 0.26 ps of step noise on a transition change that is 0.00 ps at 4000 steps. The unseen-split and finite-difference runs take the same steps.

The nominal, the group splits and the one-group runs form the block ``groups``, and the splits of one device form a block of their own. Each split runs only at the points that it still lacks, so a point that an earlier stage or round ran (a former cell centre that became a grid point) is not run again. Blocks are packed in order into sessions of at most ``session_transients`` transients (a kit file setting), and a block that alone passes the count is an error. ``--sessions N`` lets up to N sessions run at once, each in a folder ``partK`` of its own. Points whose edge falls outside the window run again as in the characterisation, and a point that still has no value stops the sweep with its name, so no fit is made from a partial table. The command prints the arcs, the arc devices past the change floor, the transients behind the sweep (every point of every split, run or cached), the sessions, the transients run and the cached splits.

Change grid
~~~~~~~~~~~

The library's grid follows the nominal delay, but the change under a length move can also bend between its points (design review rows X6 and Z2). Each arc's grid is therefore refined on the change itself. The nominal, ``g1l_12`` and ``g1s_12`` splits run at the centre of every cell of the grid, in the sweep's own session with its edge windows and steps. The characterisation's centre runs are not reused, because they ran in other windows and at other steps.

A round fits the arc on its current grid and predicts the change of each 12% split at every centre, for delay and transition apart. The direct change is the split's centre run less the nominal centre run. The prediction misses when it differs from the direct change by more than half the change bound, max(10% of the simulated change, 0.02 ps/nm x 6% of L0) / 2. The misses are taken by how far past their allowance they are, the farthest first, and the slew interval and the load interval of each miss's cell are chosen for splitting while fewer than three intervals of that axis are chosen (``change_splits``). Once three intervals of one axis are chosen, a further miss adds only its interval of the other axis, so not every missed cell has both intervals split. Each chosen interval is split at its midpoint, and the nominal, the group splits, the one-group runs and the stepped devices run on the new grid points and the three centre splits at the new centres. At most two rounds split intervals (``change_rounds``), and a third round only checks the last grid. Each round leaves one of these notes in the arc's ``rounds``:

- "round N: every centre within half the change bound"
- "round N: centre rows past half the change bound: M; added S slews and L loads"
- "round 3: centre rows past half the change bound: M, and the count of rounds is spent"

An arc whose centres all passed keeps its grid and leaves the rounds, while the other arcs of the cell go on. The cap on intervals exists because sky130 a21oi_1's B1-Y/rise transition change has a ridge along a diagonal of slew and load, which no grid resolves (design review row D1). The ``g1l_12`` change jumps by about 0.9 ps between neighbouring grid points, for instance from -1.306 ps at 242 ps to -0.421 ps at 262 ps at 0.5 fF, and the jump moves to higher slews as the load grows. Without the cap the grid of that arc grew from 13 x 12 to 42 x 40 in two rounds and still missed at 93 centre rows.

Sweep file
~~~~~~~~~~

``build/sweep/KIT/CORNER/CELL.json`` is written by ``ecmis sweep`` in ps, fF and nm. It holds the kit, the cell, the corner, the units, ``drawn_length_nm``, the devices with their type, gate and group, every split with its moves in nm and its block, and one entry per arc. Tables are slews x loads.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Field of an arc
     - Contents
   * - ``input``, ``output``, ``output_rise``, ``side``
     - the arc and its written side state
   * - ``slews_ps``, ``loads_ff``
     - the arc's final grid
   * - ``stepped``
     - the devices past the change floor, in the sweep's device order
   * - ``rounds``
     - the notes of the change grid, one a round
   * - ``delay``, ``transition``
     - by split, the runs on the grid: the nominal, the group splits, the one-group runs and every step of each stepped device
   * - ``centre_delay``, ``centre_transition``
     - the nominal, ``g1l_12`` and ``g1s_12`` at the cell centres, (slews - 1) x (loads - 1)
   * - ``screening``
     - ``points`` (slew and load of each screening point), and ``delay`` and ``transition`` by split at each point, for the nominal and every device at -6 and +6%

The reader refuses a file in which an arc has fewer than two points on an axis, lacks a run of a group split, of a one-group run or of a step of a stepped device, lacks a centre run of one of the three centre splits, has a screening point off its grid or a screening run missing at any point, has a table off its axes' size, or holds a value that is not finite.

Fit
~~~

``ecmis fit KIT CELL CORNER`` reads the sweep and fits every arc at every point of its grid, for delay and transition apart.

A device's own response at a table point is 0 at the drawn length and passes through the device's own runs, each taken as the run less the nominal run at that point. Each side of the drawn length is its own monotone piecewise cubic (PCHIP) through the origin and that side's runs. Its slope is zero at a run where the runs turn and otherwise a weighted harmonic mean of the two neighbouring secants, so the curve stays between neighbouring runs and never overshoots. A stepped device has runs at 1, 2, 4 and 6% on each side. A screened-out device has one run a side and is a straight line through it. Its ±6% runs were made at the screening points only, so at every grid point its ±6% change is that of the nearest screening point, with the distance taken in grid indices scaled to the table (index / (n - 1) on each axis) and the first screening point taken on a tie (design review row D3).

The interaction is fitted to the residuals of the ten runs that move whole groups, the six group splits and the four one-group runs. The residual of a run is its direct change less the sum of its devices' own responses. At every table point the residuals are fitted by least squares (Eigen, column-pivoting QR) to A x^2 + B y^2 + C x y, with x the move of group 1 and y the move of group 2 in nm. A is ``a_longer`` where x > 0 and ``a_shorter`` where x < 0, and B is ``b_longer`` or ``b_shorter`` by the sign of y, so five terms are fitted. Runs that leave a term undetermined are an error. The rms of what the five terms leave of the residuals is written as ``residual``.

The predicted change of a set of moves is the sum of the moved devices' own responses, plus the interaction when the moves are a move of whole groups (every device moved with its group, each group by one amount, which may be zero). A move of one device gets no interaction, and any other set of moves of several devices is refused. A one-group run of a group that holds a single device is therefore predicted by that device's own response alone, although it enters the interaction's least squares (design review row D4). Off the grid each device's run tables are interpolated bilinearly in slew and load and the curve is built through the interpolated runs, and the five interaction terms are interpolated bilinearly as well. A move past ±6% of L0 or a point off the table is refused, so nothing is extrapolated. The predicted value of a check is a direct nominal run at the same point plus the predicted change, so the nominal tables between grid points never enter the judgement of the fit.

The fit file ``build/fit/KIT/CORNER/CELL.json`` holds the generator (``ecmis fit, from the per-transistor sweep``), the kit, the cell in full, the corner, the units, ``model`` and ``sensitivity`` (the two definitions above in words), ``drawn_length_nm``, the devices with their type, gate and group, and one entry per arc with its input, output, edge, side state, ``slews_ps`` and ``loads_ff``. ``delay`` and ``transition`` of an arc each hold these fields, every table slews x loads.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Field
     - Unit
     - Contents
   * - ``nominal``
     - ps
     - the nominal table
   * - ``devices.DEVICE.steps_percent``
     - % of L0
     - the steps of the device's own runs, ascending: -6, -4, -2, -1, 1, 2, 4 and 6, or -6 and 6 for a screened-out device
   * - ``devices.DEVICE.changes``
     - ps
     - one table per step, the run less the nominal run, for a screened-out device taken from the nearest screening point
   * - ``devices.DEVICE.screened_out``
     -
     - true when the device stayed within the change floor at every screening point
   * - ``devices.DEVICE.sensitivity``
     - ps/nm
     - (R(+h) - R(-h)) / 2h, h = 1% of L0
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
     - rms residual of the interaction over the ten group runs

The reader refuses a file, naming it, when it is missing or not valid JSON, a field is missing, it holds no device or no arc, an axis has fewer than two points, a table does not match the sizes of its axes, a value is not a finite number, a device is not in the device list or a device of the list has no runs, a device's change tables do not match its steps, its steps are neither the eight steps nor -6 and 6 (as ``screened_out`` says), or a sensitivity or side slope differs from the one of its runs. The command prints the arcs, the devices, the arc devices screened out and the largest rms interaction residual.

Unseen splits
~~~~~~~~~~~~~

``ecmis unseen KIT CELL CORNER`` runs splits that the fit never saw, at points between the points of each arc's final grid. The group splits move group 1 and group 2 by (+1, -1), (+3, -3), (+5, -5), (-5, +5), (+5, +1) and (-3, +5)% of the drawn length, and are predicted with the interaction. Every device alone moves by +3, -3, +5 and -5%, between its own runs, and is predicted by its own response. Each arc is run at four points, 40% of the way through a slew interval and 60% through a load interval, so that no point lies on a grid point or a cell centre: the last interval of both axes, the first slew interval with a middle load interval, a middle slew interval with the first load interval, and a middle slew interval with the last load interval (the middle interval is (n - 2) / 2). A point that two of these give is run once. Every point also runs at the nominal lengths. Only the arcs that the fit holds are run.

The check also judges the sweep's own centre runs of ``g1l_12`` and ``g1s_12`` at every cell centre of each arc's final grid, which the fit never takes in. Their rows carry the items ``g1l_12_centre`` and ``g1s_12_centre``, and their nominal value is the nominal centre run. The change grid stops after two rounds whatever it still misses, so an arc whose closing round leaves a centre past the change bound misses here, is left out of the published sensitivities and stands in ``signoff/pending`` by name (design review row E1).

Each point, split and quantity gives two rows in ``build/checks/KIT/CORNER/CELL/unseen.json``:

.. list-table::
   :header-rows: 1
   :widths: 10 25 25 40

   * - Kind
     - Measured
     - Model
     - Passes when the difference is at most
   * - value
     - the direct run, ps
     - nominal run + predicted change
     - 5% of the direct run or 2 ps, the larger
   * - change
     - direct run - nominal run, ps
     - predicted change, ps
     - 10% of the simulated change or 0.02 ps/nm times the split's largest move, the larger

The value bound is the requirement's. The change bound keeps a fit of zero sensitivities from passing on an arc whose change is smaller than 5% of its delay (design review row S1).

Finite differences
~~~~~~~~~~~~~~~~~~

``ecmis differences KIT CELL CORNER`` runs every device alone at +1 and -1% of the drawn length at one point of each arc table, 55% through a middle slew interval and 45% through a middle load interval. The central difference (D(+1%) - D(-1%)) / (2 x 1% of L0) is compared with the sensitivity interpolated bilinearly at the point, and the row passes when they agree within 10% of the difference or 0.02 ps/nm, the larger (``build/checks/KIT/CORNER/CELL/differences.json``). At a grid point the sensitivity of a stepped device is the same central difference of the sweep's own runs, so these rows test the sensitivity between grid points.

That difference carries the sweep's step noise, so the check also runs every arc at the slowest slew of its grid, at the smallest and at the largest load, with every device at +1 and -1%. These runs start at the sweep's own step and halve it, five runs of a point at most, until halving moves the central difference by less than a tenth of its bound. The published sensitivity at the grid point is compared with the finer difference of the first such pair within the same bound, and a device whose difference never settles fails with an allowance of 0, so that its row is the arc's worst. These rows have the kind ``corner`` and hold ``sweep_step_ps``, ``sweep_step_difference`` (the difference at the sweep's own step), ``reference_step_ps`` and ``converged``. Every other row of the check has the kind ``sensitivity``.

Findings of the first fits
~~~~~~~~~~~~~~~~~~~~~~~~~~

The length response of the sky130 FET copies bends at the drawn length. A DC run of ``ecmis_nfet_01v8`` (w = 0.65 um, l = 0.15 um, Vds = 1.8 V, tt, 25 C) gives a current slope of -0.34 uA/nm at Vgs = 0.9 V for dl below -0.3 nm and -0.042 uA/nm above -0.2 nm, and of -1.51 and -0.97 uA/nm at Vgs = 1.8 V. The threshold voltage bends at the same length. At Vgs = 0.9 V the bend sits at l + dl = 149.75 nm whatever the drawn length (at l = 0.16 um it moves to dl = -10.25 nm), and it moves with gate drive, from dl = -0.175 nm at 0.6 V to -0.65 nm at 1.8 V (l = 0.15 um, within 0.05 nm at 125 C). It shows only in the kit's bin for widths from 0.55 to 1 um: w = 0.42 and 1 um run straight through it. Most nfets of sky130_fd_sc_hd are 0.65 um wide. In sky130 a21oi_1 the delay of A2-Y/fall at 990 ps and 66 fF moves by 0.45 ps/nm with X5 shorter than drawn and 0.03 ps/nm with X5 longer. ``ecmis_pfet_01v8_hvt`` (w = 1 um) carries its largest current at dl = -3.5 nm and Vgs = -1.8 V, a smooth peak.

The earlier fits took each device as a dL + b dL^2 on each side of the drawn length, fitted by least squares to its runs at ±2 and ±6% together with the group splits. That form was replaced for three reasons. The shorter side's quadratic through -2 and -6% missed the bend, and for X0 of a21oi_1 it was 23% too large at -1.5 nm (design review row X1). The group splits' misfit moved the terms of devices that do not move an arc (row X3). A cubic through the three runs of one side, proposed under row X1, overshoots where the side turns. X0 in A1-Y/fall transition at 1372.6 ps and 65.78 fF changes by -0.029, +0.531 and +1.390 ps at -1, -2 and -6%, and such a cubic predicted +1.963 ps at -4% against +0.910 ps simulated (row Z1). A monotone piecewise cubic through the runs at 1, 2, 4 and 6% follows the bend and the turn without overshoot, and the group runs only fit the interaction.

NAND direction
--------------

In a NAND-type stack the output rises through one pull-up, driven by the switching input alone, and falls through pull-downs in series. The per-transistor fits must show what this implies. The rise delay moves with the length of the switching input's pull-up and hardly with the pull-up of any other input, and the fall delay moves less with the switching input's pull-down. Timing Yield-Aware Color Reassignment and Detailed Placement Perturbation for Double Patterning Lithography, slide 12, shows this for a NAND2. There the rise delay varies by about 10% with the switching input's pull-up and the fall delay by about 1%, and the rise through A1 is 97.30 ps or 97.26 ps when only the CD of A2's pull-up changes. ``ecmis direction`` judges the fit of one cell at one corner against these rules.

An input X is NAND-type for an output Y when Y is negative unate in X and another input Z is 1 in every side state in which X switches Y. X and Z are then ANDed inside the inversion, and Z is a partner of X. Both conditions are read from the output's Liberty function in the kit file, through the events that the session runs, so no list of cells or pins is kept.

=====================  ====================  ====================
Cell                   NAND-type inputs      partners
=====================  ====================  ====================
sky130 a21oi_1         A1, A2                A2, A1
sky130 nand3_2         A, B, C               the other two
sg13g2 nand2_2         A, B                  B, A
nor2_8, inv_1, buf_1   none
sky130 mux2_1          none
=====================  ====================  ====================

B1 of a21oi_1 is not NAND-type, because it switches Y with A1 and A2 at 0, 0 and at 0, 1 and at 1, 0. The rules do not apply to a cell without a NAND-type input, such as nor2_8 or mux2_1. Its check file is still written, so that the cell can pass through the gate and the report, but it holds no rows and states that the check does not apply (section Result).

The devices of an arc are found by gate net and type in the fit's device list, which carries the groups file's columns.

===================  ==============================================
Device set           Devices
===================  ==============================================
driving pull-up      every p device whose gate net is X
driving pull-down    every n device whose gate net is X
partner pull-up      every p device whose gate net is the partner Z
===================  ==============================================

Gate nets are compared without regard to case. Where a set holds several devices (fingers written as devices of their own), their slopes are summed before a rule is applied. A NAND-type input without a driving pull-up, a driving pull-down or a pull-up for each partner is an error.

Rules
~~~~~

The rules are applied on the delay tables only. The rise arc is X-Y/rise (table ``cell_rise``) and the fall arc is X-Y/fall (table ``cell_fall``). Each arc's change grid is refined on its own, so the rules are applied at every point (slew, load) that both arcs' grids hold, and two arcs that share no point are an error. The transition tables get no rows, because the documents state the rule for delays, and the fitted transition changes are judged by the unseen-split and finite-difference checks.

Each rule is judged on each side of the drawn length at moves of 1, 2, 4 and 6% of L0, the step of the sensitivity and the group moves of the written offsets. At a move m the figure of a device set is its secant slope s = R(m) / m, summed over the devices of the set, with m > 0 on the longer side and m < 0 on the shorter side. A verdict can therefore differ between sides and between steps (design review rows X4 and X5).

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Kind
     - Rule at one point, side and move
     - Bound
   * - order
     - abs(s) of the rise arc to the driving pull-up is larger than abs(s) of the fall arc to the driving pull-down. Magnitudes are compared because SG13G2's fall slopes can be negative. Equal magnitudes miss.
     - strictly larger
   * - other
     - abs(s) of the rise arc to each partner's pull-up is at most the bound. One row is written for each partner.
     - max(10% of abs(s) of the driving pull-up, 0.02 ps/nm)
   * - sign
     - Where the DC sign run expects a sign on this side for the driving pull-up (rise arc) or the driving pull-down (fall arc), s has that sign wherever abs(s) is above 0.02 ps/nm.
     - 0.02 ps/nm
   * -
     - A device set without an expected sign on a side gets no sign rows on that side. A note names it as not judged on that side, with the reason.
     -

The 10% of the other rule is the project's limit, and the documents' own case lies far inside it (0.04 ps of 97.30 ps). 0.02 ps/nm is the sensitivity floor of the requirements.

An input whose rise or fall arc the fit does not hold gets a note that names the missing arcs and says that the input is not judged, and it gets no rows. The CI sample sweeps A1-Y/rise, A1-Y/fall and B1-Y/rise of sky130 a21oi_1, so there A1 is judged and A2 is noted. A fit that holds both arcs of no NAND-type input is an error.

DC sign run
~~~~~~~~~~~

A longer channel usually conducts less and so slows the arc, and a positive slope is expected. SG13G2's nmos shows a reverse short-channel effect and conducts more when longer at low gate drive, so the expected sign of each device and side is measured rather than assumed. One ngspice run per cell and corner measures every device of the characterised netlist in ``BUILD/run/KIT/CORNER/CELL/direction``, which holds ``direction.sp``, ``.spiceinit`` and ``direction.log``.

The deck places six copies of each device, one for each gate drive and length step, and a device's other fingers get none. Each copy keeps the netlist line's model and parameters and takes its own length parameter, which ``session_netlist`` writes as in the session. sky130 copies use the FET copies of ``BUILD/models/sky130/ecmis_fets.spice`` with ``dl``, and SG13G2 copies get l = L0 + dl. The models line, the kit's includes and ``spiceinit`` lines, and the corner's process and temperature are those of the session. Each copy has its own drain source and one read-back source for its length parameter, and a single ``op`` is printed.

================  ===============================================
Bias              Value
================  ===============================================
abs(Vds)          VDD of the corner
abs(Vgs)          VDD/2 (half drive) and VDD (full drive)
source and bulk   ground for n devices, VDD for p devices
dL                -6%, 0 and +6% of the kit's ``drawn_length``
================  ===============================================

The expected sign of each side is taken at half drive, where the arc's input crosses its threshold. On the longer side it is + when abs(Id) at +6% is below abs(Id) at drawn length and - when it is above. On the shorter side it is + when abs(Id) at drawn length is below abs(Id) at -6% and - when it is above. Equal currents give that side no expected sign, and the reason names the side. The full-drive currents and the signs they would give are written to the notes for reference only. The sky130 hvt pfet shows why. At full drive its current at -6% lies below the one at drawn length, while at half drive it falls with length on both sides. The sign of a device set on a side is the common sign of its devices, and a set whose devices disagree or lack a sign there has none.

The run fails with an error when ngspice writes any line to stderr (a completed dynamic gmin stepping aside), exits with a nonzero status, stops before its end marker, or prints a value that is missing, repeated, unreadable or not finite. It also fails when a read-back differs from its length, when a device conducts no more at full drive than at half drive, when the groups give a type that the model's polarity in the kit file contradicts, and when the fit and the netlist hold different devices. sky130 without ``BUILD/models/sky130/ecmis_fets.spice`` is an error as well.

The run on the characterised netlists of sky130 a21oi_1 and SG13G2 nand2_2 measured the following currents, which every device of the same model and size repeats. The expected signs follow from the half-drive currents by the rule above.

.. list-table::
   :header-rows: 1
   :widths: 22 12 24 24 18

   * - Device
     - Corner
     - abs(Id) at half drive, uA
     - abs(Id) at full drive, uA
     - Expected sign, longer and shorter side
   * - sky130 nfet_01v8, w 0.65
     - tt_025C
     - 33.41, 29.69, 29.21
     - 311.8, 296.2, 288.4
     - \+, +
   * - sky130 pfet_01v8_hvt, w 1
     - tt_025C
     - 6.796, 3.620, 2.380
     - 131.0, 133.7, 129.2
     - \+, +
   * - sky130 nfet_01v8, w 0.65
     - tt_125C
     - 37.16, 33.73, 33.38
     - 272.3, 258.5, 251.4
     - \+, +
   * - sky130 pfet_01v8_hvt, w 1
     - tt_125C
     - 20.38, 14.64, 11.12
     - 136.6, 149.2, 143.8
     - \+, +
   * - SG13G2 sg13_lv_nmos, w 1.44u, ng 2
     - tt_025C
     - 30.00, 32.29, 35.12
     - 571.2, 563.2, 559.7
     - \-, -
   * - SG13G2 sg13_lv_pmos, w 2.24u, ng 2
     - tt_025C
     - 43.23, 37.74, 34.06
     - 526.8, 473.4, 433.5
     - \+, +
   * - SG13G2 sg13_lv_nmos, w 1.44u, ng 2
     - tt_125C
     - 47.79, 50.11, 52.81
     - 522.6, 514.3, 508.4
     - \-, -
   * - SG13G2 sg13_lv_pmos, w 2.24u, ng 2
     - tt_125C
     - 63.46, 55.04, 49.27
     - 512.8, 459.0, 418.0
     - \+, +

The values are given at dL of -6%, 0 and +6% (9 nm on sky130, 7.8 nm on SG13G2). Every device of the table therefore has an expected sign on both sides at both corners, and SG13G2's pull-downs are expected to have negative slopes (design review row T5). Note that the sky130 pfet's current at -6% relies on the binned model below its shortest bin, because the FET copy moves xl and keeps the drawn l.

Result
~~~~~~

``ecmis direction KIT CELL CORNER [--build DIR]`` reads ``BUILD/fit/KIT/CORNER/CELL.json`` (CELL in short, ``a21oi_1``) and the cell's characterised netlist, runs the DC sign run and writes ``BUILD/checks/KIT/CORNER/CELL/direction.json`` with the generator ``ecmis direction``. An earlier result is deleted first, so a failed run leaves none. The file holds ``applies``, which is true for a cell with a NAND-type input. Every row below has the common fields of a check row. The notes state the method (the steps and the half-drive rule), hold one line per device with its six currents and the expected sign of each side, and name every device set or input that is not judged.

.. list-table::
   :header-rows: 1
   :widths: 12 28 28 32

   * - Field
     - order
     - other
     - sign
   * - arc, table
     - X-Y/rise, ``cell_rise``
     - X-Y/rise, ``cell_rise``
     - X-Y/rise, ``cell_rise`` or X-Y/fall, ``cell_fall``
   * - item
     - pull-up devices ``over`` pull-down devices and the move (``X3 over X0 at +2%``)
     - ``partner Z:``, its pull-up devices and the move (``partner A2: X1 at -4%``)
     - the device set and the move (``X0 at -6%``)
   * - slew_ps, load_ff
     - the point
     - the point
     - the point
   * - measured
     - abs(s) of the fall arc to the pull-down, ps/nm
     - abs(s) of the rise arc to the partner's pull-up, ps/nm
     - s, signed, ps/nm
   * - model
     - abs(s) of the rise arc to the pull-up, ps/nm
     - abs(s) of the rise arc to the pull-up, ps/nm
     - the expected sign of the side, 1 or -1
   * - allowed
     - the value that model must exceed (equal to measured)
     - max(0.1 model, 0.02)
     - 0.02
   * - extra
     - ``step_percent``, ``rise_pull_up`` and ``fall_pull_down``, signed
     - ``step_percent``, ``rise_partner``, signed
     - ``step_percent``

``step_percent`` is the signed move in percent of L0 (+1 to +6 on the longer side, -1 to -6 on the shorter). For each NAND-type input the rows are written side by side (longer first), step by step (1, 2, 4, 6%) and point by point, and at each point in the order order, other (one per partner), rise sign and fall sign, a sign row only where that side has an expected sign. The command prints one line with the number of rows, the number that miss and the arcs they belong to, and the file. It exits with status 0 when rows miss, since misses are judged by the build's gate, and with a nonzero status on any error.

For a cell without a NAND-type input the command reads only the fit, to make sure that it exists and is about the cell, and runs no DC sign run. The file then holds the kit, cell and corner, no rows, ``applies`` false and one note. The note names the cell and says that the NAND direction is not judged because no input is NAND-type. The command prints that the check does not apply. Every reader of the file refuses a direction file without a boolean ``applies``, one that does not apply but holds rows or has no note, and one that applies but holds no rows.

A missing or garbled fit file, a fit of another kit, cell or corner, a fit that holds both arcs of no NAND-type input, a fit without the delay response of a device of a judged input, and a failed DC sign run are errors.

Gate of the own checks
----------------------

``ecmis gate`` publishes the sensitivity model. For each named cell it reads the fit, ``build/fit/KIT/CORNER/CELL.json``, and three check files, ``build/checks/KIT/CORNER/CELL/unseen.json``, ``differences.json`` and ``direction.json``, with CELL in short. It writes ``build/sensitivities/KIT/CORNER/CELL.json``, which holds the fit without every arc that missed the unseen-split check or the finite-difference check, and it judges every miss against ``signoff/pending``.

Only the sensitivity model is trimmed. The unseen-split and finite-difference checks judge the fitted change, while the split libraries are written from direct ngspice runs and judged by signoff, so a miss of the fit does not make a library table wrong. Every library therefore keeps every arc that its runs produced, and the planted pull-up fault is still caught in the 12% libraries. A NAND direction miss leaves the arc in the published model, because the direction rules come from the documents and give no accuracy figure.

The unseen-split check is an accuracy gate and never stands in the pending list as a check. Every missed arc of every check stands there by name, with its reason, until it passes.

An arc misses a check when any of its rows fails. Its worst row is the failing row farthest past its allowance, the largest \|model - measured\| / allowed, and of two rows equally far the first in the file. The relative error alone would rank first a row whose simulated change is close to zero. The worst row gives the figures that the published file and the gate's messages print, with its error \|model - measured\| / \|measured\| in percent.

Published sensitivities
~~~~~~~~~~~~~~~~~~~~~~~

The published file has the format of the fit file, with two fields changed or added.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Field
     - Contents
   * - ``generator``
     - ``ecmis gate, from the fit and its unseen-split and finite-difference check files``
   * - ``kit``, ``cell``, ``corner``
     - as in the fit, with the cell in full
   * - ``units``, ``model``, ``drawn_length_nm``, ``devices``
     - as in the fit
   * - ``arcs``
     - the fit's arcs that passed both checks, each with its axes and its ``delay`` and ``transition`` fields as in the fit file (``nominal``, ``devices``, ``interaction`` and ``residual``)
   * - ``left_out``
     - one entry per left-out arc, in arc order

Each ``left_out`` entry holds ``arc`` (``A1-Y/fall``) and ``missed``, which lists the worst row of each check that the arc missed.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Field
     - Contents
   * - ``check``
     - ``unseen`` or ``differences``
   * - ``table``
     - ``cell_rise``, ``cell_fall``, ``rise_transition`` or ``fall_transition``
   * - ``kind``, ``item``
     - the row's kind (``value``, ``change``, ``sensitivity``, ``corner``) and the split or device it is about
   * - ``slew_ps``, ``load_ff``
     - the point of the row
   * - ``measured``, ``model``, ``allowed``
     - in ps for the unseen splits and in ps/nm for the finite differences
   * - ``error_pct``
     - \|model - measured\| / \|measured\| in percent, null when the measured value is zero

A cell is published only when its fit, its unseen-split file and its finite-difference file read and agree. Every arc of the fit must have rows in both checks, and every row must be about an arc of the fit. A missing direction file is a fault but does not stop the publication. When a cell is not published, a published file of an earlier run is removed, so that no model stands that this run could not judge. When every arc missed, the file is written with an empty ``arcs`` list, so that the ``left_out`` list still gives the figures.

Pending rows
~~~~~~~~~~~~

Every missed arc stands in ``signoff/pending`` as one row, its key followed by its reason.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part of the key
     - Contents
   * - ``ecmis:CHECK:``
     - ``unseen``, ``differences`` or ``direction``
   * - KIT
     - the kit file's name (``sky130``, ``sg13g2``)
   * - CORNER
     - the base corner (``tt_025C``)
   * - CELL
     - the kit's full name (``sky130_fd_sc_hd__a21oi_1``)
   * - ARC
     - input, output and output edge as the check files name them (``A1-Y/fall``)

An example is ``ecmis:differences:sky130/tt_025C/sky130_fd_sc_hd__a21oi_1/A1-Y/fall`` followed by the reason.

``scripts/pending-rows.py BUILD signoff/pending`` writes these rows, and those of the pair checks, from the check files of a build in the gates' own wording and worst rows. It replaces every row of a check file that the build holds and keeps the others, so it is run on the main job's build, whose checks cover every arc and pair table. The gates judge the result. ``scripts/cut-sweep.py`` cuts one arc of a sweep file to a few of its grid points with every run and centre run there, which is how the cases under ``tests/cases/fits`` and ``tests/cases/change_grid`` were made from the build's sweeps.

Faults
~~~~~~

The gate fails on any of the following faults, prints each one on a line that begins with ``FAIL`` and exits with status 1. Without a fault it exits with status 0.

- A check file or the fit is missing, is not valid JSON, lacks a field, or is about another kit, corner or cell. A check file has no rows, holds another check, or has a row that names an arc the cell does not have. Only a direction file that does not apply may hold no rows.
- A direction file does not apply to a cell that has a NAND-type input by its function in the kit file, or applies to a cell that has none.
- A missed arc has no pending row, or its row gives no reason. The message gives the worst row, so that the row can be written from it.
- The published text would hold an arc that missed the unseen-split or finite-difference check, its ``left_out`` list does not name such an arc or names one that missed neither, it lacks an arc that passed, or it holds an arc that the fit does not hold.
- An arc of the fit has no row in the unseen-split or finite-difference check, or a row of either check is about an arc that the fit does not hold.
- A pending row of a gated cell at the gated kit and corner names an arc that its check judged and under which no row fails. The row must be removed. A row of an arc that the check has no rows of, such as an arc that the CI sample does not sweep, is not judged.
- A row puts the unseen-split check itself on the list. This is any row whose key holds ``unseen`` or ``predicted_change`` and is not a per-arc ``ecmis:unseen:`` row, for example ``ecmis:checks:unseen_split_prediction``.
- A row keyed ``ecmis:unseen:``, ``ecmis:differences:`` or ``ecmis:direction:`` does not parse, or a row is listed twice.

Rows of cells that are not named with ``--cells`` and rows of another corner are not judged. Before the faults the gate prints one line per cell and check with the rows, the failing rows, the missed arcs, for the unseen splits and the finite differences the worst \|error\| in percent over all rows, and the largest \|model - measured\| over all rows as a multiple of its allowance. No percent is printed for the direction check, because its rows compare two different sensitivities, and a direction check that does not apply is printed as such with its note. A row measured at zero makes the worst percent ``inf``. A line per cell then gives the arcs published and left out and the published file, or says that nothing was published.

Coloring cost rules
-------------------

Timing Yield-Aware Color Reassignment and Detailed Placement Perturbation for Double Patterning Lithography, slides 13 and 14, give each transistor a cost of -1 in group 1 and +1 in group 2 and combine the costs of the transistors that switch an arc by fixed rules. ``ecmis costs`` derives that cost for every fitted arc from the characterised netlist and the groups file, computes the same cost weighted by the fitted sensitivities, and writes both for each coloring to ``build/costs/KIT/CORNER.csv``. In coloring C21 the groups swap, so every cost changes sign.

The derivation works on the transistor netlist alone. The netlist is cut into stages, the channel-connected sets of transistors that share a drain or source net other than a supply. The input and side levels of the arc are applied before and after the switch, every stage's output is evaluated at switch level, and the stages whose output changes are taken in order from the input. Working back from the output, a switching stage counts only when holding its output at its level before the switch keeps a counted stage whose conducting devices it gates from reaching its level after the switch. The stages already left out are held as well. A stage that switches beside the arc's path therefore adds nothing. mux2_1's S inverter is such a stage in S-X with A0 = 0 and A1 = 1, because S itself turns the select network on there. The counted stages are costed with the stages left out still at their level before. In a NOR of A and a buffered copy of A, the output falls through the device gated by A as soon as A rises, and it is costed by that device alone. In each switching stage the conducting network after the switch (the pull-up for a rising output, the pull-down for a falling one) is reduced between the stage's output and the supply.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Topology
     - Cost
     - Slide 14 example
   * - one device
     - its own cost
     - NAND2 A1 to ZN rise through MP1: -1
   * - parallel devices of which one conducts
     - the conducting device alone, since a device that is off is not in the network
     - the NAND2 rise above, with MP2 off
   * - series devices
     - the mean over the places of the stack, where a device or a parallel set holds one place, so a stack of three devices is the mean of three
     - NAND2 A1 to ZN fall through MN1 and MN2: 0
   * - fingers (conducting devices in parallel with one gate) and other conducting branches in parallel
     - the mean over the branches, each weighing the same
     - none on the slide
   * - several stages
     - the sum over the stages
     - AND2 A1 to Z fall: -1 + -1 = -2, buffer A to Z rise: -1 + 1 = 0

A device of the kit netlist counts once, so SG13G2's fingers written as one device with ``ng=2`` have one cost. A network that does not reduce to one element through series and parallel steps, a floating or fighting net, and an arc that moves no output are errors.

The fitted cost of an arc takes the same conducting devices, each device once however many of its fingers the rule averages, because the fit moves a device's fingers together. For each stage it is the sum over the devices of a_i times the device's cost, divided by the sum of the absolute values of a_i, and the stages add. a_i is the device's delay sensitivity at the fit's middle slew and load (the grid points at index (n - 1) / 2 of each axis of the arc's change grid). It is the central difference at ±1% of L0, which is the mean of the longer and the shorter slope at 1%, so the rule takes neither side alone. A stage whose devices all have a zero sensitivity is an error. A rule misses an arc when the two costs differ in sign (their product is negative) or by more than 0.5.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Column
     - Contents
   * - ``cell``, ``coloring``
     - the cell in full, ``C12`` or ``C21``
   * - ``arc``, ``edge``, ``side``
     - input and output (``A1-Y``), the output edge, the written side state of the fit
   * - ``stages``
     - the number of switching stages
   * - ``rule_cost``, ``fitted_cost``
     - the two costs
   * - ``rule``
     - the rules that decided, ``single``, ``series``, ``fingers`` or ``parallel``, joined by ``+``, with ``stages`` where there are several
   * - ``devices``
     - the conducting devices, stages apart by ``|``
   * - ``kind``
     - ``both_groups`` where a stage's conducting devices lie in both groups, so that the arc tests the rule; ``one_group`` otherwise
   * - ``direct_ps``
     - the direct change in ps: the arc's delay at G1L-G2S (split ``g1l_08``) minus its delay at G1S-G2L (``g1s_08``), in the row's coloring
   * - ``fit_change_ps``
     - the fit's prediction of the same change in ps, from its two layers at the two splits' group moves

The direct change is read from the split characterisations ``build/char/KIT/CORNER/CELL/g1l_08.json`` and ``g1s_08.json``, which the two 8% libraries are written from, for the fit's event and side state, interpolated bilinearly at the fit's middle slew and load. No fit enters it. In C21 the two splits swap, so the C21 row holds the C12 change negated. A missing or failed split file, an event that the split does not hold or holds with a missing point, and a point off its grid are errors.

The report counts each arc and side state once, in coloring C12, because the C21 rows are the same rows negated. Where every stage's devices lie in one group, the rule gives ±1 a stage and the fitted cost has the same size whenever the stage's sensitivities share a sign, so those arcs agree in size by construction. Only the arcs with a stage of both groups test the rule. For all arcs and per class (rise and fall, one stage and several), the report therefore gives the Pearson correlation of the two costs over the arcs that test the rule, and counts the arcs of one group a stage apart with how many of them have the rule's sign. A correlation over fewer than three arcs, which two points would always give as +1 or -1, or over rule costs or fitted costs that are all equal, is printed as "undefined" with that reason, never as a number. The documents' 0.902 (slide 15, one timing path over 1,300 colorings) is quoted for comparison only, because the figure comparable to it is over colorings of a timed path. That step is not built yet and stands in ``signoff/pending`` as ``ecmis:checks:cost_correlation_paths``.

The report then lists every miss of coloring C12 with its rule and devices, and adds to each the DC sign notes of the NAND direction check on that arc's devices, because SG13G2's nmos conducts more when longer at low gate drive (design review row T5) and so can turn the sign of a pull-down's sensitivity. A cell whose direction check does not apply has no DC sign run, and the note of its direction file is given instead. Last, it gives each arc's rule cost, fitted cost, direct change and the fit's change, and lists the arcs whose direct change disagrees with the rule's sign and those whose direct change disagrees with the fitted cost's sign. A cost of +1 slows an arc when group 2 grows longer and group 1 shorter, while the direct change grows when group 1 grows longer. Read as a cost, the direct change therefore has the opposite sign, and it disagrees with a cost, of the rule or of the fit, when the cost's sign and the negated change are not the same. A direct change of exactly 0 disagrees with either sign. A cost of 0 has no sign and is not compared.

Two inputs switching together
-----------------------------

When two inputs of a gate switch the same way close together, the devices that are on at the same time share the output edge, and no single-input arc holds the result. Ecmis sweeps every such pair of the cells with pair sweeps (the fitted cells, at both base corners in the main set and sky130 a21oi_1 at tt_025C in the CI sample), fits per-device sensitivities over skew and load, and writes its own skew model, whose file is described in ``doc/skew_model.rst``. No timing tool of the flow reads that model, so it is judged by playback in ngspice.

Pairs
~~~~~

A pair is two inputs that switch in the same direction and make one output edge, at a side state of the other inputs in which each of the two can switch the output alone. The pairs are derived from the cell's function in the kit file. For each output, each two inputs in the kit's input order, both directions and every side state, the output must differ before and after both inputs switch, and each input must move the output at one level of the other at least. An XOR has no pair, because its output returns, and mux2_1's A0 and A1 with S fixed are no pair, because only one of them can move the output.

The skew is t50(second) - t50(first). The delay is measured from the causing input, the input after whose arrival the output moves when the two arrive in order. It is the earlier input where either input alone switches the output (parallel devices) and the later one where the edge needs both (series devices). It swaps at zero skew, so it is named for each half of the axis. sky130 a21oi_1 has six pairs.

==========================  ========  ======================  ======================
Pair                        Edge      Causing at skew < 0     Causing at skew >= 0
==========================  ========  ======================  ======================
``A1,A2-Y/fall@B1=0``       series    A1                      A2
``A1,A2-Y/rise@B1=0``       parallel  A2                      A1
``A1,B1-Y/fall@A2=1``       parallel  B1                      A1
``A1,B1-Y/rise@A2=1``       series    A1                      B1
``A2,B1-Y/fall@A1=1``       parallel  B1                      A2
``A2,B1-Y/rise@A1=1``       series    A2                      B1
==========================  ========  ======================  ======================

Pair sweep
~~~~~~~~~~

``ecmis pairs KIT CELL CORNER`` runs in the cell's session (``build/run/KIT/CORNER/CELL/pairs``) and needs the groups file and the netlist only, not the characterisation. ``--pair NAME``, repeated, runs only the named pairs. Both inputs ramp at the middle slew of the kit's grid, at five loads of the kit's grid (the first, the last and three between by index).

1. Each end's causing input switches alone at every load, with the other input at the level it has then, in a characterisation window. These runs give every load its nominal edge, which sets the windows below as in the per-transistor sweep, and the skew scale of each half.
2. The relative skew axis u = -3, -2, -1, -0.5, 0, 0.5, 1, 2, 3 runs at nominal lengths with the single-input arcs of both ends in edge windows. Where an end misses that arc by more than 5% or 2 ps in delay or transition at a load, the end is doubled, up to six times for each load and end. An end that still misses leaves the pair out of the model with its measured gap. The axes found here are the searched axes.
3. The nominal runs are refined twice: midpoints of every interval of both axes and the centres run, and the grid's ``find_gaps`` adds a point where a straight line misses the run by more than 2.5% or 1 ps. These are the refined axes of the nominal tables.
4. The change axes start as the searched axes. On every point of them the nominal, the six group splits, the four one-group runs and every device alone at -6 and +6% run, and the nominal, ``g1l_12`` and ``g1s_12`` run at every cell centre. A device whose -6 or +6% run moves the delay or the transition past the change floor at any point of the table is stepped and also runs at -4, -2, -1, +1, +2 and +4%. Pair tables need no screening points, because the ±6% runs cover every point.
5. The centre test of the per-transistor sweep refines the change axes, with the same bound and caps: at most three intervals of each axis a round, at most two rounds that split, and a third round that only checks. After each round the table's splits run on the new points and centres, and the change floor is judged again on the new axes. A device once stepped stays stepped. Each round leaves a note in the table's ``rounds``, which names the relative skews and loads that it added.

The skew of a point is u x scale. For a series edge the scale is the input slew. For a parallel edge it is the larger of the input slew and the single-input delay of that half's causing input at the load, because the later input stops mattering once the output has crossed its threshold. The pair sweep of sky130 a21oi_1 at tt_025C with an absolute axis in ps, run while this was built, needed 30 skews and 11 loads for ``A1,A2-Y/rise@B1=0``, whose knee moved from 245 ps at 6 fF to 1,100 ps at 74 fF, and 35,650 transients in all. With the relative axis the table needs 14 skews and 5 loads, and the cell 10,122 transients (design review row P1).

The window of a pair point ends three nominal edges and 50 ps after the later ramp, with 500 steps over the part of the window that a single-input point would have, so the step follows the edge and not the quiet time between the ramps. The nominal runs are dealt to the sessions in blocks of their own, and every other split runs in its device's block, or in ``groups``, under ``session_transients``. The command prints the tables, the pairs left out, the table devices stepped, the sessions, the transients run and the cached blocks.

The result is ``build/pairs/KIT/CORNER/CELL.json``, written by ``ecmis pairs`` in ps, fF and nm. It holds the kit, the cell, the corner, the units, ``drawn_length_nm``, ``slew_ps``, the devices, every split that a table may run, one entry per pair table and one per pair left out with its reason. Every table of a pair table entry is relative skews x loads.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Field of a pair table
     - Contents
   * - ``pair``
     - ``name``, ``first``, ``second``, ``input_rise``, ``output``, ``output_rise``, ``side`` (the levels of the other inputs) and ``causing`` (``negative`` and ``positive``)
   * - ``relative_skews``, ``loads_ff``
     - the change axes
   * - ``stepped``
     - the devices past the change floor on this table
   * - ``rounds``
     - the notes of the centre test, one a round
   * - ``delay``, ``transition``
     - by split, the runs on the change axes: the nominal, the group splits, the one-group runs, every device at -6 and +6%, and every step of each stepped device
   * - ``centre_delay``, ``centre_transition``
     - the nominal, ``g1l_12`` and ``g1s_12`` at the cell centres of the change axes
   * - ``ends``
     - the axis ends, as in the skew model
   * - ``nominal``
     - ``relative_skews``, ``loads_ff`` and the nominal ``delay`` and ``transition`` on the refined axes
   * - ``scale``
     - ``loads_ff``, ``negative_ps`` and ``positive_ps``, as in the skew model

The reader refuses a table with a run missing for one of its splits or a run of a split that is not its own, a stepped device that the sweep does not hold or that is given twice, a device past the change floor that is not stepped, change axes that pass the ends of the refined axes, centre tables that are not one value a cell of the change axes, an axis that has fewer than two points or does not increase, and a causing input that is not one of the pair's inputs.

Fit and model
~~~~~~~~~~~~~

``ecmis skew KIT CELL CORNER`` runs the two-layer fit of the per-transistor sweep at every point of every pair table, over u in place of slew and on the table's change axes, and writes the candidate model ``build/pairs/KIT/CORNER/CELL.model.json``. A device that is not stepped is a straight line on each side through its own -6 and +6% runs, which ran at every point, so no screening point is needed. A value of the model is its nominal table on the refined axes plus the fitted change on the change axes, each bilinear in u and load. A point off either axis and a move past ±6% of L0 are refused. The format and the value rule are given in ``doc/skew_model.rst``.

Playback
~~~~~~~~

``ecmis playback KIT CELL CORNER`` drives the golden netlist of each split in its own ngspice session, from ``golden_netlist_at``, which shares no code with the session's split assignment. The points are placed in u and load off both grids and turned into a skew by the model's scale. The causing input is read from the model file, never from the run. The bounds are those of the unseen splits.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Splits
     - Points of every table
   * - nominal, the six written split corners
     - inside every interval of the change skew axis (0.4 and 0.6 of the way in turn) and at both ends, at a load inside every interval of the change load axis
   * - held out: groups at (+3,-3), (-5,+5), (+5,+1) and (-3,+5)% of group 1 and group 2
     - the same
   * - every device alone at +4 and -4%, steps that a stepped device of the pair table also ran at the table's own points, so these rows are held out in skew and load but not in length
     - both ends, the first and last skew intervals and one interval in the middle of each half, at a load in the middle and in the last load interval, on the refined and change axes taken together

A device that moves alone is written by the golden writer as the only device of group 1, with every other device in group 2 at its drawn length. It is predicted by its own response, and the held-out group moves with the interaction. A screened-out device ran at -6 and +6% only, so its ±4% rows are held out in length as well.

=========  ===============================================================================================
Row        Passes when
=========  ===============================================================================================
value      \|model - simulated\| is within 5% of the simulated value or 2 ps, the larger
change     \|model change - simulated change\| is within 10% of the simulated change or 0.02 ps/nm of the split's largest device move, the larger, both against the golden nominal run
=========  ===============================================================================================

``ecmis pair-differences KIT CELL CORNER`` moves every device alone by +1 and -1% of the drawn length at one off-grid point of every pair table and compares the central difference with the interpolated sensitivity, within 10% or 0.02 ps/nm.

Pair gate
~~~~~~~~~

``ecmis pair-gate KIT CORNER --cells a,b`` reads the candidate model and both check files of every cell and publishes ``build/skew/KIT/CORNER/CELL.json`` without the tables that missed playback or the pair differences, each named in ``left_out`` with its worst row. A missed table must stand in ``signoff/pending`` as ``ecmis:playback:KIT/CORNER/CELL/PAIR`` or ``ecmis:pair_differences:KIT/CORNER/CELL/PAIR``, and a table the sweep left out as ``ecmis:skew_axis_ends:KIT/CORNER/CELL/PAIR``. The faults are those of the gate of the own checks, for pair tables, and any of them fails the make. A row of a pair that the build does not sweep is not judged, because the CI sample sweeps two of sky130 a21oi_1's six pairs, (A1, B1) rising and falling, a parallel and a series edge (``ecmis pairs --pair NAME``), while the main set sweeps them all.

The planted fault ``tests/faults/skew_lead_swapped.patch`` swaps, in the skew model writer, which input of each pair of sky130 a21oi_1 leads the skew, and leaves the causing inputs as they were. It is a ``[[fault]]`` of ``signoff/sky130.toml`` whose command, ``make fault-skew``, builds Ecmis in ``build/fault-cmake``, writes the model again with the patched writer, plays it back into ``build/fault-skew/playback.json`` (``ecmis playback --out``), and judges the value rows of that playback against the build's own with ``ecmis value-rows``. signoff runs the command once on a clean copy, where it must pass, and once on the patched copy, where it must fail and print "value rows passed before and miss now".

The fault is judged on value rows (5% or 2 ps), not on the pair gate, because a pair table whose change rows miss playback without the patch is left out of the published model and stands in ``signoff/pending`` already, so a miss of the gate would print with or without the patch (design review row Z5). ``ecmis value-rows BEFORE AFTER`` reads two playback files of one cell. It takes every table of BEFORE whose value rows all pass and finds its match in AFTER by the two inputs in either order, the output edge and the side state, so that ``A1,B1-Y/fall@A2=1`` matches ``B1,A1-Y/fall@A2=1``. The match passes when every value row passes, and misses otherwise. A miss prints "value rows passed before and miss now:" with the table, the name it has in AFTER and the worst row, as a multiple of its allowance. Each row is judged against the bound of the unseen splits, whatever allowance the file carries. A table of BEFORE with a value miss is not judged, and a line "not judged:" names it with its count of misses and its worst row. The command exits with status 1 on a miss and on each of these faults:

* no table of BEFORE passes on every value row, so there is nothing to judge,
* a table of BEFORE has no match in AFTER, or more than one,
* the match holds another count of value rows than the table for some quantity table and split, so that rows lost on the way cannot pass,
* the two files are of another check, kit, cell or corner.

A missing or garbled file is an error.

Commands
--------

``ecmis`` finds ``kits/``, ``decks/`` and ``magic/`` under ``ECMIS_ROOT`` or, when that is unset, under the source folder it was built from. Build files go to ``build/`` in the current folder unless ``--build DIR`` is given. A cell may be named in short (``a21oi_1``) or in full. An error prints one line and exits with status 1. ``ecmis`` alone or an unknown command prints the usage and exits with status 2.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Command
     - Arguments
     - Output
   * - ``kit``
     - KIT
     - the kit's cells, one a line
   * - ``devices``
     - KIT FOLDER
     - ``FOLDER/ecmis_fets.spice`` (sky130 only)
   * - ``groups``
     - KIT CELL NETLIST OUTFILE RUNFOLDER
     - the groups file, Magic and netgen files in RUNFOLDER, notes on stdout
   * - ``characterise``
     - KIT CELL CORNER [--splits a,b] [--grid-from SPLIT] [--sessions N] [--build DIR]
     - ``build/char/KIT/CORNER/CELL/SPLIT.json`` and ``summary.json``
   * - ``golden``
     - KIT CELL CORNER [--build DIR]
     - the 14 golden netlists of the cell
   * - ``liberty``
     - KIT CORNER --cells a,b [--splits a,b] [--build DIR]
     - ``build/lib/KIT/*.lib`` and ``*.missing`` of the listed splits
   * - ``rates``
     - KIT CELL CORNER [--build DIR] [--out FILE]
     - the session rates on stdout and in FILE, from runs in ``build/rates``
   * - ``sweep``
     - KIT CELL CORNER [--arc ARC]... [--sessions N] [--build DIR]
     - ``build/sweep/KIT/CORNER/CELL.json``
   * - ``fit``
     - KIT CELL CORNER [--build DIR]
     - ``build/fit/KIT/CORNER/CELL.json``
   * - ``unseen``, ``differences``
     - KIT CELL CORNER [--sessions N] [--build DIR]
     - ``build/checks/KIT/CORNER/CELL/unseen.json`` or ``differences.json``
   * - ``direction``
     - KIT CELL CORNER [--build DIR]
     - ``build/checks/KIT/CORNER/CELL/direction.json``
   * - ``gate``
     - KIT CORNER --cells a,b [--build DIR] [--pending FILE]
     - ``build/sensitivities/KIT/CORNER/CELL.json`` per cell, one line per cell and check, a ``FAIL`` line per fault, and the verdict; status 1 on any fault. The pending list is ``signoff/pending`` unless ``--pending`` names another
   * - ``pairs``
     - KIT CELL CORNER [--pair NAME]... [--sessions N] [--build DIR]
     - ``build/pairs/KIT/CORNER/CELL.json``
   * - ``skew``
     - KIT CELL CORNER [--build DIR]
     - ``build/pairs/KIT/CORNER/CELL.model.json``, the candidate skew model
   * - ``playback``, ``pair-differences``
     - KIT CELL CORNER [--sessions N] [--build DIR]; playback also takes [--out FILE]
     - ``build/checks/KIT/CORNER/CELL/playback.json`` or ``pair_differences.json``; the playback goes to FILE where ``--out`` names one
   * - ``value-rows``
     - BEFORE AFTER, two playback files of one cell
     - one line per table judged and per fault; status 1 on a value miss or a fault
   * - ``pair-gate``
     - KIT CORNER --cells a,b [--build DIR] [--pending FILE]
     - ``build/skew/KIT/CORNER/CELL.json`` per cell, the lines and faults as for ``gate``; status 1 on any fault
   * - ``report``
     - --kits a,b --corners c [--build DIR] [--out DIR]
     - ``DIR/KIT_CORNER.txt``, by default under ``reports/``
   * - ``help``
     -
     - the usage

Make targets
------------

The Makefile has one target for every job of a kit, cell and base corner, so ``make -j$(nproc)`` fills the cores with one ngspice thread each. Every ``ecmis`` command is given ``--build $(BUILD)``. ``JOBS`` sets the parallelism of make, of the CMake build, of ``ctest`` and of signoff (default ``nproc``).

Two sets of cells are built. The main set is built by ``make``, and the CI sample by ``make test``, because the main set does not fit CI's 20 minutes on this 8-core machine. The make variable ``SET`` holds ``main``, or ``sample`` when ``test`` is a goal, and ``make cells`` prints the sets. The sample keeps the fitted sky130 a21oi_1 at tt_025C. At tt_125C it keeps inv_1, the sample that the issue names, with buf_1 and the two-input gate, because ABC maps nothing without an inverter, a buffer and a gate of two inputs.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Kit and corner
     - Main set
     - CI sample
   * - sky130 tt_025C
     - a21oi_1, nand3_2, nor2_8, mux2_1, inv_1, buf_1, nand2_1; fitted: a21oi_1, nand3_2, nor2_8, mux2_1
     - a21oi_1, inv_1, buf_1, nand2_1; fitted: a21oi_1
   * - sky130 tt_125C
     - a21oi_1, nand3_2, nor2_8, mux2_1, inv_1, buf_1, nand2_1; fitted: a21oi_1, nand3_2, nor2_8, mux2_1
     - inv_1, buf_1, nand2_1
   * - sg13g2 tt_025C
     - nand2_2, a21oi_1, inv_1, buf_1; fitted: nand2_2, a21oi_1
     - nand2_2, inv_1, buf_1
   * - sg13g2 tt_125C
     - nand2_2, a21oi_1, inv_1, buf_1; fitted: nand2_2, a21oi_1
     - nand2_2, inv_1, buf_1

A fitted cell gets a per-transistor sweep, a fit and the three own checks at its corner, and each corner with fitted cells gets ``build/costs/KIT/CORNER.csv`` (target ``costs``). The main set fits the same cells at both base corners. The CI sample fits sky130 a21oi_1 at tt_025C only, because its characterisation and sweep at tt_125C would take CI past 20 minutes (``doc/budget.rst``). There it sweeps three of the cell's arcs, given to ``ecmis sweep`` with ``--arc``: A1-Y/rise and A1-Y/fall, the rise and fall of the NAND-type input A1, so that the direction check has an input to judge, and B1-Y/rise, which the planted pull-up fault acts on. The main set sweeps every arc. The arc list of each fitted cell is kept in ``build/sets/sweep_KIT_CORNER_CELL.arcs``, which is written only when the list changes, so that the sweep runs again when ``make`` follows ``make test`` in one build folder, or the reverse. The paired cells are the fitted ones, and each gets a pair sweep, a candidate skew model, playback and the pair differences, and each corner with paired cells a pair gate (target ``pairs``). The CI sample pairs sky130 a21oi_1 at tt_025C only (design review row P4).

The cell list of each kit and corner is kept in ``build/sets/KIT_CORNER.cells``, which is written only when the list changes. Every library depends on it, so a library is written again when ``make`` follows ``make test`` in one build folder, or the reverse.

The jobs of one cell at one corner are shown below. CELL is the short name (``a21oi_1``), and every sky130 job that runs ngspice also reads the extracted netlist and the device copies.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Command
     - Reads
     - Writes
   * - ``characterise``
     - the groups file, the netlist, ``kits/KIT.toml``, ``decks/session.sp``
     - ``build/char/KIT/CORNER/CELL/summary.json`` and the split files
   * - ``golden``
     - the groups file
     - ``build/golden/CORNER/*.sp``
   * - ``sweep`` (fitted)
     - ``summary.json`` and ``nominal.json`` of the cell, the arc list ``build/sets/sweep_KIT_CORNER_CELL.arcs``, the groups file, the netlist, ``kits/KIT.toml``, ``decks/session.sp``
     - ``build/sweep/KIT/CORNER/CELL.json``
   * - ``fit`` (fitted)
     - the sweep
     - ``build/fit/KIT/CORNER/CELL.json``
   * - ``unseen``, ``differences``, ``direction`` (fitted)
     - the fit, the characterisation, the netlist, ``kits/KIT.toml``, ``decks/session.sp``
     - ``build/checks/KIT/CORNER/CELL/CHECK.json``
   * - ``liberty``, one job per kit and corner
     - the characterisation and golden netlists of every cell of the set
     - the seven libraries of the corner under ``build/lib/KIT/``
   * - ``pairs``, ``skew``, ``playback``, ``pair-differences`` (paired)
     - the groups file, the netlist, ``kits/KIT.toml``, ``decks/session.sp``; then the pair sweep, then the candidate model
     - ``build/pairs/KIT/CORNER/CELL.json``, ``CELL.model.json``, ``build/checks/KIT/CORNER/CELL/playback.json`` and ``pair_differences.json``
   * - ``pair-gate``, one job per kit and corner with a paired cell
     - the candidate models and both pair checks of every paired cell, ``signoff/pending``
     - ``build/skew/KIT/CORNER/CELL.json``; a miss not listed in ``signoff/pending`` fails the make
   * - ``gate``, one job per kit and corner with a fitted cell
     - the libraries, the three check files of every fitted cell, ``signoff/pending``
     - ``build/sensitivities/KIT/CORNER/CELL.json``; a miss not listed in ``signoff/pending`` fails the make

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Target
     - Action
   * - ``all``
     - the default, the same as ``report``
   * - ``deps``
     - runs ``scripts/install-deps.sh``, which installs missing Debian packages and fails when ngspice, Magic, netgen, OpenSTA, Yosys, signoff or ``$PDK_ROOT`` is absent
   * - ``ecmis``
     - builds ``build/cmake/ecmis`` in Release mode
   * - ``libraries``
     - groups, device copies, characterisation, golden netlists and all 28 libraries
   * - ``fits``, ``checks``
     - the fits, or the three check files, of every fitted cell
   * - ``gate``
     - ``ecmis gate`` for every kit and corner with a fitted cell and ``ecmis pair-gate`` for every one with a paired cell
   * - ``pairs``
     - the pair sweeps, skew models, playback and pair differences of every paired cell, and their pair gates
   * - ``cells``
     - prints the cells and fitted cells of each kit and corner in the current set
   * - ``signoff``
     - ``signoff run -D set=SET`` on the four configurations, printed to ``build/signoff-NAME.txt``, and fails when a run exits non-zero or when ``BUILD`` is not ``build``
   * - ``yosys-map``
     - the Yosys mapping check on all 28 libraries
   * - ``report``
     - ``signoff``, ``yosys-map`` and ``gate``, then ``ecmis report`` for both kits at both base corners, which prints the check histograms, then prints ``signoff/pending`` and fails when a pending row names signoff's ``reference`` or ``arcs`` check
   * - ``unit``
     - the unit tests, ``scripts.listed_and_map`` and ``scripts.cell_sets`` with ``ctest``
   * - ``test``
     - ``unit`` and the steps of ``report`` on the CI sample
   * - ``fault-pullup``
     - the planted pull-up fault's build, run by signoff in a patched copy of the project
   * - ``fault-skew``
     - the planted skew fault's command: the skew model of sky130 a21oi_1 at tt_025C written again and played back, and its value rows judged against the build's playback
   * - ``clean``
     - removes ``build/``

Sign-off
--------

There is one signoff configuration of kind ``models`` for each kit and base corner. Each lists the seven corners of its base corner with their one library, and ``netlist = "build/golden/{corner}/{cell}.sp"``. signoff judges every listed cell at every corner of a configuration, so the hot corner has configurations of its own. The sky130 configurations include the device copies. Ecmis writes no runner, parser or judge for what signoff checks.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 32

   * - File
     - Name
     - Kit
     - Corners
   * - ``signoff/sky130.toml``
     - ``sky130``
     - ``sky130hd``
     - tt_025C and its splits
   * - ``signoff/sky130_tt_125C.toml``
     - ``sky130_tt_125C``
     - ``sky130hd``
     - tt_125C and its splits
   * - ``signoff/sg13g2.toml``
     - ``sg13g2``
     - ``ihp-sg13g2``
     - tt_025C and its splits
   * - ``signoff/sg13g2_tt_125C.toml``
     - ``sg13g2_tt_125C``
     - ``ihp-sg13g2``
     - tt_125C and its splits

signoff runs whole on what a command built, so a configuration must list exactly the cells of that build. Each configuration therefore takes its ``[library]`` cells, both colorings of each, from ``signoff/cells/NAME.SET.toml`` with ``include = "signoff/cells/NAME.$set.toml"``. The entry ``set`` of its ``[vars]`` is ``main``, and the Makefile passes ``-D set=$(SET)``. ``scripts.cell_sets`` compares every cell file with ``make cells`` in both sets. signoff writes its report to ``build/signoff/NAME/``.

signoff reads every library with OpenSTA and Yosys and runs each cell's logic. Its arcs check simulates the golden netlists in ngspice and requires every delay and slew table to be within 5% or 2 ps of its run at a grid point, at a point between grid points and at any sharp bend, for the slowest side state. Pin capacitance, taken as charge over swing, must be within a factor of 1.35. Its reference check bounds the median error of delays and slews against the kit's tables of the same corner at 10% for an extracted netlist (sky130) and 25% for a plain one (SG13G2), and the split corners are held to the same bound. These bounds are signoff's own (``signoff help models`` and ``signoff help limits``). The last line of a run is its verdict, and only ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that all that failed stands in ``signoff/pending``.

Neither kit ships a table within 2 C of 125 C (sky130's nearest typical table is tt_100C_1v80), so at tt_125C the reference check has nothing to compare. For each of the seven corners signoff then prints that it "was not compared: the kit ships none of its cells at tt, 1.8 V, 125 C" (1.2 V for SG13G2), ends with "no table was compared with the kit's", and marks the reference check N/A. Only the arcs check, which runs ngspice directly, judges the tables at the hot corner.

The planted fault ``tests/faults/pullup_other_group.patch`` stands in ``signoff/sky130.toml`` only. It puts the pull-up that B1 drives in sky130 a21oi_1 into the other group, in the session's split assignment only. signoff applies it in a copy of the project and runs ``make fault-pullup SET=$set``, which characterises only the g1l_12 and g1s_12 splits of a21oi_1 and writes only the two 12% sky130 libraries of tt_025C. The fault must fail ``arcs:sky130_fd_sc_hd__a21oi_1/tt_025C_g1l_12/delay/B1-Y/rise``.

``signoff/pending`` holds one row per open item with its reason. Rows keyed by a configuration's name are judged by signoff under that configuration, and none stands now. Rows keyed ``ecmis:`` are the project's own. A delay, slew or median that signoff judges is never pending, and both ``make`` and ``make test`` enforce this.

``yosys/map.sh`` maps ``yosys/small.v`` (``y = ~((a & b) | c)`` and ``z = (a ^ d) | ~(b & c)``) with each library through ``synth``, ``abc -liberty`` and ``stat``. A library fails when Yosys stops, when an internal gate is left, or when no library cell is used. ``scripts/listed.sh`` then requires that the check gave one result per library, that every failing library stands in ``signoff/pending`` as ``ecmis:yosys:PATH``, and that every such row still fails. No such row stands, so a library that does not map fails the make. Every sky130 library carries nand2_1, because ABC stopped on an assertion (``Nf_ManCutMatch``) when a21oi_1, inv_1 and buf_1 were the only cells. In a build of the CI sample all 28 libraries map, the seven sky130 tt_025C libraries with 26 cells each and the other 21 with 32 each. ``scripts.listed_and_map`` holds a made-up library of an inverter and a buffer, which must fail, and the same library with a two-input NAND, which must map.

Reports
-------

``ecmis report`` writes ``reports/KIT_CORNER.txt`` for each kit and base corner. Its second line is the run id, which holds the UTC time, the short commit (with ``+changes`` for a tree with changes) and the first 12 hex digits of the SHA-256 of ``kits/KIT.toml``, ``signoff/KIT.toml`` and ``decks/session.sp``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Section
     - Contents
   * - Built
     - cells, corners, libraries written out of seven, and every line of the ``.missing`` files
   * - Cell jobs
     - per cell the sessions, splits, points a split, transients run, transients behind the tables, cached blocks, failed points, grid and wall time, then the refinement notes
   * - Against the kit's tables
     - from signoff's ``models/reference.CORNER.csv``, per corner and arc class the entries, median and worst error, a histogram in bins of 0-2, 2-5, 5-10, 10-25, 25-50 and above 50%, and the five worst entries
   * - Own checks of the fitted cells
     - the check files read, with their generator and row count, then each swept arc's grid, stepped devices and rounds of the change grid, then three histograms of \|model - measured\| / \|measured\| by arc class (the unseen-split prediction, kind ``value``, the unseen-split predicted change, kind ``change``, and the finite differences, kind ``sensitivity``), each with its row counts, median and worst, then the rows passed and missed of each direction rule per cell, NAND-type input and step, with one line below the table for each cell whose direction check does not apply, then every failing row with its cell, check, arc, table, kind, item, slew, load, measured value, model value and allowed difference
   * - Cost rules against the fitted sensitivities
     - the file read, the correlation of the rule's and the fitted cost over each arc once, by kind and per class, the documents' figure, every miss of coloring C12, and each arc's direct change between the 8% splits with the arcs whose sign disagrees with the rule's (section Coloring cost rules)
   * - signoff
     - the verdict from ``build/signoff-NAME.txt``, the checks not run, the failing items and the planted faults; for a fault caught by what its command printed, the lines of ``build/signoff/NAME/faults/FAULT/command.log`` that hold it, so the skew fault's value miss is named with its table and worst row

The own-checks section follows the comparison with the kit's tables and comes before the signoff verdict. It reads every cell folder under ``build/checks/KIT/CORNER``, and each folder must hold all three check files. A missing or garbled file, a file about another kit, corner or cell, a table other than the four delay and slew tables, or a kind that its check does not write stops the report. So does a direction file that applies to a cell without a NAND-type input or does not apply to a cell with one, judged by the cell's function in the kit file. When no cell is fitted at the corner, the section says so. The histograms use the bins of the comparison with the kit's tables. Figures of the unseen splits are in ps and those of the finite differences and the direction rules in ps/nm. ``ecmis report`` also prints the run id and this section on standard output for each kit and corner, so that the main job ends with it.

The median over a corner's delays and slews must agree with signoff's ``kit_median_error`` figure within 0.01 points, or the report stops because the table was read wrong. When signoff's report was made from libraries that have changed since, the comparison and the verdict are left out. ``.ci/run`` passes the CI wall time in ``ECMIS_CI_SECONDS``, and the report then adds it with the core count.

``ecmis rates`` measures the cost of a session: the wall time and the core time of the ngspice processes (user and system time of the finished child processes, from ``getrusage``) for the model load, an ``alterparam`` and ``reset`` pair, and a transient at each corner of the kit's grid. The core time is the cell's cost, because a busy machine stretches the wall time of each session by the load of the other cores and can turn the wall time of a transient, taken as a difference of two runs, negative. ``reports/rates_sky130_CELL.txt`` holds the last run of each sky130 cell at tt_025C, with its run id, and ``doc/budget.rst`` restates the plan's budget from them.
