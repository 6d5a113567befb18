* inverter whose pull-down is a bridge, which is not series-parallel
.subckt BRIDGE A Y VDD VSS
MP Y A VDD VDD pmos w=0.42u l=0.05u
MN1 Y A left VSS nmos w=0.42u l=0.05u
MN2 Y A right VSS nmos w=0.42u l=0.05u
MN3 left A VSS VSS nmos w=0.42u l=0.05u
MN4 right A VSS VSS nmos w=0.42u l=0.05u
MN5 left A right VSS nmos w=0.42u l=0.05u
.ends BRIDGE
