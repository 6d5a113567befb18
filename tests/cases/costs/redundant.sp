* NOR of A and a buffered copy of A, so A reaches the output stage directly and through two inverters
.subckt REDUNDANT A Y VDD VSS
MP1 n1 A VDD VDD pmos w=0.42u l=0.05u
MN1 n1 A VSS VSS nmos w=0.42u l=0.05u
MP2 n2 n1 VDD VDD pmos w=0.42u l=0.05u
MN2 n2 n1 VSS VSS nmos w=0.42u l=0.05u
MP3 m A VDD VDD pmos w=0.42u l=0.05u
MP4 Y n2 m VDD pmos w=0.42u l=0.05u
MN3 Y A VSS VSS nmos w=0.42u l=0.05u
MN4 Y n2 VSS VSS nmos w=0.42u l=0.05u
.ends REDUNDANT
