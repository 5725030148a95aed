* Doolga gain word changed every sample

.include benches/harness.spice
* the word changes inside the run, which needs the project's tighter tolerance
.option reltol=1e-4
.param tper=500n
* word delay after each rising edge, both ends of the logic's range
* The first six words arrive early and the second six late, so every
* transition is taken at both delays in one run.
.param early=0.2n late=20n

* clock, p1 while CLK is high
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
Vpd pd_s 0 0
Vpre pre_s 0 pwl(0 {vddd} {2.5*tper+0.5n} {vddd} {2.5*tper+1.5n} 0)

* words 191 192 191 255 192 255, twice, one for each sample
* The word for the sample taken at falling edge k+3 is presented after rising edge k+2.
Vg7 g7_s 0 pwl(0 {1*vddd})
Vg6 g6_s 0 pwl(0 {0*vddd} {3.5*tper+early} {0*vddd} {3.5*tper+early+1n} {1*vddd} {4.5*tper+early} {1*vddd} {4.5*tper+early+1n} {0*vddd} {5.5*tper+early} {0*vddd} {5.5*tper+early+1n} {1*vddd} {8.5*tper+late} {1*vddd} {8.5*tper+late+1n} {0*vddd} {9.5*tper+late} {0*vddd} {9.5*tper+late+1n} {1*vddd} {10.5*tper+late} {1*vddd} {10.5*tper+late+1n} {0*vddd} {11.5*tper+late} {0*vddd} {11.5*tper+late+1n} {1*vddd})
Vg5 g5_s 0 pwl(0 {1*vddd} {3.5*tper+early} {1*vddd} {3.5*tper+early+1n} {0*vddd} {4.5*tper+early} {0*vddd} {4.5*tper+early+1n} {1*vddd} {6.5*tper+early} {1*vddd} {6.5*tper+early+1n} {0*vddd} {7.5*tper+early} {0*vddd} {7.5*tper+early+1n} {1*vddd} {9.5*tper+late} {1*vddd} {9.5*tper+late+1n} {0*vddd} {10.5*tper+late} {0*vddd} {10.5*tper+late+1n} {1*vddd} {12.5*tper+late} {1*vddd} {12.5*tper+late+1n} {0*vddd} {13.5*tper+late} {0*vddd} {13.5*tper+late+1n} {1*vddd})
Vg4 g4_s 0 pwl(0 {1*vddd} {3.5*tper+early} {1*vddd} {3.5*tper+early+1n} {0*vddd} {4.5*tper+early} {0*vddd} {4.5*tper+early+1n} {1*vddd} {6.5*tper+early} {1*vddd} {6.5*tper+early+1n} {0*vddd} {7.5*tper+early} {0*vddd} {7.5*tper+early+1n} {1*vddd} {9.5*tper+late} {1*vddd} {9.5*tper+late+1n} {0*vddd} {10.5*tper+late} {0*vddd} {10.5*tper+late+1n} {1*vddd} {12.5*tper+late} {1*vddd} {12.5*tper+late+1n} {0*vddd} {13.5*tper+late} {0*vddd} {13.5*tper+late+1n} {1*vddd})
Vg3 g3_s 0 pwl(0 {1*vddd} {3.5*tper+early} {1*vddd} {3.5*tper+early+1n} {0*vddd} {4.5*tper+early} {0*vddd} {4.5*tper+early+1n} {1*vddd} {6.5*tper+early} {1*vddd} {6.5*tper+early+1n} {0*vddd} {7.5*tper+early} {0*vddd} {7.5*tper+early+1n} {1*vddd} {9.5*tper+late} {1*vddd} {9.5*tper+late+1n} {0*vddd} {10.5*tper+late} {0*vddd} {10.5*tper+late+1n} {1*vddd} {12.5*tper+late} {1*vddd} {12.5*tper+late+1n} {0*vddd} {13.5*tper+late} {0*vddd} {13.5*tper+late+1n} {1*vddd})
Vg2 g2_s 0 pwl(0 {1*vddd} {3.5*tper+early} {1*vddd} {3.5*tper+early+1n} {0*vddd} {4.5*tper+early} {0*vddd} {4.5*tper+early+1n} {1*vddd} {6.5*tper+early} {1*vddd} {6.5*tper+early+1n} {0*vddd} {7.5*tper+early} {0*vddd} {7.5*tper+early+1n} {1*vddd} {9.5*tper+late} {1*vddd} {9.5*tper+late+1n} {0*vddd} {10.5*tper+late} {0*vddd} {10.5*tper+late+1n} {1*vddd} {12.5*tper+late} {1*vddd} {12.5*tper+late+1n} {0*vddd} {13.5*tper+late} {0*vddd} {13.5*tper+late+1n} {1*vddd})
Vg1 g1_s 0 pwl(0 {1*vddd} {3.5*tper+early} {1*vddd} {3.5*tper+early+1n} {0*vddd} {4.5*tper+early} {0*vddd} {4.5*tper+early+1n} {1*vddd} {6.5*tper+early} {1*vddd} {6.5*tper+early+1n} {0*vddd} {7.5*tper+early} {0*vddd} {7.5*tper+early+1n} {1*vddd} {9.5*tper+late} {1*vddd} {9.5*tper+late+1n} {0*vddd} {10.5*tper+late} {0*vddd} {10.5*tper+late+1n} {1*vddd} {12.5*tper+late} {1*vddd} {12.5*tper+late+1n} {0*vddd} {13.5*tper+late} {0*vddd} {13.5*tper+late+1n} {1*vddd})
Vg0 g0_s 0 pwl(0 {1*vddd} {3.5*tper+early} {1*vddd} {3.5*tper+early+1n} {0*vddd} {4.5*tper+early} {0*vddd} {4.5*tper+early+1n} {1*vddd} {6.5*tper+early} {1*vddd} {6.5*tper+early+1n} {0*vddd} {7.5*tper+early} {0*vddd} {7.5*tper+early+1n} {1*vddd} {9.5*tper+late} {1*vddd} {9.5*tper+late+1n} {0*vddd} {10.5*tper+late} {0*vddd} {10.5*tper+late+1n} {1*vddd} {12.5*tper+late} {1*vddd} {12.5*tper+late+1n} {0*vddd} {13.5*tper+late} {0*vddd} {13.5*tper+late+1n} {1*vddd})

* constant input, positive for six samples and then negative
* The input is 90% of the 0.8 Vpp output at code 255.
.param amp=0.0228
Vdiff vd 0 pwl(0 {amp} {8*tper+20n} {amp} {8*tper+21n} {-amp})
Bsp src_p 0 V = vdd/2 + 0.5*v(vd)
Bsn src_n 0 V = vdd/2 - 0.5*v(vd)

.control
set num_threads=1
save v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
tran 0.2n 7.52u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
.endc

.end
