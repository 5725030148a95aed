* Doolga clock generator

.subckt clkgen_inv A Y VDD VSS wn=0.5u wp=1u lp=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1
.ends clkgen_inv

.subckt clkgen_nand2 A B Y VDD VSS wn=1u wp=1u
XNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends clkgen_nand2

* B sits next to VDD in the PMOS stack, so a static B keeps the inner node quiet
.subckt clkgen_nor2 A B Y VDD VSS wn=0.5u wp=2u
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA Y A mid VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPB mid B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends clkgen_nor2

* The slow edge is the one where the RC node falls. The PMOS load then stays in
* depletion until the node is well below VDD, and its capacitance at the
* receiver threshold grows in the fast corner, which offsets the faster gates.
.subckt clkgen_delay A Y VDD VSS l=20u wc=8u lc=2u wcn=0.15u rn=0.5u rp=2u
XND drive A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPD drive A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR drive slow VSS rppd w=0.5u l={l}
XC VDD slow VDD VDD sg13_lv_pmos w={wc} l={lc} ng=1
XCN VSS slow VSS VSS sg13_lv_nmos w={wcn} l={lc} ng=1
XNR Y slow VSS VSS sg13_lv_nmos w={rn} l=0.13u ng=1
XPR Y slow VDD VDD sg13_lv_pmos w={rp} l=0.13u ng=1
.ends clkgen_delay

* Output chains, true and complement
* The even chain has four stages and the odd chain three, tapered so that both
* outputs cross mid-rail within a few picoseconds of each other.
.subckt clkgen_driver A Y YB VDD VSS
Xt1 A t1 VDD VSS clkgen_inv wn=0.5u wp=1u
Xt2 t1 t2 VDD VSS clkgen_inv wn=1.3u wp=2.6u
Xt3 t2 t3 VDD VSS clkgen_inv wn=3.2u wp=6.4u
Xt4 t3 Y VDD VSS clkgen_inv wn=8u wp=24u lp=0.18u
Xc1 A c1 VDD VSS clkgen_inv wn=0.3u wp=1.3u
Xc2 c1 c2 VDD VSS clkgen_inv wn=2.8u wp=3.2u
Xc3 c2 YB VDD VSS clkgen_inv wn=8u wp=24u lp=0.18u
.ends clkgen_driver

.subckt clkgen VDDD VSS CLK PD P1 P1B P1A P1AB P2 P2B P2A P2AB
+ offl=20u offwc=8u offlc=2.0u offwcn=0.15u offrn=3u offrp=1u leadl=20u leadwc=8u leadlc=0.7u leadwcn=0.15u leadrn=4u leadrp=1u

* gate the clock input
Xgate CLK PD clock_n VDDD VSS clkgen_nor2 wn=0.5u wp=2u
Xclock clock_n clock VDDD VSS clkgen_inv wn=0.5u wp=1u

* non-overlap latch
Xreq1 clock p2_off p1_req_n VDDD VSS clkgen_nand2 wn=2u wp=1u
Xreq2 clock_n p1_off p2_req_n VDDD VSS clkgen_nand2 wn=2u wp=1u

* non-overlap delay
Xoff1 p1_req_late_n p1_off VDDD VSS clkgen_delay l={offl} wc={offwc} lc={offlc} wcn={offwcn} rn={offrn} rp={offrp}
Xoff2 p2_req_late_n p2_off VDDD VSS clkgen_delay l={offl} wc={offwc} lc={offlc} wcn={offwcn} rn={offrn} rp={offrp}

* early and late requests
Xearly1 p1_req_n p1_early VDDD VSS clkgen_inv wn=1u wp=1u
Xlead1 p1_req_n p1_req_late_n VDDD VSS clkgen_delay l={leadl} wc={leadwc} lc={leadlc} wcn={leadwcn} rn={leadrn} rp={leadrp}
Xlate1 p1_req_n p1_req_late_n p1_late VDDD VSS clkgen_nand2 wn=1u wp=1u
Xearly2 p2_req_n p2_early VDDD VSS clkgen_inv wn=1u wp=1u
Xlead2 p2_req_n p2_req_late_n VDDD VSS clkgen_delay l={leadl} wc={leadwc} lc={leadlc} wcn={leadwcn} rn={leadrn} rp={leadrp}
Xlate2 p2_req_n p2_req_late_n p2_late VDDD VSS clkgen_nand2 wn=1u wp=1u

* phase drivers
Xdrive1a p1_early P1A P1AB VDDD VSS clkgen_driver
Xdrive1 p1_late P1 P1B VDDD VSS clkgen_driver
Xdrive2a p2_early P2A P2AB VDDD VSS clkgen_driver
Xdrive2 p2_late P2 P2B VDDD VSS clkgen_driver

.ends clkgen
