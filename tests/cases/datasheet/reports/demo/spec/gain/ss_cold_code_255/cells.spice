* The cells of bench gain
* fine_array, extracted by Magic
.subckt fine_array VIP VIN VOP VON
C0 VIP VOP 6f
.ends
.subckt bias VDDA VSS
R0 VDDA VSS 1k
.ends
