* Doolga core bench harness

.include circuit/doolga_core.spice
.include benches/harness_common.spice

* KLU solves the whole circuit's matrix about 10% faster than ngspice's sparse solver.
* The truncation-error factor trtol is 25 in place of ngspice's 7: the step after each
* clock edge grows faster, at 0.7 to 0.75 times the CPU time, while the gain at code 255
* moved by 4e-5 dB, each gain step by 5e-5 dB and THD by 0.4 dB at -92.6 dBc
* (doc/design_notes.md, "Step control in the sampled decks"). The settling deck, which
* times a waveform, sets trtol 7 again.
.option klu trtol=25

* preset pin, driven by hand from each deck
Rpre pre_s pre 50
.param preset_delay=0
.param powered=0

xdut vdda vddd 0 inp inn vcm_pin clk pd pre g7 g6 g5 g4 g3 g2 g1 g0 outp outn doolga_core
