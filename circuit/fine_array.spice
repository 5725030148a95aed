* Fine capacitor array

* one unit, top plate on the summing node
.subckt fine_unit PLUS MINUS
XC PLUS MINUS cap_cmim w=2u l=2u $ 6.3 fF, the matching unit of Ca and Cx
.ends fine_unit

* binary groups, every unit its own instance
.subckt fine_group_2 PLUS MINUS
X1 PLUS MINUS fine_unit
X2 PLUS MINUS fine_unit
.ends fine_group_2

.subckt fine_group_4 PLUS MINUS
X1 PLUS MINUS fine_group_2
X2 PLUS MINUS fine_group_2
.ends fine_group_4

.subckt fine_group_8 PLUS MINUS
X1 PLUS MINUS fine_group_4
X2 PLUS MINUS fine_group_4
.ends fine_group_8

.subckt fine_group_16 PLUS MINUS
X1 PLUS MINUS fine_group_8
X2 PLUS MINUS fine_group_8
.ends fine_group_16

.subckt fine_group_32 PLUS MINUS
X1 PLUS MINUS fine_group_16
X2 PLUS MINUS fine_group_16
.ends fine_group_32

.subckt fine_group_64 PLUS MINUS
X1 PLUS MINUS fine_group_32
X2 PLUS MINUS fine_group_32
.ends fine_group_64

.subckt fine_group_128 PLUS MINUS
X1 PLUS MINUS fine_group_64
X2 PLUS MINUS fine_group_64
.ends fine_group_128

* transmission gates, 0.3u/0.6u for each unit they switch
* The PMOS is twice the NMOS, which gives 256 kOhm and 1.8 ns with one unit at ss_cold.
* Fingers are 2.4 um (NMOS) and 4.8 um (PMOS) at most, as drawn: few fingers keep the
* extracted netlist, which holds each finger as a device, quick to simulate.
.subckt fine_switch_1 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one unit
XP A ONB B VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 $ one unit
.ends fine_switch_1

.subckt fine_switch_2 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ two units
XP A ONB B VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 $ two units
.ends fine_switch_2

.subckt fine_switch_4 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ four units
XP A ONB B VDDA sg13_lv_pmos w=2.4u l=0.13u ng=1 $ four units
.ends fine_switch_4

.subckt fine_switch_8 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 $ eight units
XP A ONB B VDDA sg13_lv_pmos w=4.8u l=0.13u ng=1 $ eight units
.ends fine_switch_8

.subckt fine_switch_16 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=4.8u l=0.13u ng=2 $ 16 units
XP A ONB B VDDA sg13_lv_pmos w=9.6u l=0.13u ng=2 $ 16 units
.ends fine_switch_16

.subckt fine_switch_32 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=9.6u l=0.13u ng=4 $ 32 units
XP A ONB B VDDA sg13_lv_pmos w=19.2u l=0.13u ng=4 $ 32 units
.ends fine_switch_32

.subckt fine_switch_192 A B ON ONB VDDA VSS
XN A ON B VSS sg13_lv_nmos w=57.6u l=0.13u ng=24 $ 192 units
XP A ONB B VDDA sg13_lv_pmos w=115.2u l=0.13u ng=24 $ 192 units
.ends fine_switch_192

.subckt fine_array VDDA VSS VIP VIN VOP VON VCM VCMI SP SN P2A
+ SAMPLEA SAMPLEA_B HOLDA HOLDA_B
+ SAMPLE0 SAMPLE0_B HOLD0 HOLD0_B SEL0 SEL0_B
+ SAMPLE1 SAMPLE1_B HOLD1 HOLD1_B SEL1 SEL1_B
+ SAMPLE2 SAMPLE2_B HOLD2 HOLD2_B SEL2 SEL2_B
+ SAMPLE3 SAMPLE3_B HOLD3 HOLD3_B SEL3 SEL3_B
+ SAMPLE4 SAMPLE4_B HOLD4 HOLD4_B SEL4 SEL4_B
+ SAMPLE5 SAMPLE5_B HOLD5 HOLD5_B SEL5 SEL5_B

* reset the summing nodes
XRESETP SP P2A VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ 5 ns at ss_cold, 1 fF of drain on SP
XRESETN SN P2A VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ 5 ns at ss_cold, 1 fF of drain on SN

* Ca, 192 units a side
XCP_A128 SP BOTPA fine_group_128
XCP_A64 SP BOTPA fine_group_64
XSAMPLEPA VIP BOTPA SAMPLEA SAMPLEA_B VDDA VSS fine_switch_192
XHOLDPA BOTPA VOP HOLDA HOLDA_B VDDA VSS fine_switch_192

XCN_A128 SN BOTNA fine_group_128
XCN_A64 SN BOTNA fine_group_64
XSAMPLENA VIN BOTNA SAMPLEA SAMPLEA_B VDDA VSS fine_switch_192
XHOLDNA BOTNA VON HOLDA HOLDA_B VDDA VSS fine_switch_192

* Cx bits
* Each bit holds to the opposite output, which gives the positive feedback.
XCP0 SP BOTP0 fine_unit
XSAMPLEP0 VIP BOTP0 SAMPLE0 SAMPLE0_B VDDA VSS fine_switch_1
XHOLDP0 BOTP0 VON HOLD0 HOLD0_B VDDA VSS fine_switch_1
XVCMP0 BOTP0 VCM SEL0_B SEL0 VDDA VSS fine_switch_1
XCN0 SN BOTN0 fine_unit
XSAMPLEN0 VIN BOTN0 SAMPLE0 SAMPLE0_B VDDA VSS fine_switch_1
XHOLDN0 BOTN0 VOP HOLD0 HOLD0_B VDDA VSS fine_switch_1
XVCMN0 BOTN0 VCM SEL0_B SEL0 VDDA VSS fine_switch_1

XCP1 SP BOTP1 fine_group_2
XSAMPLEP1 VIP BOTP1 SAMPLE1 SAMPLE1_B VDDA VSS fine_switch_2
XHOLDP1 BOTP1 VON HOLD1 HOLD1_B VDDA VSS fine_switch_2
XVCMP1 BOTP1 VCM SEL1_B SEL1 VDDA VSS fine_switch_2
XCN1 SN BOTN1 fine_group_2
XSAMPLEN1 VIN BOTN1 SAMPLE1 SAMPLE1_B VDDA VSS fine_switch_2
XHOLDN1 BOTN1 VOP HOLD1 HOLD1_B VDDA VSS fine_switch_2
XVCMN1 BOTN1 VCM SEL1_B SEL1 VDDA VSS fine_switch_2

XCP2 SP BOTP2 fine_group_4
XSAMPLEP2 VIP BOTP2 SAMPLE2 SAMPLE2_B VDDA VSS fine_switch_4
XHOLDP2 BOTP2 VON HOLD2 HOLD2_B VDDA VSS fine_switch_4
XVCMP2 BOTP2 VCM SEL2_B SEL2 VDDA VSS fine_switch_4
XCN2 SN BOTN2 fine_group_4
XSAMPLEN2 VIN BOTN2 SAMPLE2 SAMPLE2_B VDDA VSS fine_switch_4
XHOLDN2 BOTN2 VOP HOLD2 HOLD2_B VDDA VSS fine_switch_4
XVCMN2 BOTN2 VCM SEL2_B SEL2 VDDA VSS fine_switch_4

XCP3 SP BOTP3 fine_group_8
XSAMPLEP3 VIP BOTP3 SAMPLE3 SAMPLE3_B VDDA VSS fine_switch_8
XHOLDP3 BOTP3 VON HOLD3 HOLD3_B VDDA VSS fine_switch_8
XVCMP3 BOTP3 VCM SEL3_B SEL3 VDDA VSS fine_switch_8
XCN3 SN BOTN3 fine_group_8
XSAMPLEN3 VIN BOTN3 SAMPLE3 SAMPLE3_B VDDA VSS fine_switch_8
XHOLDN3 BOTN3 VOP HOLD3 HOLD3_B VDDA VSS fine_switch_8
XVCMN3 BOTN3 VCM SEL3_B SEL3 VDDA VSS fine_switch_8

XCP4 SP BOTP4 fine_group_16
XSAMPLEP4 VIP BOTP4 SAMPLE4 SAMPLE4_B VDDA VSS fine_switch_16
XHOLDP4 BOTP4 VON HOLD4 HOLD4_B VDDA VSS fine_switch_16
XVCMP4 BOTP4 VCM SEL4_B SEL4 VDDA VSS fine_switch_16
XCN4 SN BOTN4 fine_group_16
XSAMPLEN4 VIN BOTN4 SAMPLE4 SAMPLE4_B VDDA VSS fine_switch_16
XHOLDN4 BOTN4 VOP HOLD4 HOLD4_B VDDA VSS fine_switch_16
XVCMN4 BOTN4 VCM SEL4_B SEL4 VDDA VSS fine_switch_16

XCP5 SP BOTP5 fine_group_32
XSAMPLEP5 VIP BOTP5 SAMPLE5 SAMPLE5_B VDDA VSS fine_switch_32
XHOLDP5 BOTP5 VON HOLD5 HOLD5_B VDDA VSS fine_switch_32
XVCMP5 BOTP5 VCM SEL5_B SEL5 VDDA VSS fine_switch_32
XCN5 SN BOTN5 fine_group_32
XSAMPLEN5 VIN BOTN5 SAMPLE5 SAMPLE5_B VDDA VSS fine_switch_32
XHOLDN5 BOTN5 VOP HOLD5 HOLD5_B VDDA VSS fine_switch_32
XVCMN5 BOTN5 VCM SEL5_B SEL5 VDDA VSS fine_switch_32

.ends fine_array
