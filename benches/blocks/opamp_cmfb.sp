Doolga op-amps clocked with the switched-capacitor CMFB

* Both op-amps run in their stages at 2 MS/s, coarse at c = 3 and fine at f = 0, with a
* constant 50 mV differential input, so each output swings +-0.2 V per side. PRE is
* high for the first 2 us. The common mode is read at the end of each hold phase.

.param period=500n

* supplies and references
VDDA vdda 0 {vdd}
VPD pd 0 0
VPRE pre 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
VCMS vcms 0 {vdd/2}
RCM vcms vcm 500
CCM vcm 0 10p
Xbias vdda 0 pd vbp vbpc vbn vbnc vcmi bias

* non-overlapping phases, CLK high is p1
VP1 ph1 0 pulse(0 {vddd} 2n 1n 1n {period/2-5n} {period})
VP1B ph1b 0 pulse({vddd} 0 2n 1n 1n {period/2-5n} {period})
VP2 ph2 0 pulse(0 {vddd} {period/2+2n} 1n 1n {period/2-5n} {period})
VP2B ph2b 0 pulse({vddd} 0 {period/2+2n} 1n 1n {period/2-5n} {period})

* transmission gate
.subckt cmfb_switch a b on onb vdda vss wn=2u
XMN a on b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP a onb b vdda sg13_lv_pmos w={2*wn} l=0.13u ng=1
.ends cmfb_switch

* coarse stage at c = 3
.subckt cmfb_coarse sp sn outp outn inp inn vcmi p1 p1b p2 p2b vdda vss
XCAP sp ap cap_cmim w=12.9u l=12.9u
XCAN sn an cap_cmim w=12.9u l=12.9u
XCBP sp bp cap_cmim w=12.9u l=12.9u m=7
XCBN sn bn cap_cmim w=12.9u l=12.9u m=7
XS1 ap outp p2 p2b vdda vss cmfb_switch wn=20u
XS2 an outn p2 p2b vdda vss cmfb_switch wn=20u
XS3 bp bn p2 p2b vdda vss cmfb_switch wn=20u
XS4 ap inp p1 p1b vdda vss cmfb_switch wn=20u
XS5 an inn p1 p1b vdda vss cmfb_switch wn=20u
XS6 bp inp p1 p1b vdda vss cmfb_switch wn=20u
XS7 bn inn p1 p1b vdda vss cmfb_switch wn=20u
XS8 sp vcmi p1 p1b vdda vss cmfb_switch wn=4u
XS9 sn vcmi p1 p1b vdda vss cmfb_switch wn=4u
XPS1 sp vss cparasitic c=50f
XPS2 sn vss cparasitic c=50f
XPO1 outp vss cparasitic c=30f
XPO2 outn vss cparasitic c=30f
.ends cmfb_coarse

* fine stage at f = 0
.subckt cmfb_fine sp sn outp outn vip vin vcmi vcm p1 p1b p2 p2b vdda vss
XCAP sp ap cap_cmim w=2u l=2u m=192
XCAN sn an cap_cmim w=2u l=2u m=192
XCXP sp vcm cap_cmim w=2u l=2u m=63
XCXN sn vcm cap_cmim w=2u l=2u m=63
XS1 ap outp p1 p1b vdda vss cmfb_switch wn=10u
XS2 an outn p1 p1b vdda vss cmfb_switch wn=10u
XS3 ap vip p2 p2b vdda vss cmfb_switch wn=10u
XS4 an vin p2 p2b vdda vss cmfb_switch wn=10u
XS5 sp vcmi p2 p2b vdda vss cmfb_switch wn=4u
XS6 sn vcmi p2 p2b vdda vss cmfb_switch wn=4u
XS7 adp outp p1 p1b vdda vss cmfb_switch wn=10u
XS8 adn outn p1 p1b vdda vss cmfb_switch wn=10u
XS9 adp vcm p2 p2b vdda vss cmfb_switch wn=10u
XS10 adn vcm p2 p2b vdda vss cmfb_switch wn=10u
XCLP adp vss cap_cmim w=25.8u l=25.8u
XCLN adn vss cap_cmim w=25.8u l=25.8u
XPS1 sp vss cparasitic c=60f
XPS2 sn vss cparasitic c=60f
XPO1 outp vss cparasitic c=30f
XPO2 outn vss cparasitic c=30f
.ends cmfb_fine

* input source
VDIF dif 0 25m
EINP cinq 0 vol='v(vcm) + v(dif)'
EINN cinr 0 vol='v(vcm) - v(dif)'
RINP cinq cinp 1k
RINN cinr cinn 1k

* coarse stage and op-amp
XNC csp csn cop con cinp cinn vcmi ph1 ph1b ph2 ph2b vdda 0 cmfb_coarse
Xcoarse vdda 0 csn csp cop con vcm vbp vbpc vbn vbnc pre ph1 ph1b ph2 ph2b opamp_coarse

* fine stage and op-amp
XNF fsp fsn fop fon cop con vcmi vcm ph1 ph1b ph2 ph2b vdda 0 cmfb_fine
Xfine vdda 0 fsn fsp fop fon vcm vbp vbpc vbn vbnc pre ph2 ph2b ph1 ph1b opamp_fine

.nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.75

.control
set num_threads=1
option method=gear reltol=1e-4
save v(cop) v(con) v(fop) v(fon) v(vcm) v(vbn) v(xcoarse.cmfb) v(xfine.cmfb) v(pre) v(ph1)
tran 0.5n 8u
let cmc = (v(cop)+v(con))/2 - v(vcm)
let cmf = (v(fop)+v(fon))/2 - v(vcm)
let odc = v(cop)-v(con)
let odf = v(fop)-v(fon)

* end of the coarse hold (p2) and of the fine hold (p1), last period
meas tran cm_coarse_mv find cmc at=7.998u > /dev/null
meas tran od_coarse_v find odc at=7.998u > /dev/null
meas tran cm_fine_mv find cmf at=7.748u > /dev/null
meas tran od_fine_v find odf at=7.748u > /dev/null
meas tran cmfb_coarse_v find v(xcoarse.cmfb) at=7.998u > /dev/null
meas tran cmfb_fine_v find v(xfine.cmfb) at=7.748u > /dev/null
meas tran vbn_v find v(vbn) at=7.998u > /dev/null

* first period after PRE falls
meas tran cm_coarse_first_mv find cmc at=2.498u > /dev/null
meas tran cm_fine_first_mv find cmf at=2.748u > /dev/null
let cm_coarse_mv = cm_coarse_mv*1e3
let cm_fine_mv = cm_fine_mv*1e3
let cm_coarse_first_mv = cm_coarse_first_mv*1e3
let cm_fine_first_mv = cm_fine_first_mv*1e3
print cm_coarse_mv cm_fine_mv cm_coarse_first_mv cm_fine_first_mv od_coarse_v od_fine_v cmfb_coarse_v cmfb_fine_v vbn_v
wrdata cmfb.txt cmc cmf odc odf v(xcoarse.cmfb) v(xfine.cmfb)
.endc

.end
