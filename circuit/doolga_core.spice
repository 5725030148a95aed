* Doolga analog top

.subckt doolga_core VDDA VDDD VSS INP INN VCM CLK PD PRE G7 G6 G5 G4 G3 G2 G1 G0 OUTP OUTN

* bias and clocks
xbias VDDA VSS PD vbp vbpc vbn vbnc vcmi bias
xclk VDDD VSS CLK PD p1 p1b p1a p1ab p2 p2b p2a p2ab clkgen

* coarse stage, samples in p1
xcs VDDA VDDD VSS INP INN VCM vcmi csp csn cop con G7 G6 p1 p1b p1a p1ab p2 p2b p2a p2ab coarse_stage
xopc VDDA VSS csn csp cop con VCM vbp vbpc vbn vbnc PRE p1 p1b p2 p2b PD opamp_coarse

* fine stage, samples in p2
xfa VDDA VDDD VSS cop con OUTP OUTN VCM vcmi fsp fsn G5 G4 G3 G2 G1 G0 p1 p1b p1a p1ab p2 p2b p2a p2ab fine_array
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

.ends doolga_core
