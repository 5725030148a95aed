* Doolga macro bench harness

.include circuit/doolga_core.spice
.include circuit/doolga.spice
.include build/logic/doolga_ctrl.spice
.include benches/harness_common.spice

* ngspice's sparse solver: with KLU the power-down operating point of the rail-1
* wake-up case at ss_cold stopped on a singular matrix in the clock generator's delay
* (gmin and source stepping both failed), at reltol 1e-3 and 1e-4 alike, where the
* sparse solver converges (doc/design_notes.md, "Timestep too small at the CLK edges").
.option sparse

* ngspice's own truncation-error factor: with trtol 25 the function run at ss_cold read
* the gain 1.13 dB low, and 0.40 dB high with 2 ns steps, against +0.003 dB at trtol 7.
* A fine code latch's 1 fF store node flipped within one time step that the truncation
* test let pass, as its charge lies below chgtol (doc/design_notes.md, "Fine code latch
* flipped at trtol 25").
.option trtol=7

* supplies at full level from the start, and their values for the decks' checks
.param powered=1
.csparam vdd={vdd}
.csparam vddd={vddd}

* In power-down the summing nodes, plates and outputs float on off devices, and at
* ss_cold the power-down operating point came out singular. A 1 TOhm shunt on every
* node gives them a level. It draws about a picoampere a node and discharges a 1 pF
* plate with a time constant of 1 s.
.option rshunt=1e12

* reset held in the operating point, released before the first CLK rising edge
Vrst rst_s 0 pwl(0 0 200n 0 201n {vddd})
Rrst rst_s rst_n 50

* The logic releases the core's preset 3 periods later than the core decks do by
* hand, so the input staircase is delayed by as much.
.param preset_delay={3*tper}

xdut vdda vddd 0 inp inn vcm_pin clk pd rst_n g7 g6 g5 g4 g3 g2 g1 g0 outp outn ready doolga
Cready ready 0 50f
