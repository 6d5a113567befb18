* AND2 of ICCAD 2009 slide 14
.subckt AND2 A1 A2 Z VDD VSS
MP1 ZN A1 VDD VDD pmos w=0.42u l=0.05u
MP2 ZN A2 VDD VDD pmos w=0.42u l=0.05u
MN1 ZN A1 net1 VSS nmos w=0.42u l=0.05u
MN2 net1 A2 VSS VSS nmos w=0.42u l=0.05u
MP3 Z ZN VDD VDD pmos w=0.42u l=0.05u
MN3 Z ZN VSS VSS nmos w=0.42u l=0.05u
.ends AND2
