* Doolga macro top

.subckt doolga VDDA VDDD VSS INP INN VCM CLK PD RST_N GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
+ OUTP OUTN READY

* control logic on VDDD, the routed standard cells
xctrl VDDD VSS CLK RST_N PD GAIN7 GAIN6 GAIN5 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0
+ g7 g6 g5 g4 g3 g2 g1 g0 pd_core pre_core READY doolga_ctrl

* analog core
xcore VDDA VDDD VSS INP INN VCM CLK pd_core pre_core g7 g6 g5 g4 g3 g2 g1 g0 OUTP OUTN doolga_core

* estimated wire loads
* The logic sits beside the clock generator, and its outputs run to the bias,
* both op-amps, the coarse stage and fine_control. These are the runs from the
* logic's pins to the core. The routes inside the logic, up to its pins, come
* with its routed netlist (build/logic/doolga_ctrl.spice, from the SPEF).
xw_pd_core pd_core VSS cparasitic c=40f
xw_pre_core pre_core VSS cparasitic c=40f
xw_g7 g7 VSS cparasitic c=20f
xw_g6 g6 VSS cparasitic c=20f
xw_g5 g5 VSS cparasitic c=20f
xw_g4 g4 VSS cparasitic c=20f
xw_g3 g3 VSS cparasitic c=20f
xw_g2 g2 VSS cparasitic c=20f
xw_g1 g1 VSS cparasitic c=20f
xw_g0 g0 VSS cparasitic c=20f

.ends doolga
