* Doolga settling at code 255

.include benches/harness.spice
* the waveform itself is measured, so keep the project's tighter tolerance and
* ngspice's own truncation-error factor
.option reltol=1e-4 trtol=7
.param tper=500n
.param word=255 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

* clock with two stretched samples
* The samples taken at the edges at 4 and 8 periods each get a coarse hold and
* then a fine hold of one microsecond, so every output reaches its final value.
* Every hold starts from shorted outputs, and the fine array loads its two sides
* unequally (224 fF and 186 fF), so a step of each sign is timed.
Vclk clk_s 0 pwl(0 0
+ {0.5*tper} 0 {0.5*tper+1n} {vddd} {tper} {vddd} {tper+1n} 0
+ {1.5*tper} 0 {1.5*tper+1n} {vddd} {2*tper} {vddd} {2*tper+1n} 0
+ {2.5*tper} 0 {2.5*tper+1n} {vddd} {3*tper} {vddd} {3*tper+1n} 0
+ {3.5*tper} 0 {3.5*tper+1n} {vddd} {4*tper} {vddd} {4*tper+1n} 0
+ {6*tper} 0 {6*tper+1n} {vddd} {8*tper} {vddd} {8*tper+1n} 0
+ {10*tper} 0 {10*tper+1n} {vddd} {12*tper} {vddd} {12*tper+1n} 0)
Vpd pd_s 0 0

* the next stage's drives for this clock, timed as in benches/next_stage_clock.spice
Vadc_on adc_on_i 0 pwl(0 0
+ {0.5*tper+2.5n} 0 {0.5*tper+2.7n} {vddd} {tper+0.4n} {vddd} {tper+0.6n} 0
+ {1.5*tper+2.5n} 0 {1.5*tper+2.7n} {vddd} {2*tper+0.4n} {vddd} {2*tper+0.6n} 0
+ {2.5*tper+2.5n} 0 {2.5*tper+2.7n} {vddd} {3*tper+0.4n} {vddd} {3*tper+0.6n} 0
+ {3.5*tper+2.5n} 0 {3.5*tper+2.7n} {vddd} {4*tper+0.4n} {vddd} {4*tper+0.6n} 0
+ {6*tper+2.5n} 0 {6*tper+2.7n} {vddd} {8*tper+0.4n} {vddd} {8*tper+0.6n} 0
+ {10*tper+2.5n} 0 {10*tper+2.7n} {vddd} {12*tper+0.4n} {vddd} {12*tper+0.6n} 0)
Vadc_rst adc_rst_i 0 pwl(0 {vddd}
+ {0.5*tper+0.4n} {vddd} {0.5*tper+0.6n} 0 {tper+2.5n} 0 {tper+2.7n} {vddd}
+ {1.5*tper+0.4n} {vddd} {1.5*tper+0.6n} 0 {2*tper+2.5n} 0 {2*tper+2.7n} {vddd}
+ {2.5*tper+0.4n} {vddd} {2.5*tper+0.6n} 0 {3*tper+2.5n} 0 {3*tper+2.7n} {vddd}
+ {3.5*tper+0.4n} {vddd} {3.5*tper+0.6n} 0 {4*tper+2.5n} 0 {4*tper+2.7n} {vddd}
+ {6*tper+0.4n} {vddd} {6*tper+0.6n} 0 {8*tper+2.5n} 0 {8*tper+2.7n} {vddd}
+ {10*tper+0.4n} {vddd} {10*tper+0.6n} 0 {12*tper+2.5n} 0 {12*tper+2.7n} {vddd})
Vpre pre_s 0 pwl(0 {vddd} {2.5*tper+0.5n} {vddd} {2.5*tper+1.5n} 0)

* full-scale input, +0.4 V at the output from the edge at 4 periods, -0.4 V at 8
.param gnom={pwr(2,floor(word/64))*(192+word-64*floor(word/64))/(192-word+64*floor(word/64))}
.param amp={0.4/gnom}
Vdiff vd 0 pwl(0 {-amp} {3*tper+20n} {-amp} {3*tper+21n} {amp} {6*tper+20n} {amp} {6*tper+21n} {-amp})
Bsp src_p 0 V = vdd/2 + 0.5*v(vd)
Bsn src_n 0 V = vdd/2 - 0.5*v(vd)

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.cop) v(xdut.con)
tran 0.1n 6.01u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(clk) v(outp) v(outn) v(xdut.cop) v(xdut.con)
.endc

.end
