* BUFFER of ICCAD 2009 slide 14
.subckt BUF A Z VDD VSS
MP1 AN A VDD VDD pmos w=0.42u l=0.05u
MN1 AN A VSS VSS nmos w=0.42u l=0.05u
MP2 Z AN VDD VDD pmos w=0.42u l=0.05u
MN2 Z AN VSS VSS nmos w=0.42u l=0.05u
.ends BUF
