* Doolga core bench harness

.include circuit/doolga_core.spice
.include benches/harness_common.spice

* KLU solves the whole circuit's matrix about 10% faster than ngspice's sparse solver.
.option klu

* preset pin, driven by hand from each deck
Rpre pre_s pre 50
.param preset_delay=0
.param powered=0

xdut vdda vddd 0 inp inn vcm_pin clk pd pre g7 g6 g5 g4 g3 g2 g1 g0 outp outn doolga_core
