* output pulled up by A and down by A and EN, so it floats or fights for some levels
.subckt OPEN A EN Y VDD VSS
MP Y A VDD VDD pmos w=0.42u l=0.05u
MNA Y A mid VSS nmos w=0.42u l=0.05u
MNE mid EN VSS VSS nmos w=0.42u l=0.05u
MNF Y EN VSS VSS nmos w=0.42u l=0.05u
.ends OPEN
