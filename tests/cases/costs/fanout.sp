* two inverters on one input, each driving its own output
.subckt FANOUT A Y Z VDD VSS
MP1 Y A VDD VDD pmos w=0.42u l=0.05u
MN1 Y A VSS VSS nmos w=0.42u l=0.05u
MP2 Z A VDD VDD pmos w=0.42u l=0.05u
MN2 Z A VSS VSS nmos w=0.42u l=0.05u
.ends FANOUT
