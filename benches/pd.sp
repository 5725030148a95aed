* Doolga power-down current

.include benches/harness.spice
.param tper=500n
.param word=255 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

* clock keeps running, power-down and preset held high
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
Vpd pd_s 0 {vddd}
Vpre pre_s 0 {vddd}
Bsp src_p 0 V = vdd/2 + 0.01
Bsn src_n 0 V = vdd/2 - 0.01

.control
set num_threads=1
save i(vdda) i(vddd)
tran 0.5n 4u 0 5n uic
* average over four clock periods once the state is set
meas tran ia avg i(vdda) from=2u to=4u
meas tran id avg i(vddd) from=2u to=4u
let i_pd = -(ia + id) * 1e6
let i_pd_a = -ia * 1e6
let i_pd_d = -id * 1e6
print i_pd_a i_pd_d
echo "i_pd_ua = $&i_pd"
.endc

.end
