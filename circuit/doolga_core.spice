* Doolga analog top

.subckt doolga_core VDDA VDDD VSS INP INN VCM CLK PD PRE G7 G6 G5 G4 G3 G2 G1 G0 OUTP OUTN

* bias and clocks
xbias VDDA VSS PD vbp vbpc vbn vbnc vcmi bias
xclk VDDD VSS CLK PD p1 p1b p1a p1ab p2 p2b p2a p2ab clkgen

* coarse stage, samples in p1
xcc VDDD VSS G7 G6 p1 p1b p1a p1ab p2 p2b
+ flip_one flip_one_b flip_spare flip_spare_b flip_two flip_two_b flip_four flip_four_b
+ short_one short_one_b short_spare short_spare_b short_two short_two_b short_four short_four_b
+ coarse_control
xca VDDA VSS INP INN cop con vcmi csp csn p1 p1b p1a
+ flip_one flip_one_b flip_spare flip_spare_b flip_two flip_two_b flip_four flip_four_b
+ short_one short_one_b short_spare short_spare_b short_two short_two_b short_four short_four_b
+ coarse_array
xopc VDDA VSS csn csp cop con VCM vbp vbpc vbn vbnc PRE p1 p1b p2 p2b PD opamp_coarse

* fine stage, samples in p2
xfc VDDD VSS G5 G4 G3 G2 G1 G0 p1 p1b p2 p2b
+ sample_a sample_a_b hold_a hold_a_b
+ sample0 sample0_b hold0 hold0_b sel0 sel0_b
+ sample1 sample1_b hold1 hold1_b sel1 sel1_b
+ sample2 sample2_b hold2 hold2_b sel2 sel2_b
+ sample3 sample3_b hold3 hold3_b sel3 sel3_b
+ sample4 sample4_b hold4 hold4_b sel4 sel4_b
+ sample5 sample5_b hold5 hold5_b sel5 sel5_b
+ fine_control
xfa VDDA VSS cop con OUTP OUTN VCM vcmi fsp fsn p2a
+ sample_a sample_a_b hold_a hold_a_b
+ sample0 sample0_b hold0 hold0_b sel0 sel0_b
+ sample1 sample1_b hold1 hold1_b sel1 sel1_b
+ sample2 sample2_b hold2 hold2_b sel2 sel2_b
+ sample3 sample3_b hold3 hold3_b sel3 sel3_b
+ sample4 sample4_b hold4 hold4_b sel4 sel4_b
+ sample5 sample5_b hold5 hold5_b sel5 sel5_b
+ fine_array
xopf VDDA VSS fsn fsp OUTP OUTN VCM vbp vbpc vbn vbnc PRE p2 p2b p1 p1b PD opamp_fine

* estimated wire loads
* Summing nodes are short top-plate runs next to the op-amp inputs.
xw_csp csp VSS cparasitic c=15f
xw_csn csn VSS cparasitic c=15f
xw_fsp fsp VSS cparasitic c=10f
xw_fsn fsn VSS cparasitic c=10f
* Coarse outputs cross from the coarse op-amp to the fine array.
xw_cop cop VSS cparasitic c=40f
xw_con con VSS cparasitic c=40f
xw_outp OUTP VSS cparasitic c=30f
xw_outn OUTN VSS cparasitic c=30f
xw_vcmi vcmi VSS cparasitic c=60f
xw_vcm VCM VSS cparasitic c=60f
* Phase lines run along both stages and both op-amps.
xw_p1 p1 VSS cparasitic c=80f
xw_p1b p1b VSS cparasitic c=80f
xw_p1a p1a VSS cparasitic c=60f
xw_p1ab p1ab VSS cparasitic c=60f
xw_p2 p2 VSS cparasitic c=80f
xw_p2b p2b VSS cparasitic c=80f
xw_p2a p2a VSS cparasitic c=60f
xw_p2ab p2ab VSS cparasitic c=60f
xw_vbp vbp VSS cparasitic c=20f
xw_vbpc vbpc VSS cparasitic c=20f
xw_vbn vbn VSS cparasitic c=20f
xw_vbnc vbnc VSS cparasitic c=20f
* Gate lines run from fine_control to the switch row along the array's edge.
xw_sample_a sample_a VSS cparasitic c=20f
xw_sample_a_b sample_a_b VSS cparasitic c=20f
xw_hold_a hold_a VSS cparasitic c=20f
xw_hold_a_b hold_a_b VSS cparasitic c=20f
xw_sample0 sample0 VSS cparasitic c=20f
xw_sample0_b sample0_b VSS cparasitic c=20f
xw_hold0 hold0 VSS cparasitic c=20f
xw_hold0_b hold0_b VSS cparasitic c=20f
xw_sel0 sel0 VSS cparasitic c=20f
xw_sel0_b sel0_b VSS cparasitic c=20f
xw_sample1 sample1 VSS cparasitic c=20f
xw_sample1_b sample1_b VSS cparasitic c=20f
xw_hold1 hold1 VSS cparasitic c=20f
xw_hold1_b hold1_b VSS cparasitic c=20f
xw_sel1 sel1 VSS cparasitic c=20f
xw_sel1_b sel1_b VSS cparasitic c=20f
xw_sample2 sample2 VSS cparasitic c=20f
xw_sample2_b sample2_b VSS cparasitic c=20f
xw_hold2 hold2 VSS cparasitic c=20f
xw_hold2_b hold2_b VSS cparasitic c=20f
xw_sel2 sel2 VSS cparasitic c=20f
xw_sel2_b sel2_b VSS cparasitic c=20f
xw_sample3 sample3 VSS cparasitic c=20f
xw_sample3_b sample3_b VSS cparasitic c=20f
xw_hold3 hold3 VSS cparasitic c=20f
xw_hold3_b hold3_b VSS cparasitic c=20f
xw_sel3 sel3 VSS cparasitic c=20f
xw_sel3_b sel3_b VSS cparasitic c=20f
xw_sample4 sample4 VSS cparasitic c=20f
xw_sample4_b sample4_b VSS cparasitic c=20f
xw_hold4 hold4 VSS cparasitic c=20f
xw_hold4_b hold4_b VSS cparasitic c=20f
xw_sel4 sel4 VSS cparasitic c=20f
xw_sel4_b sel4_b VSS cparasitic c=20f
xw_sample5 sample5 VSS cparasitic c=20f
xw_sample5_b sample5_b VSS cparasitic c=20f
xw_hold5 hold5 VSS cparasitic c=20f
xw_hold5_b hold5_b VSS cparasitic c=20f
xw_sel5 sel5 VSS cparasitic c=20f
xw_sel5_b sel5_b VSS cparasitic c=20f
* Gate lines run from coarse_control to the coarse array's switch row.
xw_flip_one flip_one VSS cparasitic c=20f
xw_flip_one_b flip_one_b VSS cparasitic c=20f
xw_flip_spare flip_spare VSS cparasitic c=20f
xw_flip_spare_b flip_spare_b VSS cparasitic c=20f
xw_flip_two flip_two VSS cparasitic c=20f
xw_flip_two_b flip_two_b VSS cparasitic c=20f
xw_flip_four flip_four VSS cparasitic c=20f
xw_flip_four_b flip_four_b VSS cparasitic c=20f
xw_short_one short_one VSS cparasitic c=20f
xw_short_one_b short_one_b VSS cparasitic c=20f
xw_short_spare short_spare VSS cparasitic c=20f
xw_short_spare_b short_spare_b VSS cparasitic c=20f
xw_short_two short_two VSS cparasitic c=20f
xw_short_two_b short_two_b VSS cparasitic c=20f
xw_short_four short_four VSS cparasitic c=20f
xw_short_four_b short_four_b VSS cparasitic c=20f

.ends doolga_core
