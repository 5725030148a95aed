* Doolga function at code 160

.include benches/harness_macro.spice
* With the logic in, KLU stopped with a timestep too small on VCM at one corner or
* another (ff_hot at 1e-3, ss_hot at 1e-4), as did the sparse solver at 1e-3. The
* sparse solver at 1e-4 passed at every corner, as in pd.
.option reltol=1e-4 sparse
.param tper=500n
.param word=160 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

* clock, p1 while CLK is high
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
Vpd pd_s 0 0

* two levels, 90% and 68% of the 0.8 Vpp output, for slope and offset
.param amp={0.36/gnom}
.include benches/input_steps.spice

.control
set num_threads=1
save v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
tran 0.2n 4.02u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
.endc

.end
