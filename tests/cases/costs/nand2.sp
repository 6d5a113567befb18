* NAND2 of ICCAD 2009 slide 13
.subckt NAND2 A1 A2 ZN VDD VSS
MP1 ZN A1 VDD VDD pmos w=0.42u l=0.05u
MP2 ZN A2 VDD VDD pmos w=0.42u l=0.05u
MN1 ZN A1 net1 VSS nmos w=0.42u l=0.05u
MN2 net1 A2 VSS VSS nmos w=0.42u l=0.05u
.ends NAND2
