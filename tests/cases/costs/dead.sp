* second inverter drives a net that is neither a port nor a gate
.subckt DEAD A Y VDD VSS
MP1 Y A VDD VDD pmos w=0.42u l=0.05u
MN1 Y A VSS VSS nmos w=0.42u l=0.05u
MP2 unused Y VDD VDD pmos w=0.42u l=0.05u
MN2 unused Y VSS VSS nmos w=0.42u l=0.05u
.ends DEAD
