* Doolga gain at one code

.include benches/harness.spice
.param tper=500n
.param word={code} word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

* clock, p1 while CLK is high
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
.include benches/next_stage_clock.spice
Vpd pd_s 0 0
Vpre pre_s 0 pwl(0 {vddd} {2.5*tper+0.5n} {vddd} {2.5*tper+1.5n} 0)

* two levels, 90% and 68% of the 0.8 Vpp output, for slope and offset
.param amp={0.36/gnom}
.include benches/input_steps.spice

.control
set num_threads=1
save v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
tran 0.2n 2.52u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
.endc

.end
