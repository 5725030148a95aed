Doolga op-amp settling time constants at code 255

* probe and phase selectors
.param p1=0 dmv=0 dmi=0 fdmv=0 fdmi=0
.param p2={1-p1}

* supplies and references
VDDA vdda 0 {vdd}
VPD pd 0 0
VPRE pre 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 500
CCM vcm 0 10p
Xbias vdda 0 pd vbp vbpc vbn vbnc vcmi bias

* clock phases as static gate levels
VP1 ph1 0 {vddd*p1}
VP1B ph1b 0 {vddd*p2}
VP2 ph2 0 {vddd*p2}
VP2B ph2b 0 {vddd*p1}

* transmission gate, sized as in coarse_array and fine_array
.subckt settle_switch a b on onb vdda vss wn=2u fingers=1
XMN a on b vss sg13_lv_nmos w={wn} l=0.13u ng={fingers}
XMP a onb b vdda sg13_lv_pmos w={2*wn} l=0.13u ng={fingers}
.ends settle_switch

* coarse stage at c = 3, one unit flips and seven are shorted
.subckt settle_coarse sp sn outp outn inp inn vcmi p1 p1b p2 p2b vdda vss
XCAP sp ap cap_cmim w=12.9u l=12.9u  $ one unit of 250 fF
XCAN sn an cap_cmim w=12.9u l=12.9u  $ one unit of 250 fF
XCBP sp bp cap_cmim w=12.9u l=12.9u m=7  $ seven units, shorted in p2
XCBN sn bn cap_cmim w=12.9u l=12.9u m=7  $ seven units, shorted in p2
XS1 ap outp p2 p2b vdda vss settle_switch wn=6u  $ as in the stage
XS2 an outn p2 p2b vdda vss settle_switch wn=6u  $ as in the stage
XS3 bp bn p2 p2b vdda vss settle_switch wn=28u  $ as in the stage
XS10 bp outp vss vdda vdda vss settle_switch wn=42u  $ held open, its junctions load the output
XS11 bn outn vss vdda vdda vss settle_switch wn=42u  $ held open, its junctions load the output
XS4 ap inp p1 p1b vdda vss settle_switch wn=2u  $ as in the stage
XS5 an inn p1 p1b vdda vss settle_switch wn=2u  $ as in the stage
XS6 bp inp p1 p1b vdda vss settle_switch wn=14u  $ as in the stage
XS7 bn inn p1 p1b vdda vss settle_switch wn=14u  $ as in the stage
XS8 sp vcmi p1 p1b vdda vss settle_switch wn=6u  $ as in the stage
XS9 sn vcmi p1 p1b vdda vss settle_switch wn=6u  $ as in the stage
XPS1 sp vss cparasitic c=50f
XPS2 sn vss cparasitic c=50f
XPO1 outp vss cparasitic c=30f
XPO2 outn vss cparasitic c=30f
.ends settle_coarse

* fine stage at f = 63, every Cx bit on the opposite output
.subckt settle_fine sp sn outp outn vip vin vcmi vcm p1 p1b p2 p2b vdda vss
XCAP sp ap cap_cmim w=2u l=2u m=192  $ Ca, 192 units of 6.3 fF
XCAN sn an cap_cmim w=2u l=2u m=192  $ Ca, 192 units of 6.3 fF
XCXP sp xp cap_cmim w=2u l=2u m=63  $ Cx, 63 units
XCXN sn xn cap_cmim w=2u l=2u m=63  $ Cx, 63 units
XS1 ap outp p1 p1b vdda vss settle_switch wn=57.6u fingers=96  $ as in the stage
XS2 an outn p1 p1b vdda vss settle_switch wn=57.6u fingers=96  $ as in the stage
XS3 xp outn p1 p1b vdda vss settle_switch wn=18.9u fingers=32  $ as in the stage
XS4 xn outp p1 p1b vdda vss settle_switch wn=18.9u fingers=32  $ as in the stage
XS5 ap vip p2 p2b vdda vss settle_switch wn=57.6u fingers=96  $ as in the stage
XS6 an vin p2 p2b vdda vss settle_switch wn=57.6u fingers=96  $ as in the stage
XS7 xp vip p2 p2b vdda vss settle_switch wn=18.9u fingers=32  $ as in the stage
XS8 xn vin p2 p2b vdda vss settle_switch wn=18.9u fingers=32  $ as in the stage
XS9 sp vcmi p2 p2b vdda vss settle_switch wn=1u  $ as in the stage
XS10 sn vcmi p2 p2b vdda vss settle_switch wn=1u  $ as in the stage
XS11 adp outp p1 p1b vdda vss settle_switch wn=4u  $ as in the bench harness
XS12 adn outn p1 p1b vdda vss settle_switch wn=4u  $ as in the bench harness
XS13 adp vcm p2 p2b vdda vss settle_switch wn=4u  $ as in the bench harness
XS14 adn vcm p2 p2b vdda vss settle_switch wn=4u  $ as in the bench harness
XCLP adp vss cap_cmim w=25.8u l=25.8u  $ 1 pF ADC load
XCLN adn vss cap_cmim w=25.8u l=25.8u  $ 1 pF ADC load
XPS1 sp vss cparasitic c=60f
XPS2 sn vss cparasitic c=60f
XPO1 outp vss cparasitic c=30f
XPO2 outn vss cparasitic c=30f
.ends settle_fine

* coarse input source
RINP vcm cinp 1k
RINN vcm cinn 1k

* coarse op-amp
XNC csp csn cop con cinp cinn vcmi ph1 ph1b ph2 ph2b vdda 0 settle_coarse
VDCP csp camn dc 0 ac {dmv}
VDCN csn camp dc 0 ac {-dmv}
IDCP 0 csp dc 0 ac {dmi}
IDCN 0 csn dc 0 ac {-dmi}
Xcoarse vdda 0 camp camn cop con vcm vbp vbpc vbn vbnc pre ph1 ph1b ph2 ph2b pd opamp_coarse

* fine op-amp
XNF fsp fsn fop fon cop con vcmi vcm ph1 ph1b ph2 ph2b vdda 0 settle_fine
VDFP fsp famn dc 0 ac {fdmv}
VDFN fsn famp dc 0 ac {-fdmv}
IDFP 0 fsp dc 0 ac {fdmi}
IDFN 0 fsn dc 0 ac {-fdmi}
Xfine vdda 0 famp famn fop fon vcm vbp vbpc vbn vbnc pre ph2 ph2b ph1 ph1b pd opamp_fine

* DC servos for the floating nodes, open above a few hertz
ECSP csd 0 vol='v(vcmi) + (v(cop)-v(con))/2'
ECSN cnd 0 vol='v(vcmi) - (v(cop)-v(con))/2'
LCSP csd csp 1e12
LCSN cnd csn 1e12
ECCM ccd 0 vol='v(vbn) + (v(cop)+v(con))/2 - v(vcm)'
LCCM ccd xcoarse.cmfb 1e12
EFSP fsd 0 vol='v(vcmi) + (v(fop)-v(fon))/2'
EFSN fnd 0 vol='v(vcmi) - (v(fop)-v(fon))/2'
LFSP fsd fsp 1e12
LFSN fnd fsn 1e12
EFCM fcd 0 vol='v(vbn) + (v(fop)+v(fon))/2 - v(vcm)'
LFCM fcd xfine.cmfb 1e12

* start the operating point near the running state
.nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.75
.nodeset v(vbn)=0.28 v(vbnc)=0.18 v(vbp)={vdd-0.45} v(vbpc)={vdd-0.17} v(vcmi)={vdd/2-0.1}
.nodeset v(cop)={vdd/2} v(con)={vdd/2} v(fop)={vdd/2} v(fon)={vdd/2}

.control
set num_threads=1
option method=gear reltol=1e-4

* probe the coarse loop in p2
alterparam p1=0
alterparam dmv=1
reset
ac dec 40 10 10g
alterparam dmv=0
alterparam dmi=1
reset
ac dec 40 10 10g
let t = -1/(1-1/(2*(ac1.i(vdcp)*ac2.v(csp)-ac1.v(csp)*ac2.i(vdcp))+ac1.v(csp)+ac2.i(vdcp)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_coarse when tmag=1 fall=1 > /dev/null
meas ac ph_coarse find tph when tmag=1 fall=1 > /dev/null
* The time constant is taken as 1/(2 pi fc), which holds while the phase margin is
* near 90 degrees, so the margin is printed beside it.
let tau = 1e9/(2*pi*fc_coarse)
let pm = 180 + ph_coarse
set tau_coarse_ns = "$&tau"
set pm_c3_deg = "$&pm"

* probe the fine loop in p1
alterparam dmi=0
alterparam p1=1
alterparam fdmv=1
reset
ac dec 40 10 10g
alterparam fdmv=0
alterparam fdmi=1
reset
ac dec 40 10 10g
let t = -1/(1-1/(2*(ac3.i(vdfp)*ac4.v(fsp)-ac3.v(fsp)*ac4.i(vdfp))+ac3.v(fsp)+ac4.i(vdfp)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_fine when tmag=1 fall=1 > /dev/null
meas ac ph_fine find tph when tmag=1 fall=1 > /dev/null
let tau = 1e9/(2*pi*fc_fine)
let pm = 180 + ph_fine
set tau_fine_ns = "$&tau"
set pm_f63_deg = "$&pm"

* report
echo "tau_coarse_ns = $tau_coarse_ns"
echo "tau_fine_ns = $tau_fine_ns"
echo "pm_c3_deg = $pm_c3_deg"
echo "pm_f63_deg = $pm_f63_deg"
.endc

.end
