Doolga op-amps clocked with the switched-capacitor CMFB

* clock period, 2 MS/s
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
.subckt cmfb_switch a b on onb vdda vss wn=2u fingers=1
XMN a on b vss sg13_lv_nmos w={wn} l=0.13u ng={fingers}
XMP a onb b vdda sg13_lv_pmos w={2*wn} l=0.13u ng={fingers}
.ends cmfb_switch

* coarse stage at c = 3, one unit flips and seven are shorted
.subckt cmfb_coarse sp sn outp outn inp inn vcmi p1 p1b p2 p2b vdda vss
XCAP sp ap cap_cmim w=12.9u l=12.9u  $ one unit of 250 fF
XCAN sn an cap_cmim w=12.9u l=12.9u  $ one unit of 250 fF
XCBP sp bp cap_cmim w=12.9u l=12.9u m=7  $ seven units, shorted in p2
XCBN sn bn cap_cmim w=12.9u l=12.9u m=7  $ seven units, shorted in p2
XS1 ap outp p2 p2b vdda vss cmfb_switch wn=6u  $ as in the stage
XS2 an outn p2 p2b vdda vss cmfb_switch wn=6u  $ as in the stage
XS3 bp bn p2 p2b vdda vss cmfb_switch wn=28u  $ as in the stage
XS10 bp outp vss vdda vdda vss cmfb_switch wn=42u  $ held open, its junctions load the output
XS11 bn outn vss vdda vdda vss cmfb_switch wn=42u  $ held open, its junctions load the output
XS4 ap inp p1 p1b vdda vss cmfb_switch wn=2u  $ as in the stage
XS5 an inn p1 p1b vdda vss cmfb_switch wn=2u  $ as in the stage
XS6 bp inp p1 p1b vdda vss cmfb_switch wn=14u  $ as in the stage
XS7 bn inn p1 p1b vdda vss cmfb_switch wn=14u  $ as in the stage
XS8 sp vcmi p1 p1b vdda vss cmfb_switch wn=6u  $ as in the stage
XS9 sn vcmi p1 p1b vdda vss cmfb_switch wn=6u  $ as in the stage
XPS1 sp vss cparasitic c=50f
XPS2 sn vss cparasitic c=50f
XPO1 outp vss cparasitic c=30f
XPO2 outn vss cparasitic c=30f
.ends cmfb_coarse

* fine stage at f = 0
.subckt cmfb_fine sp sn outp outn vip vin vcmi vcm p1 p1b p2 p2b vdda vss
XCAP sp ap cap_cmim w=2u l=2u m=192  $ Ca, 192 units of 6.3 fF
XCAN sn an cap_cmim w=2u l=2u m=192  $ Ca, 192 units of 6.3 fF
XCXP sp vcm cap_cmim w=2u l=2u m=63  $ Cx, 63 units
XCXN sn vcm cap_cmim w=2u l=2u m=63  $ Cx, 63 units
XS1 ap outp p1 p1b vdda vss cmfb_switch wn=57.6u fingers=96  $ as in the stage
XS2 an outn p1 p1b vdda vss cmfb_switch wn=57.6u fingers=96  $ as in the stage
XS3 ap vip p2 p2b vdda vss cmfb_switch wn=57.6u fingers=96  $ as in the stage
XS4 an vin p2 p2b vdda vss cmfb_switch wn=57.6u fingers=96  $ as in the stage
XS5 sp vcmi p2 p2b vdda vss cmfb_switch wn=1u  $ as in the stage
XS6 sn vcmi p2 p2b vdda vss cmfb_switch wn=1u  $ as in the stage
XS7 adp outp p1 p1b vdda vss cmfb_switch wn=4u  $ as in the bench harness
XS8 adn outn p1 p1b vdda vss cmfb_switch wn=4u  $ as in the bench harness
XS9 adp vcm p2 p2b vdda vss cmfb_switch wn=4u  $ as in the bench harness
XS10 adn vcm p2 p2b vdda vss cmfb_switch wn=4u  $ as in the bench harness
XCLP adp vss cap_cmim w=25.8u l=25.8u  $ 1 pF ADC load
XCLN adn vss cap_cmim w=25.8u l=25.8u  $ 1 pF ADC load
XPS1 sp vss cparasitic c=60f
XPS2 sn vss cparasitic c=60f
XPO1 outp vss cparasitic c=30f
XPO2 outn vss cparasitic c=30f
.ends cmfb_fine

* input source
* A constant 50 mV differential input swings each output by 0.2 V per side at code 3 and 0.
VDIF dif 0 25m
EINP cinq 0 vol='v(vcm) + v(dif)'
EINN cinr 0 vol='v(vcm) - v(dif)'
RINP cinq cinp 1k
RINN cinr cinn 1k

* coarse stage and op-amp
XNC csp csn cop con cinp cinn vcmi ph1 ph1b ph2 ph2b vdda 0 cmfb_coarse
Xcoarse vdda 0 csn csp cop con vcm vbp vbpc vbn vbnc pre ph1 ph1b ph2 ph2b pd opamp_coarse

* fine stage and op-amp
XNF fsp fsn fop fon cop con vcmi vcm ph1 ph1b ph2 ph2b vdda 0 cmfb_fine
Xfine vdda 0 fsn fsp fop fon vcm vbp vbpc vbn vbnc pre ph2 ph2b ph1 ph1b pd opamp_fine

.nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.75

.control
set num_threads=1
option method=gear reltol=1e-4
save v(cop) v(con) v(fop) v(fon) v(vcm) v(vbn) v(xcoarse.cmfb) v(xfine.cmfb) v(pre) v(ph1)
tran 0.5n 8u

* read common mode and output at the end of each hold phase
let cmc = (v(cop)+v(con))/2 - v(vcm)
let cmf = (v(fop)+v(fon))/2 - v(vcm)
let odc = v(cop)-v(con)
let odf = v(fop)-v(fon)

* take the last period
meas tran cm_coarse_v find cmc at=7.998u > /dev/null
meas tran od_coarse_v find odc at=7.998u > /dev/null
meas tran cm_fine_v find cmf at=7.748u > /dev/null
meas tran od_fine_v find odf at=7.748u > /dev/null
meas tran cmfb_coarse_v find v(xcoarse.cmfb) at=7.998u > /dev/null
meas tran cmfb_fine_v find v(xfine.cmfb) at=7.748u > /dev/null
meas tran vbn_v find v(vbn) at=7.998u > /dev/null

* take the first period after PRE falls
meas tran cm_coarse_first_v find cmc at=2.498u > /dev/null
meas tran cm_fine_first_v find cmf at=2.748u > /dev/null

* time to 0.05% of the held output in the last period
let errc = abs(odc/od_coarse_v - 1)
let errf = abs(odf/od_fine_v - 1)
meas tran tsc when errc=0.0005 cross=last from=7.752u to=7.998u > /dev/null
meas tran tsf when errf=0.0005 cross=last from=7.502u to=7.748u > /dev/null
let settle_coarse_ns = (tsc - 7.752e-6)*1e9
let settle_fine_ns = (tsf - 7.502e-6)*1e9

* report
let cm_coarse_mv = cm_coarse_v*1e3
let cm_fine_mv = cm_fine_v*1e3
let cm_coarse_first_mv = cm_coarse_first_v*1e3
let cm_fine_first_mv = cm_fine_first_v*1e3
print cm_coarse_mv cm_fine_mv cm_coarse_first_mv cm_fine_first_mv od_coarse_v od_fine_v settle_coarse_ns settle_fine_ns cmfb_coarse_v cmfb_fine_v vbn_v
.endc

.end
