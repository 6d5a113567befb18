* NAND2 whose A pull-up has two fingers
.subckt FINGERS A B Y VDD VSS
MPA1 Y A VDD VDD pmos w=0.42u l=0.05u
MPA2 VDD A Y VDD pmos w=0.42u l=0.05u
MPB Y B VDD VDD pmos w=0.42u l=0.05u
MNA Y A mid VSS nmos w=0.42u l=0.05u
MNB mid B VSS VSS nmos w=0.42u l=0.05u
.ends FINGERS
