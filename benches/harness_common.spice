* Doolga bench harness, shared parts

* The sampled figures need no more than ngspice's default reltol of 1e-3: from 1e-4,
* the gain at code 255 moved by 2e-5 dB at tt and THD by 0.09 dB at -91 dBc, at 0.55 to
* 0.6 times the CPU time. The settling deck, which times a waveform, sets 1e-4 again.
* Each harness picks its matrix solver and its truncation-error factor.
.option reltol=1e-3

* supplies, and a separate one for the bench's own load switches
* The core decks start from all nodes at zero (uic), because the clocked core has
* no DC operating point, so their supplies ramp up as at power-on (powered=0). The
* macro decks start from the power-down operating point at full supply (powered=1).
Vdda vdda 0 dc {vdd} pwl(0 {powered*vdd} 100n {vdd})
Vddd vddd 0 dc {vddd} pwl(0 {powered*vddd} 100n {vddd})
Vbench vdd_bench 0 {vdd}

* The decks step by at most 10 ns between the clock edges. Through the supply ramp a
* source of no level, with a time point every 2 ns, holds the step to 2 ns, as the
* core decks stopped on the ramp at ss_cold with 8 ns steps.
Vramp_steps ramp_steps 0 pwl(0 0 2n 0 4n 0 6n 0 8n 0 10n 0 12n 0 14n 0 16n 0 18n 0 20n 0 22n 0
+ 24n 0 26n 0 28n 0 30n 0 32n 0 34n 0 36n 0 38n 0 40n 0 42n 0 44n 0 46n 0 48n 0 50n 0 52n 0
+ 54n 0 56n 0 58n 0 60n 0 62n 0 64n 0 66n 0 68n 0 70n 0 72n 0 74n 0 76n 0 78n 0 80n 0 82n 0
+ 84n 0 86n 0 88n 0 90n 0 92n 0 94n 0 96n 0 98n 0 100n 0)
Rramp_steps ramp_steps 0 1meg

* common mode from the channel, 500 Ohm and 10 pF
Vvcm vcm_s 0 dc {vdd/2} pwl(0 {powered*vdd/2} 100n {vdd/2})
Rvcm vcm_s vcm 500
Cvcm vcm 0 10p

* transimpedance stage output, 1 kOhm per side
Rsp src_p inp 1k
Rsn src_n inn 1k

* clock, power-down and code pins, 50 Ohm drivers
Rclk clk_s clk 50
Rpd pd_s pd 50
Rg7 g7_s g7 50
Rg6 g6_s g6 50
Rg5 g5_s g5 50
Rg4 g4_s g4 50
Rg3 g3_s g3 50
Rg2 g2_s g2 50
Rg1 g1_s g1 50
Rg0 g0_s g0 50

* VCM pin current, apart from the bench's own load on vcm
Vvcm_pin vcm vcm_pin 0

* next stage, 1 pF per side sampled in p1 and reset to VCM in p2
* The load switches are driven by their own sources at adc_on_i and adc_rst_i, which
* each deck sets from its CLK: benches/next_stage_clock.spice for a steady clock.
* A drive computed from v(clk) by a comparator jumped while the solver iterated on
* a CLK edge, and stopped runs with a timestep too small (doc/design_notes.md,
* "Timestep too small at the CLK edges").
Radc_on adc_on_i adc_on 1k
Cadc_on adc_on 0 0.2p
Radc_rst adc_rst_i adc_rst 1k
Cadc_rst adc_rst 0 0.2p
Badc_onb adc_onb 0 V = vddd - v(adc_on)
Badc_rstb adc_rstb 0 V = vddd - v(adc_rst)
xsw_pn outp adc_on adc_p 0 sg13_lv_nmos w=4u l=0.13u
xsw_pp outp adc_onb adc_p vdd_bench sg13_lv_pmos w=8u l=0.13u
xsw_nn outn adc_on adc_n 0 sg13_lv_nmos w=4u l=0.13u
xsw_np outn adc_onb adc_n vdd_bench sg13_lv_pmos w=8u l=0.13u
xrs_pn adc_p adc_rst vcm 0 sg13_lv_nmos w=2u l=0.13u
xrs_pp adc_p adc_rstb vcm vdd_bench sg13_lv_pmos w=4u l=0.13u
xrs_nn adc_n adc_rst vcm 0 sg13_lv_nmos w=2u l=0.13u
xrs_np adc_n adc_rstb vcm vdd_bench sg13_lv_pmos w=4u l=0.13u
xcadc_p adc_p 0 cap_cmim w=25.7u l=25.7u
xcadc_n adc_n 0 cap_cmim w=25.7u l=25.7u
