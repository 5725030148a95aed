* Doolga wake-up from power-down

.include benches/harness_macro.spice
.param tper=500n
.param word=255 word_a={word} word_b={word} t_switch=1
.include benches/code_word.spice

* clock runs throughout
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
.include benches/next_stage_clock.spice
* PD pin released 0.5 ns after the first CLK rising edge
* The run starts in the state that a long power-down leaves, so the pin is
* released as soon as the reset is over. The figure counts from the PD pin, so it
* includes the logic's synchroniser, which releases the core at the second CLK
* rising edge after the pin, nearly two periods later. The preset then holds for
* four more periods.
.param trelease={0.5*tper+0.5n}
Vpd pd_s 0 pwl(0 {vddd} {trelease} {vddd} {trelease+1n} 0)

* constant input at 90% of the 0.8 Vpp output
.param gnom={pwr(2,floor(word/64))*(192+word-64*floor(word/64))/(192-word+64*floor(word/64))}
.param amp={0.36/gnom}
Bsp src_p 0 V = vdd/2 + 0.5*amp
Bsn src_n 0 V = vdd/2 - 0.5*amp

* hold both op-amps' outputs at a rail until the release
* A long power-down leaves the outputs wherever leakage takes them, so rail=1
* holds them at VSS and rail=2 at VDDA, from the operating point on. The switches
* open with PD.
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

* power-down operating point, checked ahead of the run
* ngspice falls back to a transient start when the operating point fails. That
* start is cut to 1 ps, which leaves the 5 ns VCM filter where the failed solution
* left it, and the run stops unless VCM and the logic's power-down outputs are right.
.control
set num_threads=1
optran 0 1 1 1p 1p 0
let op_bad = 1
op
let op_bad = (abs(v(vcm) - vdd/2) gt 0.005*vdd) + (v(xdut.pd_core) lt 0.9*vddd) + (v(xdut.pre_core) lt 0.9*vddd)
if op_bad gt 0
  echo "wakeup: no power-down operating point, no figures"
  quit 1
end
.endc

.control
set num_threads=1
save v(clk) v(pd) v(outp) v(outn) v(ready)
* The run ends 5.77 us after the PD pin's release. The measure takes the last read
* as the final value only where the last two reads agree within a tenth of the band.
tran 0.2n 6.02u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(clk) v(pd) v(outp) v(outn) v(ready)
.endc

.end
