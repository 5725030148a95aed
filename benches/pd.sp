* Doolga power-down current

.include benches/harness.spice
* In power-down the outputs and plates float, and at reltol 1e-3 KLU stopped at tt with a
* timestep too small on VCM during the supply ramp, so this deck keeps the tighter tolerance.
.option reltol=1e-4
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
save i(vdda) i(vddd) i(vvcm_pin) v(g7) v(g0)
let worst = -1
let worst_a = 0
let worst_d = 0
let worst_c = 0
let fails = 0

* run code 255, then code 0 with every Cx unit on VCM
* The VCM pin current is taken as a magnitude, because a current that the
* macro pushes into the VCM source loads the channel's buffer as much as one
* it draws. Floating plates still drift for about 1 us after the supplies
* settle, so the average starts at 2 us.
foreach code 255 0
  alterparam word=$code
  alterparam word_a=$code
  alterparam word_b=$code
  reset
  tran 0.5n 3u 0 5n uic
  meas tran bit7 find v(g7) at=2u
  meas tran bit0 find v(g0) at=2u
  let seen = (bit7 gt 0.5)*128 + (bit0 gt 0.5)
  let expect = ($code gt 0)*129
  if seen ne expect
    echo "pd: code $code did not reach the pins"
    let fails = fails + 1
  end
  meas tran ia avg i(vdda) from=2u to=3u
  meas tran id avg i(vddd) from=2u to=3u
  meas tran ic avg i(vvcm_pin) from=2u to=3u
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
