* Doolga wake-up from power-down

.include benches/harness_macro.spice
* With the logic in, KLU at reltol 1e-3 stopped with a timestep too small during the
* supply ramp at ss_cold, where the logic's flip-flops and the op-amps' power-on
* nodes resolve together, and at the first gated clock edge at tt with rail=2.
.option reltol=1e-4
.param tper=500n
.param word=255 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

* clock runs throughout
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
* PD pin released 0.5 ns after the rising edge at 2.5 periods
* The figure counts from the PD pin, so it includes the logic's synchroniser,
* which releases the core at the second CLK rising edge after the pin, nearly
* two periods later. The preset then holds for four more periods.
.param trelease={2.5*tper+0.5n}
Vpd pd_s 0 pwl(0 {vddd} {trelease} {vddd} {trelease+1n} 0)

* constant input at 90% of the 0.8 Vpp output
.param gnom={pwr(2,floor(word/64))*(192+word-64*floor(word/64))/(192-word+64*floor(word/64))}
.param amp={0.36/gnom}
Bsp src_p 0 V = vdd/2 + 0.5*amp
Bsn src_n 0 V = vdd/2 - 0.5*amp

* hold both op-amps' outputs at a rail until the release
* A long power-down leaves the outputs wherever leakage takes them, so rail=1
* holds them at VSS and rail=2 at VDDA. The switches open with PD.
.param rail=0
Vhold_vss gate_vss 0 pwl(0 {rail==1 ? vdd : 0} {trelease} {rail==1 ? vdd : 0} {trelease+1n} 0)
Vhold_vdda gate_vdda_b 0 pwl(0 {rail==2 ? 0 : vdd} {trelease} {rail==2 ? 0 : vdd} {trelease+1n} {vdd})
xhl_cop xdut.xcore.cop gate_vss 0 0 sg13_lv_nmos w=4u l=0.13u
xhl_con xdut.xcore.con gate_vss 0 0 sg13_lv_nmos w=4u l=0.13u
xhl_outp outp gate_vss 0 0 sg13_lv_nmos w=4u l=0.13u
xhl_outn outn gate_vss 0 0 sg13_lv_nmos w=4u l=0.13u
xhh_cop xdut.xcore.cop gate_vdda_b vdda vdda sg13_lv_pmos w=8u l=0.13u
xhh_con xdut.xcore.con gate_vdda_b vdda vdda sg13_lv_pmos w=8u l=0.13u
xhh_outp outp gate_vdda_b vdda vdda sg13_lv_pmos w=8u l=0.13u
xhh_outn outn gate_vdda_b vdda vdda sg13_lv_pmos w=8u l=0.13u

.control
set num_threads=1
save v(clk) v(pd) v(outp) v(outn) v(ready)
* Runs to 5.77 us after the PD pin's release: the last sample, which the measure
* takes as the final value, is 0.75 us after the 5 us limit, and a later sample
* must be settled too.
tran 0.2n 7.02u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(clk) v(pd) v(outp) v(outn) v(ready)
.endc

.end
