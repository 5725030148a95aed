* Doolga function at code 160

.include benches/harness_macro.spice
.param tper=500n
.param word=160 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

* clock, p1 while CLK is high, and PD released from the operating point
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
.include benches/next_stage_clock.spice
Vpd pd_s 0 pwl(0 {vddd} 1n {vddd} 2n 0)

* two levels, 90% and 68% of the 0.8 Vpp output, for slope and offset
.param amp={0.36/gnom}
.include benches/input_steps.spice

.control
set num_threads=1
* start from the power-down operating point
* ngspice falls back to a transient start when the operating point fails. That
* start is cut to 1 ps, which leaves the 5 ns VCM filter where the failed solution
* left it, and the run stops unless VCM and the logic's power-down outputs are right.
optran 0 1 1 1p 1p 0
let op_bad = 1
op
let op_bad = (abs(v(vcm) - vdd/2) gt 0.005*vdd) + (v(xdut.pd_core) lt 0.9*vddd) + (v(xdut.pre_core) lt 0.9*vddd)
if op_bad gt 0
  echo "function: no power-down operating point, no figures"
  quit 1
end
save v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
tran 0.2n 4.02u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
.endc

.end
