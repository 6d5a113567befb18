* inverter followed by a pass device to a second port, so the stage has two outputs
.subckt PASS A EN Y Z VDD VSS
MP Y A VDD VDD pmos w=0.42u l=0.05u
MN Y A VSS VSS nmos w=0.42u l=0.05u
MNP Y EN Z VSS nmos w=0.42u l=0.05u
.ends PASS
