* sg13g2_inv_1 input capacitance from the small-signal input admittance
{models}
.include {netlist}
.temp {temp}

vsupply vdd 0 {vdd}
vin a 0 dc 0 ac 1
xdut y a vdd 0 sg13g2_inv_1
cload y 0 {load}

.control
set num_threads=1
{control}
quit
.endc
.end
