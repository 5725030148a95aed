* Doolga coarse stage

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

* One unit per instance, top plate (PLUS) on the summing node
.subckt coarse_unit TOP BOTTOM
XC TOP BOTTOM cap_cmim w=12.86u l=12.86u $ 248.1 fF area plus 2.1 fF edge, 250.1 fF
.ends coarse_unit

.subckt coarse_stage VDDA VDDD VSS INP INN VCM VCMI SP SN OUTP OUTN G7 G6 P1 P1B P1A P1AB P2 P2B P2A P2AB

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
Xflip_one_b P2 sel_one P1AB flip_one_b VDDD VSS coarse_nand3 wn=2.25u wp=1u $ 24 um PMOS load
Xflip_one P2B nsel_one P1A flip_one VDDD VSS coarse_nor3 wn=0.5u wp=2.25u $ 12 um NMOS load
Xflip_spare_b P2 sel_spare P1AB flip_spare_b VDDD VSS coarse_nand3 wn=2.25u wp=1u $ 24 um PMOS load
Xflip_spare P2B nsel_spare P1A flip_spare VDDD VSS coarse_nor3 wn=0.5u wp=2.25u $ 12 um NMOS load
Xflip_two_b P2 code6_n P1AB flip_two_b VDDD VSS coarse_nand3 wn=4.5u wp=2u $ 48 um PMOS load
Xflip_two P2B code6 P1A flip_two VDDD VSS coarse_nor3 wn=1u wp=4.5u $ 24 um NMOS load
Xflip_four_b P2 code7_n P1AB flip_four_b VDDD VSS coarse_nand3 wn=9u wp=4u ng=2 $ 96 um PMOS load
Xflip_four P2B code7 P1A flip_four VDDD VSS coarse_nor3 wn=2u wp=9u ng=2 $ 48 um NMOS load

* gate the shorting switches with p2
Xshort_one_b P2 nsel_one P1AB short_one_b VDDD VSS coarse_nand3 wn=1.5u wp=0.7u $ 8 um PMOS load
Xshort_one P2B sel_one P1A short_one VDDD VSS coarse_nor3 wn=0.3u wp=1.5u $ 4 um NMOS load
Xshort_spare_b P2 nsel_spare P1AB short_spare_b VDDD VSS coarse_nand3 wn=1.5u wp=0.7u $ 8 um PMOS load
Xshort_spare P2B sel_spare P1A short_spare VDDD VSS coarse_nor3 wn=0.3u wp=1.5u $ 4 um NMOS load
Xshort_two_b P2 code6 P1AB short_two_b VDDD VSS coarse_nand3 wn=3u wp=1.4u $ 16 um PMOS load
Xshort_two P2B code6_n P1A short_two VDDD VSS coarse_nor3 wn=0.6u wp=3u $ 8 um NMOS load
Xshort_four_b P2 code7 P1AB short_four_b VDDD VSS coarse_nand3 wn=6u wp=2.8u ng=2 $ 32 um PMOS load
Xshort_four P2B code7_n P1A short_four VDDD VSS coarse_nor3 wn=1.2u wp=6u ng=2 $ 16 um NMOS load

* reset the summing nodes
XMreset_p SP P1A VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ 0.6 kOhm at ss, 1.2 ns with 2 pF
XMreset_n SN P1A VCMI VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ 0.6 kOhm at ss, 1.2 ns with 2 pF

* place the units in groups of 1, 1, 2, 4
XCone_p SP one_p coarse_unit
XCone_n SN one_n coarse_unit
XCspare_p SP spare_p coarse_unit
XCspare_n SN spare_n coarse_unit
XCtwo_p1 SP two_p coarse_unit
XCtwo_p2 SP two_p coarse_unit
XCtwo_n1 SN two_n coarse_unit
XCtwo_n2 SN two_n coarse_unit
XCfour_p1 SP four_p coarse_unit
XCfour_p2 SP four_p coarse_unit
XCfour_p3 SP four_p coarse_unit
XCfour_p4 SP four_p coarse_unit
XCfour_n1 SN four_n coarse_unit
XCfour_n2 SN four_n coarse_unit
XCfour_n3 SN four_n coarse_unit
XCfour_n4 SN four_n coarse_unit

* sample the inputs
* Per unit 2 um and 4 um give 26 kOhm at mid-rail at ss_cold, 6.5 ns per unit.
XMsample_one_pn INP P1 one_p VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ one unit
XMsample_one_pp INP P1B one_p VDDA sg13_lv_pmos w=4u l=0.13u ng=1 $ one unit
XMsample_one_nn INN P1 one_n VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ one unit
XMsample_one_np INN P1B one_n VDDA sg13_lv_pmos w=4u l=0.13u ng=1 $ one unit
XMsample_spare_pn INP P1 spare_p VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ one unit
XMsample_spare_pp INP P1B spare_p VDDA sg13_lv_pmos w=4u l=0.13u ng=1 $ one unit
XMsample_spare_nn INN P1 spare_n VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ one unit
XMsample_spare_np INN P1B spare_n VDDA sg13_lv_pmos w=4u l=0.13u ng=1 $ one unit
XMsample_two_pn INP P1 two_p VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ two units
XMsample_two_pp INP P1B two_p VDDA sg13_lv_pmos w=8u l=0.13u ng=2 $ two units
XMsample_two_nn INN P1 two_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ two units
XMsample_two_np INN P1B two_n VDDA sg13_lv_pmos w=8u l=0.13u ng=2 $ two units
XMsample_four_pn INP P1 four_p VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ four units
XMsample_four_pp INP P1B four_p VDDA sg13_lv_pmos w=16u l=0.13u ng=4 $ four units
XMsample_four_nn INN P1 four_n VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ four units
XMsample_four_np INN P1B four_n VDDA sg13_lv_pmos w=16u l=0.13u ng=4 $ four units

* flip onto the own output
* Per unit 6 um and 12 um give 8.7 kOhm at mid-rail at ss_cold, 2.2 ns per unit.
XMflip_one_pn OUTP flip_one one_p VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ one unit
XMflip_one_pp OUTP flip_one_b one_p VDDA sg13_lv_pmos w=12u l=0.13u ng=3 $ one unit
XMflip_one_nn OUTN flip_one one_n VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ one unit
XMflip_one_np OUTN flip_one_b one_n VDDA sg13_lv_pmos w=12u l=0.13u ng=3 $ one unit
XMflip_spare_pn OUTP flip_spare spare_p VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ one unit
XMflip_spare_pp OUTP flip_spare_b spare_p VDDA sg13_lv_pmos w=12u l=0.13u ng=3 $ one unit
XMflip_spare_nn OUTN flip_spare spare_n VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ one unit
XMflip_spare_np OUTN flip_spare_b spare_n VDDA sg13_lv_pmos w=12u l=0.13u ng=3 $ one unit
XMflip_two_pn OUTP flip_two two_p VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ two units
XMflip_two_pp OUTP flip_two_b two_p VDDA sg13_lv_pmos w=24u l=0.13u ng=6 $ two units
XMflip_two_nn OUTN flip_two two_n VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ two units
XMflip_two_np OUTN flip_two_b two_n VDDA sg13_lv_pmos w=24u l=0.13u ng=6 $ two units
XMflip_four_pn OUTP flip_four four_p VSS sg13_lv_nmos w=24u l=0.13u ng=8 $ four units
XMflip_four_pp OUTP flip_four_b four_p VDDA sg13_lv_pmos w=48u l=0.13u ng=12 $ four units
XMflip_four_nn OUTN flip_four four_n VSS sg13_lv_nmos w=24u l=0.13u ng=8 $ four units
XMflip_four_np OUTN flip_four_b four_n VDDA sg13_lv_pmos w=48u l=0.13u ng=12 $ four units

* short unselected groups P to N
* Per unit 4 um and 8 um give 13 kOhm at ss_cold across two units in series, 1.6 ns.
XMshort_one_n one_p short_one one_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ one unit
XMshort_one_p one_p short_one_b one_n VDDA sg13_lv_pmos w=8u l=0.13u ng=2 $ one unit
XMshort_spare_n spare_p short_spare spare_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ one unit
XMshort_spare_p spare_p short_spare_b spare_n VDDA sg13_lv_pmos w=8u l=0.13u ng=2 $ one unit
XMshort_two_n two_p short_two two_n VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ two units
XMshort_two_p two_p short_two_b two_n VDDA sg13_lv_pmos w=16u l=0.13u ng=4 $ two units
XMshort_four_n four_p short_four four_n VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ four units
XMshort_four_p four_p short_four_b four_n VDDA sg13_lv_pmos w=32u l=0.13u ng=8 $ four units

* add estimated plate and wire loads
XCPsp SP VSS cparasitic c=15f $ summing-node wire
XCPsn SN VSS cparasitic c=15f $ summing-node wire
XCPone_p one_p VSS cparasitic c=6f $ Metal5 plate and wire
XCPone_n one_n VSS cparasitic c=6f $ Metal5 plate and wire
XCPspare_p spare_p VSS cparasitic c=6f $ Metal5 plate and wire
XCPspare_n spare_n VSS cparasitic c=6f $ Metal5 plate and wire
XCPtwo_p two_p VSS cparasitic c=8f $ Metal5 plates and wire
XCPtwo_n two_n VSS cparasitic c=8f $ Metal5 plates and wire
XCPfour_p four_p VSS cparasitic c=12f $ Metal5 plates and wire
XCPfour_n four_n VSS cparasitic c=12f $ Metal5 plates and wire

.ends coarse_stage
