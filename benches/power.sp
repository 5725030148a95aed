* Doolga active power at 2 MS/s

.include benches/harness_macro.spice
.param tper=500n
.param word=255 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

* clock, and PD released from the operating point
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
.include benches/next_stage_clock.spice
Vpd pd_s 0 pwl(0 {vddd} 1n {vddd} 2n 0)

* full-scale staircase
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
  echo "power: no power-down operating point, no figures"
  quit 1
end
save i(vdda) i(vddd) v(vdda) v(vddd)
* 10 ns steps between the clock edges, as in the sampled decks: at tt the power read
* 487.81 uW against 487.82 uW with 2 ns steps, in 202 s of CPU against 248 s.
tran 0.2n 5u 0 10n
* average over two whole periods after the preset, logic included
let power_a = -i(vdda) * v(vdda) * 1e6
let power_d = -i(vddd) * v(vddd) * 1e6
meas tran p_analog_uw avg power_a from=4u to=5u
meas tran p_digital_uw avg power_d from=4u to=5u
let p_active = p_analog_uw + p_digital_uw
echo "p_active_uw = $&p_active"
.endc

.end
