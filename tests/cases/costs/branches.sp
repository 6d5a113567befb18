* inverter whose pull-down has two single branches and one two-device branch
.subckt BRANCHES A Y VDD VSS
MP Y A VDD VDD pmos w=0.42u l=0.05u
MN1 Y A VSS VSS nmos w=0.42u l=0.05u
MN2 VSS A Y VSS nmos w=0.42u l=0.05u
MN3 Y A mid VSS nmos w=0.42u l=0.05u
MN4 mid A VSS VSS nmos w=0.42u l=0.05u
.ends BRANCHES
