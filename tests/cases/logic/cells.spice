* two-transistor inverter
.subckt inv A Y VDD VSS
MP Y A VDD VDD pmos w=1u l=0.13u
MN Y A VSS VSS nmos w=0.5u l=0.13u
.ends
