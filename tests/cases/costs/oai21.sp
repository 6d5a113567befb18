* OAI21, a pull-down of B in series with A1 and A2 in parallel
.subckt OAI21 A1 A2 B Y VDD VSS
MPA1 pmid A1 VDD VDD pmos w=0.42u l=0.05u
MPA2 Y A2 pmid VDD pmos w=0.42u l=0.05u
MPB Y B VDD VDD pmos w=0.42u l=0.05u
MNB Y B mid VSS nmos w=0.42u l=0.05u
MNA1 mid A1 VSS VSS nmos w=0.42u l=0.05u
MNA2 mid A2 VSS VSS nmos w=0.42u l=0.05u
.ends OAI21
