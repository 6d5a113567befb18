* nand3_2 stage with kit devices, kit devices drawn longer, and the dl copies
{models}
.include {copies}
.param lk = 0.15 dl = 0
.temp 25
.option method=gear reltol=1e-3

{cells}

vdd vdd 0 1.8
va a 0 pwl 0 0 100p 0 180p 1.8 1100p 1.8 1180p 0
xkit a vdd vdd 0 0 vdd vdd ykit {kit_cell}
xlong a vdd vdd 0 0 vdd vdd ylong {long_cell}
xcopy a vdd vdd 0 0 vdd vdd ycopy {copy_cell}
ckit ykit 0 5f
clong ylong 0 5f
ccopy ycopy 0 5f

* read-back of the offset in force
vreadback readback 0 {dl}

.control
set num_threads=1
{control}
quit
.endc
.end
