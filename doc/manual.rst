Ecmis reference manual
======================

Design
------

Ecmis characterises standard cells whose gate poly is printed in two exposures. Each exposure prints its own population of gate lengths, so every transistor of a cell is placed in exposure group 1 or group 2, and the Liberty libraries that Ecmis writes give the two groups different lengths. The cells built now are sky130_fd_sc_hd a21oi_1, inv_1 and buf_1 and sg13g2_stdcell nand2_2, inv_1 and buf_1, at the base corner tt_025C. inv_1 and buf_1 are marked ``mapping = true`` in the kit files because Yosys needs them to map with a library.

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

Each of the seven corners of a kit is one Liberty file, ``build/lib/KIT/CORNER.lib``, with the library name ``ecmis_KIT__CORNER``. It holds every built cell twice, in C12 under the kit's name and in C21 as ``CELL_c21``. A file ``CORNER.missing`` beside it names every cell or arc that was left out, with the reason.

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
   * - ``reports/KIT_CORNER.txt``
     - ``ecmis report``
     - the report of one kit and base corner

Exposure groups from the layout
-------------------------------

``ecmis groups`` reads the layout with Magic and pairs its devices with the characterised netlist. ``magic/groups.tcl`` runs in the cell's run folder (``build/run/groups/KIT/CELL``) on a copy of the layout, because Magic writes .ext files beside the layout it loads. The script checks every line of a .mag file first, since Magic skips a damaged line without a word, and it stops when a GDS file does not hold the cell. It extracts without coupling capacitance and writes ``cell.layout`` with the cell name, the unit in nm, the ports, every device with its position, length, width and terminals, and every gate and poly tile on Magic's internal grid. Ecmis stops the cell when Magic reports an error, creates a new cell, or leaves an .ext file beside the kit's layout.

Two tiles are connected when they overlap or share an edge. Tiles that meet only at a corner are not. A connected set of poly and gate tiles is one poly shape, printed in one exposure whatever its jogs and however many gates it forms. The corner point of each extracted device must lie in a gate region, and each gate region must belong to one device only. Shapes are ranked by their leftmost gate edge, then by their leftmost poly edge, then by their lowest gate.

Layout fingers are paired with netlist fingers by their connections, because internal net names differ between Magic and the kit netlist. A netlist device with ``ng``, ``nf`` or ``m`` counts as that many fingers, each of width w/ng (or w/nf). The port nets anchor the match by name, and the two sides must have the same ports. Classes of fingers start from polarity, model, width and length in nm, and are refined by the classes of the gate net, the unordered pair of source and drain nets, and the bulk net until they stop changing. A class with unequal counts on the two sides stops the cell with an error that lists the fingers of both sides. Where classes stay ambiguous, the leftmost layout finger of the smallest class is tried against each netlist candidate in turn. A candidate whose device already has a finger on the same shape is tried first, then the one with the closest source and drain area and perimeter. The search stops with an error after 2000 trials.

Shapes that hold fingers of one netlist device are merged into one coloring unit, because fingers of one device share a group. Units are ranked in the order of their leftmost shapes, and rank k is group 1 in C12 when k is even and group 2 when k is odd. A device takes its unit's group. The groups file carries a note for a device whose fingers lie on several shapes, and for two neighbouring gates of one diffusion row that sit on different shapes but in the same group.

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

Values carry seven significant digits in the header's units. The writer refuses a cell without positive area, an input without positive capacitance, a table whose axes do not increase or that holds a value that is not finite, side states on different grids, an arc given twice, and rise and fall arcs that disagree on the timing sense.

Golden netlists
---------------

``ecmis golden KIT CELL CORNER`` writes ``build/golden/CORNER/CELL.sp`` and ``CELL_c21.sp`` for the base corner and each of its six split corners, and signoff simulates these files. The lengths come from the corner name alone, and the writer shares no code with the session's split assignment in ``src/splits.cpp``, so a fault in that assignment shows as a table that disagrees with signoff's run. At ``BASE_g1l_DD`` group 1 is at L0 (1 + DD/200) and group 2 at L0 (1 - DD/200), and ``g1s_DD`` is the reverse. The C21 file swaps the groups and names the subcircuit ``CELL_c21``. At the base corner the devices are unchanged. sky130 devices take the copy model with dl equal to the printed length minus L0, and SG13G2 devices take l equal to the printed length. The extracted parasitic capacitors stay in the netlist.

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
     - KIT CELL CORNER [--splits a,b] [--build DIR]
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
   * - ``report``
     - --kits a,b --corners c [--build DIR] [--out DIR]
     - ``DIR/KIT_CORNER.txt``, by default under ``reports/``
   * - ``help``
     -
     - the usage

Make targets
------------

``make -j$(nproc)`` runs one job per kit, cell and base corner. ``JOBS`` sets the parallelism of the CMake build and of ``ctest`` (default ``nproc``).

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
     - groups, device copies, characterisation, golden netlists and all 14 libraries
   * - ``report``
     - the libraries, then ``ecmis report`` for both kits at tt_025C
   * - ``unit``
     - the unit tests and ``scripts.listed_and_map`` with ``ctest``
   * - ``signoff``
     - ``signoff run`` on both configurations, printed to ``build/signoff-KIT.txt``, and fails when either run exits non-zero
   * - ``yosys-map``
     - the Yosys mapping check on all 14 libraries
   * - ``test``
     - ``unit``, ``signoff`` and ``yosys-map``, then the report, then prints ``signoff/pending``, and fails when a pending row names signoff's ``reference`` or ``arcs`` check
   * - ``fault-pullup``
     - the planted fault's build, run by signoff in a patched copy of the project
   * - ``clean``
     - removes ``build/``

Sign-off
--------

``signoff/sky130.toml`` and ``signoff/sg13g2.toml`` are signoff configurations of kind ``models`` for the kits ``sky130hd`` and ``ihp-sg13g2``. Each lists the seven corners with their one library, every cell in both variants, and ``netlist = "build/golden/{corner}/{cell}.sp"``. The sky130 configuration includes the device copies and holds the planted fault. Ecmis writes no runner, parser or judge for what signoff checks.

signoff reads every library with OpenSTA and Yosys and runs each cell's logic. Its arcs check simulates the golden netlists in ngspice and requires every delay and slew table to be within 5% or 2 ps of its run at a grid point, at a point between grid points and at any sharp bend, for the slowest side state. Pin capacitance, taken as charge over swing, must be within a factor of 1.35. Its reference check bounds the median error of delays and slews against the kit's tables of the same corner at 10% for an extracted netlist (sky130) and 25% for a plain one (SG13G2), and the split corners are held to the same bound. These bounds are signoff's own (``signoff help models`` and ``signoff help limits``). The last line of a run is its verdict, and only ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that all that failed stands in ``signoff/pending``.

The planted fault ``tests/faults/pullup_other_group.patch`` puts the pull-up that B1 drives in sky130 a21oi_1 into the other group, in the session's split assignment only. signoff applies it in a copy of the project and runs ``make fault-pullup``, which characterises only the g1l_12 and g1s_12 splits of a21oi_1 and writes only the two 12% sky130 libraries. The fault must fail ``arcs:sky130_fd_sc_hd__a21oi_1/tt_025C_g1l_12/delay/B1-Y/rise``. In the CI run of commit dacf917 (``reports/sky130_tt_025C.txt``) it was caught there with 115.6 ps in the table against 125.2 ps from ngspice (-7.6%, 6.26 ps allowed) at 53.13 ps slew and 2.647 fF.

``signoff/pending`` holds one row per open item with its reason. Rows keyed ``sky130:`` or ``sg13g2:`` are judged by signoff under that configuration, and none stands now. Rows keyed ``ecmis:`` are the project's own. They name every part of the requirements that is not built yet (cells, corners, sweeps, models, checks and a second fault), and this manual does not describe those parts. A delay, slew or median that signoff judges is never pending, and ``make test`` enforces this.

``yosys/map.sh`` maps ``yosys/small.v`` (``y = ~((a & b) | c)`` and ``z = (a ^ d) | ~(b & c)``) with each library through ``synth``, ``abc -liberty`` and ``stat``. A library fails when Yosys stops, when an internal gate is left, or when no library cell is used. ``scripts/listed.sh`` then requires that the check gave one result per library, that every failing library stands in ``signoff/pending`` as ``ecmis:yosys:PATH``, and that every such row still fails. In ``build/yosys-map.txt`` the seven SG13G2 libraries map with 32 cells each, and the seven sky130 libraries fail because ABC stops on an assertion (``Nf_ManCutMatch``, "ABC failed with status 6"). Their only multi-input cell is a21oi_1, and each stands in ``signoff/pending``.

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
   * - signoff
     - the verdict from ``build/signoff-KIT.txt``, the checks not run, the failing items and the planted faults

The median over a corner's delays and slews must agree with signoff's ``kit_median_error`` figure within 0.01 points, or the report stops because the table was read wrong. When signoff's report was made from libraries that have changed since, the comparison and the verdict are left out. ``.ci/run`` passes the CI wall time in ``ECMIS_CI_SECONDS``, and the report then adds it with the core count.

``ecmis rates`` measures the cost of a session. ``reports/rates_sky130_a21oi_1.txt`` holds its last run for sky130 a21oi_1 at tt_025C, with its run id, and ``doc/budget.rst`` restates the plan's budget from it.
