* Coarse stage control

.subckt coarse_inv A Y VDD VSS wn=0.5u wp=1u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends coarse_inv

* A is the late input, next to the output
.subckt coarse_nand2 A B Y VDD VSS wn=1u wp=1u ng=1
XNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends coarse_nand2

* A is the late input, next to the output. C opens the stack outside p2.
.subckt coarse_nand3 A B C Y VDD VSS wn=1u wp=1u ng=1
XNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XNB mid B low VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XNC low C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
XPC Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ output is high anyway, holds only
.ends coarse_nand3

* A is the late input, next to the output. C opens the stack outside p2.
.subckt coarse_nor3 A B C Y VDD VSS wn=0.5u wp=2u ng=1
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XNC Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ output is low anyway, holds only
XPA Y A mid VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
XPB mid B high VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
XPC high C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends coarse_nor3

* Static latch, transparent while CK is high
.subckt coarse_latch D Q QB CK CKB VDD VSS
XNI D CK store VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes the code pin
XPI D CKB store VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ passes the code pin
Xfirst store QB VDD VSS coarse_inv wn=0.5u wp=1u $ light load on the store node
Xsecond QB Q VDD VSS coarse_inv wn=0.5u wp=1u $ drives four gate inputs
XNF Q CKB store VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper, minimum
XPF Q CK store VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper, minimum
.ends coarse_latch

.subckt coarse_control VDDD VSS G7 G6 P1 P1B P1A P1AB P2 P2B
+ FLIP_ONE FLIP_ONE_B FLIP_SPARE FLIP_SPARE_B FLIP_TWO FLIP_TWO_B FLIP_FOUR FLIP_FOUR_B
+ SHORT_ONE SHORT_ONE_B SHORT_SPARE SHORT_SPARE_B SHORT_TWO SHORT_TWO_B SHORT_FOUR SHORT_FOUR_B

* latch the code in p1
Xlatch7 G7 code7 code7_n P1 P1B VDDD VSS coarse_latch
Xlatch6 G6 code6 code6_n P1 P1B VDDD VSS coarse_latch

* decode the flipping groups
Xspare_n code7_n code6_n nsel_spare VDDD VSS coarse_nand2 wn=0.5u wp=0.5u $ static in p2
Xspare nsel_spare sel_spare VDDD VSS coarse_inv wn=0.5u wp=1u $ static in p2
Xboth code7 code6 both_n VDDD VSS coarse_nand2 wn=0.5u wp=0.5u $ static in p2
Xone both_n nsel_spare sel_one VDDD VSS coarse_nand2 wn=0.5u wp=0.5u $ static in p2
Xone_n sel_one nsel_one VDDD VSS coarse_inv wn=0.5u wp=1u $ static in p2

* gate the flip switches with p2
* Each gate scales with its group, so every switch sees the same edge. P1AB
* and P1A open a second device in each stack outside p2, so in power-down no
* gate leaks through one off device. The stacks are 1.5 times wider to keep
* the edges.
Xflip_one_b P2 sel_one P1AB FLIP_ONE_B VDDD VSS coarse_nand3 wn=2.25u wp=1u $ 24 um PMOS load
Xflip_one P2B nsel_one P1A FLIP_ONE VDDD VSS coarse_nor3 wn=0.5u wp=2.25u $ 12 um NMOS load
Xflip_spare_b P2 sel_spare P1AB FLIP_SPARE_B VDDD VSS coarse_nand3 wn=2.25u wp=1u $ 24 um PMOS load
Xflip_spare P2B nsel_spare P1A FLIP_SPARE VDDD VSS coarse_nor3 wn=0.5u wp=2.25u $ 12 um NMOS load
Xflip_two_b P2 code6_n P1AB FLIP_TWO_B VDDD VSS coarse_nand3 wn=4.5u wp=2u $ 48 um PMOS load
Xflip_two P2B code6 P1A FLIP_TWO VDDD VSS coarse_nor3 wn=1u wp=4.5u $ 24 um NMOS load
Xflip_four_b P2 code7_n P1AB FLIP_FOUR_B VDDD VSS coarse_nand3 wn=9u wp=4u ng=2 $ 96 um PMOS load
Xflip_four P2B code7 P1A FLIP_FOUR VDDD VSS coarse_nor3 wn=2u wp=9u ng=2 $ 48 um NMOS load

* gate the shorting switches with p2
Xshort_one_b P2 nsel_one P1AB SHORT_ONE_B VDDD VSS coarse_nand3 wn=1.5u wp=0.7u $ 8 um PMOS load
Xshort_one P2B sel_one P1A SHORT_ONE VDDD VSS coarse_nor3 wn=0.3u wp=1.5u $ 4 um NMOS load
Xshort_spare_b P2 nsel_spare P1AB SHORT_SPARE_B VDDD VSS coarse_nand3 wn=1.5u wp=0.7u $ 8 um PMOS load
Xshort_spare P2B sel_spare P1A SHORT_SPARE VDDD VSS coarse_nor3 wn=0.3u wp=1.5u $ 4 um NMOS load
Xshort_two_b P2 code6 P1AB SHORT_TWO_B VDDD VSS coarse_nand3 wn=3u wp=1.4u $ 16 um PMOS load
Xshort_two P2B code6_n P1A SHORT_TWO VDDD VSS coarse_nor3 wn=0.6u wp=3u $ 8 um NMOS load
Xshort_four_b P2 code7 P1AB SHORT_FOUR_B VDDD VSS coarse_nand3 wn=6u wp=2.8u ng=2 $ 32 um PMOS load
Xshort_four P2B code7_n P1A SHORT_FOUR VDDD VSS coarse_nor3 wn=1.2u wp=6u ng=2 $ 16 um NMOS load

.ends coarse_control
