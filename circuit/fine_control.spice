* Fine array control

* code latch, transparent while CLK is high
.subckt fine_latch D QB CLK CLKB VDDD VSS
XNT D CLK store VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, drives one inverter
XPT D CLKB store VDDD sg13_lv_pmos w=0.3u l=0.18u ng=1 $ minimum
XNI QB store VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XPI QB store VDDD VDDD sg13_lv_pmos w=0.6u l=0.18u ng=1 $ twice the NMOS
XNF store CLKB keep_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
XNK keep_n QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper
XPF store CLK keep_p VDDD sg13_lv_pmos w=0.6u l=0.18u ng=1 $ weak keeper
XPK keep_p QB VDDD VDDD sg13_lv_pmos w=0.6u l=0.18u ng=1 $ weak keeper
.ends fine_latch

* bit selects, both polarities for the VCM switches and the gates
.subckt fine_select_min IN SEL SELB VDDD VSS
XN1 SELB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, up to 4 units a side
XP1 SELB IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.18u ng=1 $ twice the NMOS
XN2 SEL SELB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XP2 SEL SELB VDDD VDDD sg13_lv_pmos w=0.6u l=0.18u ng=1 $ twice the NMOS
.ends fine_select_min

.subckt fine_select_8 IN SEL SELB VDDD VSS
XN1 SELB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XP1 SELB IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.18u ng=1 $ twice the NMOS
XN2 SEL SELB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ fan-out 8 into 8 units a side
XP2 SEL SELB VDDD VDDD sg13_lv_pmos w=0.8u l=0.18u ng=1 $ twice the NMOS
.ends fine_select_8

.subckt fine_select_16 IN SEL SELB VDDD VSS
XN1 SELB IN VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 $ fan-out 8 into 16 units a side
XP1 SELB IN VDDD VDDD sg13_lv_pmos w=1.1u l=0.18u ng=1 $ twice the NMOS
XN2 SEL SELB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ fan-out 8 into 16 units a side
XP2 SEL SELB VDDD VDDD sg13_lv_pmos w=1.6u l=0.18u ng=1 $ twice the NMOS
.ends fine_select_16

.subckt fine_select_32 IN SEL SELB VDDD VSS
XN1 SELB IN VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 $ fan-out 8 into 32 units a side
XP1 SELB IN VDDD VDDD sg13_lv_pmos w=2.25u l=0.18u ng=2 $ twice the NMOS
XN2 SEL SELB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ fan-out 8 into 32 units a side
XP2 SEL SELB VDDD VDDD sg13_lv_pmos w=3.2u l=0.18u ng=2 $ twice the NMOS
.ends fine_select_32

* gate drivers, NAND of select and phase, then both switch polarities
* Every PMOS here is 0.18 um long, which leaks a third of a 0.13 um device at ff_hot
* with its gate off. NMOS stay at 0.13 um, because longer ones leak more.
.subckt fine_gate_min SEL PHASE ON ONB VDDD VSS
XNA nand SEL mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, up to 4 units a side
XNB mid PHASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XPA nand SEL VDDD VDDD sg13_lv_pmos w=0.3u l=0.18u ng=1 $ minimum
XPB nand PHASE VDDD VDDD sg13_lv_pmos w=0.3u l=0.18u ng=1 $ minimum
XN1 ON nand VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XP1 ON nand VDDD VDDD sg13_lv_pmos w=0.6u l=0.18u ng=1 $ twice the NMOS
XN2 ONB ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XP2 ONB ON VDDD VDDD sg13_lv_pmos w=0.6u l=0.18u ng=1 $ twice the NMOS
.ends fine_gate_min

.subckt fine_gate_8 SEL PHASE ON ONB VDDD VSS
XNA nand SEL mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XNB mid PHASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XPA nand SEL VDDD VDDD sg13_lv_pmos w=0.3u l=0.18u ng=1 $ minimum
XPB nand PHASE VDDD VDDD sg13_lv_pmos w=0.3u l=0.18u ng=1 $ minimum
XN1 ON nand VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XP1 ON nand VDDD VDDD sg13_lv_pmos w=0.6u l=0.18u ng=1 $ twice the NMOS
XN2 ONB ON VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ fan-out 8 into 8 units a side
XP2 ONB ON VDDD VDDD sg13_lv_pmos w=0.8u l=0.18u ng=1 $ twice the NMOS
.ends fine_gate_8

.subckt fine_gate_16 SEL PHASE ON ONB VDDD VSS
XNA nand SEL mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XNB mid PHASE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XPA nand SEL VDDD VDDD sg13_lv_pmos w=0.3u l=0.18u ng=1 $ minimum
XPB nand PHASE VDDD VDDD sg13_lv_pmos w=0.3u l=0.18u ng=1 $ minimum
XN1 ON nand VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 $ fan-out 8 into 16 units a side
XP1 ON nand VDDD VDDD sg13_lv_pmos w=1.1u l=0.18u ng=1 $ twice the NMOS
XN2 ONB ON VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ fan-out 8 into 16 units a side
XP2 ONB ON VDDD VDDD sg13_lv_pmos w=1.6u l=0.18u ng=1 $ twice the NMOS
.ends fine_gate_16

.subckt fine_gate_32 SEL PHASE ON ONB VDDD VSS
XNA nand SEL mid VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 $ fan-out 8 into the first inverter
XNB mid PHASE VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 $ fan-out 8 into the first inverter
XPA nand SEL VDDD VDDD sg13_lv_pmos w=0.65u l=0.18u ng=1 $ fan-out 8 into the first inverter
XPB nand PHASE VDDD VDDD sg13_lv_pmos w=0.65u l=0.18u ng=1 $ fan-out 8 into the first inverter
XN1 ON nand VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 $ fan-out 8 into 32 units a side
XP1 ON nand VDDD VDDD sg13_lv_pmos w=2.25u l=0.18u ng=2 $ twice the NMOS
XN2 ONB ON VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ fan-out 8 into 32 units a side
XP2 ONB ON VDDD VDDD sg13_lv_pmos w=3.2u l=0.18u ng=2 $ twice the NMOS
.ends fine_gate_32

.subckt fine_gate_192 SEL PHASE ON ONB VDDD VSS
XNA nand SEL mid VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ fan-out 6 into the first inverter
XNB mid PHASE VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ fan-out 6 into the first inverter
XPA nand SEL VDDD VDDD sg13_lv_pmos w=1.6u l=0.18u ng=1 $ fan-out 6 into the first inverter
XPB nand PHASE VDDD VDDD sg13_lv_pmos w=1.6u l=0.18u ng=1 $ fan-out 6 into the first inverter
XN1 ON nand VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ 0.35 ns edges into 192 units a side at ss_cold
XP1 ON nand VDDD VDDD sg13_lv_pmos w=6.6u l=0.18u ng=3 $ about twice the NMOS
XN2 ONB ON VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=2 $ 0.35 ns edges into 192 units a side at ss_cold
XP2 ONB ON VDDD VDDD sg13_lv_pmos w=9.6u l=0.18u ng=4 $ about twice the NMOS
.ends fine_gate_192

.subckt fine_control VDDD VSS G5 G4 G3 G2 G1 G0 P1 P1B P2 P2B
+ SAMPLEA SAMPLEA_B HOLDA HOLDA_B
+ SAMPLE0 SAMPLE0_B HOLD0 HOLD0_B SEL0 SEL0_B
+ SAMPLE1 SAMPLE1_B HOLD1 HOLD1_B SEL1 SEL1_B
+ SAMPLE2 SAMPLE2_B HOLD2 HOLD2_B SEL2 SEL2_B
+ SAMPLE3 SAMPLE3_B HOLD3 HOLD3_B SEL3 SEL3_B
+ SAMPLE4 SAMPLE4_B HOLD4 HOLD4_B SEL4 SEL4_B
+ SAMPLE5 SAMPLE5_B HOLD5 HOLD5_B SEL5 SEL5_B

* latch the code in p1, then in p2
* The word changes about 0.5 ns after CLK rises, before p2 has fallen, so a
* single latch open in p2 would take the next word.
XLATCH1_0 G0 code0_b P1 P1B VDDD VSS fine_latch
XLATCH2_0 code0_b code0 P2 P2B VDDD VSS fine_latch
XLATCH1_1 G1 code1_b P1 P1B VDDD VSS fine_latch
XLATCH2_1 code1_b code1 P2 P2B VDDD VSS fine_latch
XLATCH1_2 G2 code2_b P1 P1B VDDD VSS fine_latch
XLATCH2_2 code2_b code2 P2 P2B VDDD VSS fine_latch
XLATCH1_3 G3 code3_b P1 P1B VDDD VSS fine_latch
XLATCH2_3 code3_b code3 P2 P2B VDDD VSS fine_latch
XLATCH1_4 G4 code4_b P1 P1B VDDD VSS fine_latch
XLATCH2_4 code4_b code4 P2 P2B VDDD VSS fine_latch
XLATCH1_5 G5 code5_b P1 P1B VDDD VSS fine_latch
XLATCH2_5 code5_b code5 P2 P2B VDDD VSS fine_latch

* buffer the selects
XSELECT0 code0 SEL0 SEL0_B VDDD VSS fine_select_min
XSELECT1 code1 SEL1 SEL1_B VDDD VSS fine_select_min
XSELECT2 code2 SEL2 SEL2_B VDDD VSS fine_select_min
XSELECT3 code3 SEL3 SEL3_B VDDD VSS fine_select_8
XSELECT4 code4 SEL4 SEL4_B VDDD VSS fine_select_16
XSELECT5 code5 SEL5 SEL5_B VDDD VSS fine_select_32

* gate each group with its phase
XGATESA VDDD P2 SAMPLEA SAMPLEA_B VDDD VSS fine_gate_192
XGATEHA VDDD P1 HOLDA HOLDA_B VDDD VSS fine_gate_192
XGATES0 SEL0 P2 SAMPLE0 SAMPLE0_B VDDD VSS fine_gate_min
XGATEH0 SEL0 P1 HOLD0 HOLD0_B VDDD VSS fine_gate_min
XGATES1 SEL1 P2 SAMPLE1 SAMPLE1_B VDDD VSS fine_gate_min
XGATEH1 SEL1 P1 HOLD1 HOLD1_B VDDD VSS fine_gate_min
XGATES2 SEL2 P2 SAMPLE2 SAMPLE2_B VDDD VSS fine_gate_min
XGATEH2 SEL2 P1 HOLD2 HOLD2_B VDDD VSS fine_gate_min
XGATES3 SEL3 P2 SAMPLE3 SAMPLE3_B VDDD VSS fine_gate_8
XGATEH3 SEL3 P1 HOLD3 HOLD3_B VDDD VSS fine_gate_8
XGATES4 SEL4 P2 SAMPLE4 SAMPLE4_B VDDD VSS fine_gate_16
XGATEH4 SEL4 P1 HOLD4 HOLD4_B VDDD VSS fine_gate_16
XGATES5 SEL5 P2 SAMPLE5 SAMPLE5_B VDDD VSS fine_gate_32
XGATEH5 SEL5 P1 HOLD5 HOLD5_B VDDD VSS fine_gate_32

.ends fine_control
