* Doolga active power at 2 MS/s

.include benches/harness_macro.spice
.param tper=500n
.param word=255 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
Vpd pd_s 0 0

* full-scale staircase
.param amp={0.36/gnom}
.include benches/input_steps.spice

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vddd)
tran 0.2n 5u 0 2n uic
* average over two whole periods after the preset, logic included
let power_a = -i(vdda) * v(vdda) * 1e6
let power_d = -i(vddd) * v(vddd) * 1e6
meas tran p_analog_uw avg power_a from=4u to=5u
meas tran p_digital_uw avg power_d from=4u to=5u
let p_active = p_analog_uw + p_digital_uw
echo "p_active_uw = $&p_active"
.endc

.end
