# Coloring cost cases

nand2.sp, and2.sp and buf.sp were written from the schematics of the NAND2, AND2 and BUFFER examples in Timing Yield-Aware Color Reassignment and Detailed Placement Perturbation for Double Patterning Lithography, slide 13/14. Their .groups files hold the slides' exposure groups, one "DEVICE GROUP" line per transistor.

The other cells (fingers, nand3, oai21, branches, spur, fanout, bridge, open, pass, dead) were written for the reduction rules and the error cases of the cost derivation and have no counterpart in the slides.

redundant.sp, the NOR of A and a buffered copy of A, was written for the rule that counts a switching stage only when holding its output at its level before the switch keeps a counted stage from its level after.

sky130_fd_sc_hd__nand3_2.groups, sky130_fd_sc_hd__nor2_8.groups and sky130_fd_sc_hd__mux2_1.groups are the groups files that `ecmis groups` wrote for those cells in the main job's build. They are read with the extracted netlists in `tests/fixtures/costs`, and the expected cost of every arc was worked from the netlist and these groups.
