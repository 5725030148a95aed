* The cells of bench startup
.subckt bias VDDA VSS
R0 VDDA VSS 1k
.ends
