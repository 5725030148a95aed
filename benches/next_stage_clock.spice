* Doolga bench: the next stage's switch drives for a steady CLK of period tper
* CLK rises at tper/2 and crosses mid-supply 0.5 ns later. The next stage samples
* (adc_on) from 2.6 ns after each CLK rise to the CLK fall, and resets (adc_rst) from
* 2.6 ns after each CLK fall to the CLK rise, so the two never overlap and the sample
* opens no later than the core's own p1. Edges of 0.2 ns, then 1 kOhm and 0.2 pF.
Vadc_on adc_on_i 0 pulse(0 {vddd} {tper/2+2.5n} 0.2n 0.2n {tper/2-2.3n} {tper})
Vadc_rst adc_rst_i 0 pulse({vddd} 0 {tper/2+0.4n} 0.2n 0.2n {tper/2+1.9n} {tper})
