* a small extracted netlist for the parasitics script
.subckt fine_array SP SN VOP VSS
X1 SP VOP cap_cmim w=2u l=2u
Cw0 SP VSS 2e-15
Cw1 SP VOP 1.5f
Cw2 SN VSS 3e-15
.ends fine_array
