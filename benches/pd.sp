* Doolga power-down current

.include benches/harness_macro.spice
.param tper=500n
.param word=255 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

* clock keeps running, PD raised again once the word is in the core
* Each run starts from the power-down operating point. The logic registers the
* word only while it is awake, at the third CLK rising edge, and fine_control
* takes it through its second latch in the p2 after that. PD is therefore released
* for 3.5 periods, and the logic's registers clear at once when it rises. Code 0
* is the reset word, so that run keeps PD high throughout.
.param wake=1
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
.include benches/next_stage_clock.spice
Vpd pd_s 0 pwl(0 {vddd} 1n {vddd} 2n {vddd*(1-wake)} {3.5*tper+20n} {vddd*(1-wake)} {3.5*tper+21n} {vddd})
Bsp src_p 0 V = vdd/2 + 0.01
Bsn src_n 0 V = vdd/2 - 0.01

.control
set num_threads=1
save i(vdda) i(vddd) i(vvcm_pin) v(vcm) v(xdut.g7) v(xdut.g0) v(xdut.pd_core) v(xdut.pre_core)
let worst = -1
let worst_a = 0
let worst_d = 0
let worst_c = 0
let fails = 0

* run code 255, then code 0 with every Cx unit on VCM
* The VCM pin current is taken as a magnitude, because a current that the
* macro pushes into the VCM source loads the channel's buffer as much as one
* it draws. Floating plates still drift for about 1 us after PD rises, at 1.77 us
* or at power-on, so the average starts 1.23 us after that and lasts 1 us.
foreach code 255 0
  alterparam word=$code
  alterparam word_a=$code
  alterparam word_b=$code
  let start = 3u
  if $code eq 0
    alterparam wake=0
    let start = 2u
  end
  let stop = start + 1u
  reset

  * start from the power-down operating point
  * ngspice falls back to a transient start when the operating point fails. That
  * start is cut to 1 ps, which leaves the 5 ns VCM filter where the failed solution
  * left it, and the run stops unless VCM and the logic's power-down outputs are right.
  optran 0 1 1 1p 1p 0
  let op_bad = 1
  op
  let op_bad = (abs(v(vcm) - vdd/2) gt 0.005*vdd) + (v(xdut.pd_core) lt 0.9*vddd) + (v(xdut.pre_core) lt 0.9*vddd)
  if op_bad gt 0
    echo "pd: code $code, no power-down operating point, no figures"
    quit 1
  end
  tran 0.5n $&stop 0 5n
  meas tran bit7 find v(xdut.g7) at=$&start
  meas tran bit0 find v(xdut.g0) at=$&start
  let seen = (bit7 gt 0.5)*128 + (bit0 gt 0.5)
  let expect = ($code gt 0)*129
  if seen ne expect
    echo "pd: code $code did not reach the core"
    let fails = fails + 1
  end

  * check that the logic holds the core in power-down and preset
  meas tran core_pd find v(xdut.pd_core) at=$&start
  meas tran core_pre find v(xdut.pre_core) at=$&start
  let awake = (core_pd lt 0.5) + (core_pre lt 0.5)
  if awake gt 0
    echo "pd: code $code, the logic left the core awake"
    let fails = fails + 1
  end

  meas tran ia avg i(vdda) from=$&start to=$&stop
  meas tran id avg i(vddd) from=$&start to=$&stop
  meas tran ic avg i(vvcm_pin) from=$&start to=$&stop
  let share_a = -ia*1e6
  let share_d = -id*1e6
  let share_c = abs(ic)*1e6
  let total = share_a + share_d + share_c
  echo "i_pd_vdda_ua_code$code = $&share_a"
  echo "i_pd_vddd_ua_code$code = $&share_d"
  echo "i_pd_vcm_ua_code$code = $&share_c"
  echo "i_pd_ua_code$code = $&total"
  if total gt worst
    let worst = total
    let worst_a = share_a
    let worst_d = share_d
    let worst_c = share_c
  end
end

* report the larger sum with its shares
if fails gt 0
  echo "pd: $&fails cases failed, no figures"
else
  echo "i_pd_vdda_ua = $&worst_a"
  echo "i_pd_vddd_ua = $&worst_d"
  echo "i_pd_vcm_ua = $&worst_c"
  echo "i_pd_ua = $&worst"
end
.endc

.end
