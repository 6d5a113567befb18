* NAND3 with a three-device pull-down stack
.subckt NAND3 A B C Y VDD VSS
MPA Y A VDD VDD pmos w=0.42u l=0.05u
MPB Y B VDD VDD pmos w=0.42u l=0.05u
MPC Y C VDD VDD pmos w=0.42u l=0.05u
MNA Y A mid1 VSS nmos w=0.42u l=0.05u
MNB mid1 B mid2 VSS nmos w=0.42u l=0.05u
MNC mid2 C VSS VSS nmos w=0.42u l=0.05u
.ends NAND3
