Fine array control, held code while the word changes

* supplies ramp from zero, the control on its own
Vddd vddd 0 pwl(0 0 20n {vddd})
Vdda vdda 0 pwl(0 0 20n {vdd})

* clock at 2 MS/s, awake
.param tper=500n
Vclk clk_src 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
Rclk clk_src clk 50
Vpd pd 0 0

* G[5:0] of the model bench's words 0 64 128 191 192 255 and back
* Word n goes on 0.2 ns after the CLK rising edge of period n+2, with 1 ns edges,
* as in the model bench's core run. The run covers words 3 to 5 (191, 192, 255),
* where bits 3 and 5 switch up, down and up again.
.param t3={5.5*tper+0.2n} t4={6.5*tper+0.2n} t5={7.5*tper+0.2n}
.param t6={8.5*tper+0.2n} t7={9.5*tper+0.2n} t8={10.5*tper+0.2n} t9={11.5*tper+0.2n}
Vword word 0 pwl(0 0 {t3} 0 {t3+1n} {vddd} {t4} {vddd} {t4+1n} 0 {t5} 0 {t5+1n} {vddd}
+ {t6} {vddd} {t7} {vddd} {t7+1n} 0 {t8} 0 {t8+1n} {vddd} {t9} {vddd} {t9+1n} 0)
Rg5 word g5 50
Rg4 word g4 50
Rg3 word g3 50
Rg2 word g2 50
Rg1 word g1 50
Rg0 word g0 50

Xclk vddd 0 clk pd p1 p1b p1a p1ab p2 p2b p2a p2ab clkgen

Xctrl vddd 0 g5 g4 g3 g2 g1 g0 p1 p1b p2 p2b
+ sa sa_b ha ha_b
+ s0 s0_b h0 h0_b sel0 sel0_b
+ s1 s1_b h1 h1_b sel1 sel1_b
+ s2 s2_b h2 h2_b sel2 sel2_b
+ s3 s3_b h3 h3_b sel3 sel3_b
+ s4 s4_b h4 h4_b sel4 sel4_b
+ s5 s5_b h5 h5_b sel5 sel5_b
+ fine_control

* the array's switches as load, terminals at their working levels
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 0.3
Vsig sig 0 {vdd/2}
Vsum sum 0 0.3
Xarray vdda 0 sig sig sig sig vcm vcmi sum sum p2a
+ sa sa_b ha ha_b
+ s0 s0_b h0 h0_b sel0 sel0_b
+ s1 s1_b h1 h1_b sel1 sel1_b
+ s2 s2_b h2 h2_b sel2 sel2_b
+ s3 s3_b h3 h3_b sel3 sel3_b
+ s4 s4_b h4 h4_b sel4 sel4_b
+ s5 s5_b h5 h5_b sel5 sel5_b
+ fine_array

* gate-line wiring between control and array, as in doolga_core
Cw_sa sa 0 20f
Cw_sa_b sa_b 0 20f
Cw_ha ha 0 20f
Cw_ha_b ha_b 0 20f
Cw_s5 s5 0 20f
Cw_s5_b s5_b 0 20f
Cw_h5 h5 0 20f
Cw_h5_b h5_b 0 20f

* tight tolerance and a 0.1 ns step, so that the solver's error can't pass for a kick
.option reltol=1e-5
.csparam vddd={vddd}
.csparam tper={tper}

.control
set num_threads=1
save word p1 p2 xctrl.code3 xctrl.code5 xctrl.xlatch2_3.store xctrl.xlatch2_5.store
tran 20p 4.1u 0 0.1n uic

* each word change while the second latch is closed, from the change to the next falling edge
let worst = 0
let fails = 0
foreach word 3 4 5
  let t_change = ($word + 2.5)*tper + 0.2n
  let t_end = ($word + 3)*tper - 1n
  foreach store xctrl.xlatch2_3.store xctrl.xlatch2_5.store
    meas tran held find v($store) at=$&t_change
    meas tran high max v($store) from=$&t_change to=$&t_end
    meas tran low min v($store) from=$&t_change to=$&t_end
    let kick = high - held
    if held - low gt kick
      let kick = held - low
    end
    echo "word $word, $store: held at $&held V, from $&low to $&high V"
    if kick gt worst
      let worst = kick
    end
  end

  * the word reaches the code only in the next p2
  foreach code xctrl.code3 xctrl.code5
    meas tran code_before find v($code) at=$&t_change
    meas tran code_after find v($code) at=$&t_end
    if abs(code_after - code_before) gt 0.1*vddd
      echo "word $word: $code changed while its second latch was closed"
      let fails = fails + 1
    end
  end
end

if fails gt 0
  echo "fine_latch_hold: $&fails closed latches changed, no figures"
else
  let kick_frac = worst/vddd
  echo "store_kick_v = $&worst"
  echo "store_kick_frac = $&kick_frac"
end
.endc

.end
