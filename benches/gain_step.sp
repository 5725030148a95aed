* Doolga gain step across a coarse boundary

.include benches/harness.spice
.param tper=500n
* code-1 for the samples at 3 and 4 periods, code from 6 periods on
* The word changes 20 ns after the falling edge at 5 periods, once the last
* code-1 output has been read. A change while an output is held kicks it, so the
* sample taken at that edge, whose hold sees the change, is left out of the fit.
.param word={code} word_a={code-1} word_b={code} t_switch={5*tper+20n}
.include benches/code_word.spice

* clock, p1 while CLK is high
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
.include benches/next_stage_clock.spice
Vpd pd_s 0 0
Vpre pre_s 0 pwl(0 {vddd} {2.5*tper+0.5n} {vddd} {2.5*tper+1.5n} 0)

* mirrored levels up to 90% of the 0.8 Vpp output of the upper code
* Each level is held from 20 ns after one falling edge to 20 ns after the next.
* Code-1 takes +1 and -0.75 of amp, code +0.75 and -1, and the left-out sample
* repeats -0.75.
.param gnom={pwr(2,floor(word/64))*(192+word-64*floor(word/64))/(192-word+64*floor(word/64))}
.param amp={0.36/gnom}
Vdiff vd 0 pwl(0 {amp}
+ {3*tper+20n} {amp} {3*tper+21n} {-0.75*amp}
+ {5*tper+20n} {-0.75*amp} {5*tper+21n} {0.75*amp}
+ {6*tper+20n} {0.75*amp} {6*tper+21n} {-amp})
Bsp src_p 0 V = vdd/2 + 0.5*v(vd)
Bsn src_n 0 V = vdd/2 - 0.5*v(vd)

.control
set num_threads=1
save v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
tran 0.2n 4.02u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
.endc

.end
