* inverter with a pull-up device that ends at a net of no other device
.subckt SPUR A Y VDD VSS
MP Y A VDD VDD pmos w=0.42u l=0.05u
MPS Y A stub VDD pmos w=0.42u l=0.05u
MN Y A VSS VSS nmos w=0.42u l=0.05u
C1 stub VSS 1f
.ends SPUR
