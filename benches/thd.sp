* Doolga distortion at code 255

.include benches/harness.spice
.param tper=500n
.param word=255 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
.include benches/next_stage_clock.spice
Vpd pd_s 0 0
Vpre pre_s 0 pwl(0 {vddd} {2.5*tper+0.5n} {vddd} {2.5*tper+1.5n} 0)

* three cycles in 32 samples, 0.8 Vpp differential at the output
.param gnom={pwr(2,floor(word/64))*(192+word-64*floor(word/64))/(192-word+64*floor(word/64))}
.param amp={0.4/gnom}
Vdiff vd 0 sin(0 {amp} {3/(32*tper)} 0)
Bsp src_p 0 V = vdd/2 + 0.5*v(vd)
Bsn src_n 0 V = vdd/2 - 0.5*v(vd)

.control
set num_threads=1
save v(clk) v(src_p) v(src_n) v(outp) v(outn)
tran 0.2n 18.02u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(clk) v(src_p) v(src_n) v(outp) v(outn)
.endc

.end
