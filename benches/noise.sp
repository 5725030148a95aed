* Doolga input-referred noise estimate at code 255

* The stages run with their phases held as DC gate levels, one phase at a
* time, so each op-amp is in its real network with its real switches.
.param clkhigh=1
.param p1={vddd*clkhigh} p2={vddd*(1-clkhigh)}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 0
Vpre pre 0 0
Vvcm vcm_s 0 {vdd/2}
Rvcm vcm_s vcm 500
Cvcm vcm 0 10p
Vsp src_p 0 dc {vdd/2} ac 1
Vsn src_n 0 {vdd/2}
Rsp src_p inp 1k
Rsn src_n inn 1k

* phases and code 255
Vp1 ph1 0 {p1}
Vp1b ph1b 0 {p2}
Vp2 ph2 0 {p2}
Vp2b ph2b 0 {p1}
Vcode hi 0 {vddd}

* signal path as in doolga_core
xbias vdda 0 pd vbp vbpc vbn vbnc vcmi bias
xcc vddd 0 hi hi ph1 ph1b ph1 ph1b ph2 ph2b
+ flip_one flip_one_b flip_spare flip_spare_b flip_two flip_two_b flip_four flip_four_b
+ short_one short_one_b short_spare short_spare_b short_two short_two_b short_four short_four_b
+ coarse_control
xca vdda 0 inp inn cop con vcmi csp csn ph1 ph1b ph1
+ flip_one flip_one_b flip_spare flip_spare_b flip_two flip_two_b flip_four flip_four_b
+ short_one short_one_b short_spare short_spare_b short_two short_two_b short_four short_four_b
+ coarse_array
xopc vdda 0 csn csp cop con vcm vbp vbpc vbn vbnc pre ph1 ph1b ph2 ph2b pd opamp_coarse
xfc vddd 0 hi hi hi hi hi hi ph1 ph1b ph2 ph2b
+ sample_a sample_a_b hold_a hold_a_b
+ sample0 sample0_b hold0 hold0_b sel0 sel0_b
+ sample1 sample1_b hold1 hold1_b sel1 sel1_b
+ sample2 sample2_b hold2 hold2_b sel2 sel2_b
+ sample3 sample3_b hold3 hold3_b sel3 sel3_b
+ sample4 sample4_b hold4 hold4_b sel4 sel4_b
+ sample5 sample5_b hold5 hold5_b sel5 sel5_b
+ fine_control
xfa vdda 0 cop con outp outn vcm vcmi fsp fsn ph2
+ sample_a sample_a_b hold_a hold_a_b
+ sample0 sample0_b hold0 hold0_b sel0 sel0_b
+ sample1 sample1_b hold1 hold1_b sel1 sel1_b
+ sample2 sample2_b hold2 hold2_b sel2 sel2_b
+ sample3 sample3_b hold3 hold3_b sel3 sel3_b
+ sample4 sample4_b hold4 hold4_b sel4 sel4_b
+ sample5 sample5_b hold5 hold5_b sel5 sel5_b
+ fine_array
xopf vdda 0 fsn fsp outp outn vcm vbp vbpc vbn vbnc pre ph2 ph2b ph1 ph1b pd opamp_fine

* next stage in p1
xsw_pn outp ph1 adc_p 0 sg13_lv_nmos w=4u l=0.13u
xsw_pp outp ph1b adc_p vdda sg13_lv_pmos w=8u l=0.13u
xsw_nn outn ph1 adc_n 0 sg13_lv_nmos w=4u l=0.13u
xsw_np outn ph1b adc_n vdda sg13_lv_pmos w=8u l=0.13u
xrs_pn adc_p ph2 vcm 0 sg13_lv_nmos w=2u l=0.13u
xrs_pp adc_p ph2b vcm vdda sg13_lv_pmos w=4u l=0.13u
xrs_nn adc_n ph2 vcm 0 sg13_lv_nmos w=2u l=0.13u
xrs_np adc_n ph2b vcm vdda sg13_lv_pmos w=4u l=0.13u
xcadc_p adc_p 0 cap_cmim w=25.7u l=25.7u
xcadc_n adc_n 0 cap_cmim w=25.7u l=25.7u

* DC servos for the nodes that only charge sets in the clocked circuit
* Each drives its node through a 1 TH choke, so it fixes the operating
* point and is open above a few hertz. Chokes make no noise.
Ecsp csp_set 0 vol='v(vcmi) + (v(cop)-v(con))/2'
Ecsn csn_set 0 vol='v(vcmi) - (v(cop)-v(con))/2'
Lcsp csp_set csp 1e12
Lcsn csn_set csn 1e12
Efsp fsp_set 0 vol='v(vcmi) + (v(outp)-v(outn))/2'
Efsn fsn_set 0 vol='v(vcmi) - (v(outp)-v(outn))/2'
Lfsp fsp_set fsp 1e12
Lfsn fsn_set fsn 1e12
Ecmc cmc_set 0 vol='v(vbn) + (v(cop)+v(con))/2 - v(vcm)'
Lcmc cmc_set xopc.cmfb 1e12
Ecmf cmf_set 0 vol='v(vbn) + (v(outp)+v(outn))/2 - v(vcm)'
Lcmf cmf_set xopf.cmfb 1e12
Lspare vcm xca.spare_p 1e12
Ltwo vcm xca.two_p 1e12
Lfour vcm xca.four_p 1e12

* latch states for code 255, which a closed latch can't take from DC alone
Lcode7 vddd xcc.code7 1e12
Lcode6 vddd xcc.code6 1e12
Lcode0 vddd xfc.code0 1e12
Lcode1 vddd xfc.code1 1e12
Lcode2 vddd xfc.code2 1e12
Lcode3 vddd xfc.code3 1e12
Lcode4 vddd xfc.code4 1e12
Lcode5 vddd xfc.code5 1e12
.nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.75

.control
set num_threads=1

* p2: coarse hold at c = 3, output sampled by the fine array
alterparam clkhigh=0
reset
op
let code_p2 = (v(xcc.code7) gt 0.5*v(vddd)) + (v(xcc.code6) gt 0.5*v(vddd)) + (v(xfc.code0) gt 0.5*v(vddd))
print code_p2 v(cop) v(con) v(csp) v(xopc.cmfb)
set code_p2 = "$&code_p2"
noise v(cop,con) vsp dec 10 1k 10g
set coarse_hold = "$&onoise_total"

* p1: fine hold at f = 63, output sampled by the next stage
alterparam clkhigh=1
reset
op
let code_p1 = (v(xcc.code7) gt 0.5*v(vddd)) + (v(xfc.code0) gt 0.5*v(vddd)) + (v(xfc.code5) gt 0.5*v(vddd))
print code_p1 v(outp) v(outn) v(fsp) v(xopf.cmfb)
set code_p1 = "$&code_p1"
noise v(outp,outn) vsp dec 10 1k 10g
set fine_hold = "$&onoise_total"

* sampled kT/C of both input capacitor sets, typical unit values
setplot const
let coarse_hold = $coarse_hold
let fine_hold = $fine_hold
let boltzmann = 1.380649e-23
let kelvin = 273.15 + 85
let coarse_gain = 8
let fine_gain = 255/129
let cs_coarse = 8 * 250e-15
let cs_fine = 255 * 6.32e-15
let ktc_coarse = sqrt(2 * boltzmann * kelvin / cs_coarse)
let ktc_fine = sqrt(2 * boltzmann * kelvin / cs_fine)

* refer every term to the input in uV
let in_ktc_coarse = ktc_coarse * 1e6
let in_ktc_fine = ktc_fine / coarse_gain * 1e6
let in_coarse_hold = coarse_hold / coarse_gain * 1e6
let in_fine_hold = fine_hold / (coarse_gain * fine_gain) * 1e6
let total = sqrt(in_ktc_coarse^2 + in_ktc_fine^2 + in_coarse_hold^2 + in_fine_hold^2)
if $code_p2 ne 3
  echo "noise: coarse latch did not hold code 3 in p2"
  let total = 1e9
end
if $code_p1 ne 3
  echo "noise: fine latch did not hold code 63 in p1"
  let total = 1e9
end
echo "ktc_coarse_uv = $&in_ktc_coarse"
echo "ktc_fine_uv = $&in_ktc_fine"
echo "coarse_hold_uv = $&in_coarse_hold"
echo "fine_hold_uv = $&in_fine_hold"
echo "vin_rms_uv = $&total"
.endc

.end
