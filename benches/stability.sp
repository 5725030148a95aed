Doolga op-amp loop stability

* probe and phase selectors
.param p1=0 dmv=0 dmi=0 cmv=0 cmi=0 fdmv=0 fdmi=0 fcmv=0 fcmi=0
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

* transmission gate
* Switch sizes follow coarse_array and fine_array, because the channel and junction
* capacitance of those switches loads the op-amp outputs.
.subckt stability_switch a b on onb vdda vss wn=2u fingers=1
XMN a on b vss sg13_lv_nmos w={wn} l=0.13u ng={fingers}
XMP a onb b vdda sg13_lv_pmos w={2*wn} l=0.13u ng={fingers}
.ends stability_switch

* coarse stage at c = 0, every unit flips
.subckt stability_coarse sp sn outp outn inp inn vcmi vcm p1 p1b p2 p2b vdda vss
XCUP sp bp cap_cmim w=12.9u l=12.9u m=8  $ 8 units of 250 fF
XCUN sn bn cap_cmim w=12.9u l=12.9u m=8  $ 8 units of 250 fF
XS1 bp outp p2 p2b vdda vss stability_switch wn=48u  $ as in the stage
XS2 bn outn p2 p2b vdda vss stability_switch wn=48u  $ as in the stage
XS3 bp inp p1 p1b vdda vss stability_switch wn=16u  $ as in the stage
XS4 bn inn p1 p1b vdda vss stability_switch wn=16u  $ as in the stage
XS5 sp vcmi p1 p1b vdda vss stability_switch wn=6u  $ as in the stage
XS6 sn vcmi p1 p1b vdda vss stability_switch wn=6u  $ as in the stage
XPS1 sp vss cparasitic c=50f
XPS2 sn vss cparasitic c=50f
XPO1 outp vss cparasitic c=30f
XPO2 outn vss cparasitic c=30f
.ends stability_coarse

* fine stage at f = 0, every Cx bit held on VCM
.subckt stability_fine sp sn outp outn vip vin vcmi vcm p1 p1b p2 p2b vdda vss
XCAP sp ap cap_cmim w=2u l=2u m=192  $ Ca, 192 units of 6.3 fF
XCAN sn an cap_cmim w=2u l=2u m=192  $ Ca, 192 units of 6.3 fF
XCXP sp xp cap_cmim w=2u l=2u m=63  $ Cx, 63 units
XCXN sn xn cap_cmim w=2u l=2u m=63  $ Cx, 63 units
XS1 ap outp p1 p1b vdda vss stability_switch wn=57.6u fingers=96  $ as in the stage
XS2 an outn p1 p1b vdda vss stability_switch wn=57.6u fingers=96  $ as in the stage
XS3 ap vip p2 p2b vdda vss stability_switch wn=57.6u fingers=96  $ as in the stage
XS4 an vin p2 p2b vdda vss stability_switch wn=57.6u fingers=96  $ as in the stage
XS5 sp vcmi p2 p2b vdda vss stability_switch wn=1u  $ as in the stage
XS6 sn vcmi p2 p2b vdda vss stability_switch wn=1u  $ as in the stage
XS7 adp outp p1 p1b vdda vss stability_switch wn=4u  $ as in the bench harness
XS8 adn outn p1 p1b vdda vss stability_switch wn=4u  $ as in the bench harness
XS9 adp vcm p2 p2b vdda vss stability_switch wn=4u  $ as in the bench harness
XS10 adn vcm p2 p2b vdda vss stability_switch wn=4u  $ as in the bench harness
XS11 xp vcm vdda vss vdda vss stability_switch wn=18.9u fingers=32  $ held closed
XS12 xn vcm vdda vss vdda vss stability_switch wn=18.9u fingers=32  $ held closed
XS13 xp outn vss vdda vdda vss stability_switch wn=18.9u fingers=32  $ held open, its junctions load the output
XS14 xn outp vss vdda vdda vss stability_switch wn=18.9u fingers=32  $ held open, its junctions load the output
XS15 xp vip vss vdda vdda vss stability_switch wn=18.9u fingers=32  $ held open, its junctions load the output
XS16 xn vin vss vdda vdda vss stability_switch wn=18.9u fingers=32  $ held open, its junctions load the output
XCLP adp vss cap_cmim w=25.8u l=25.8u  $ 1 pF ADC load
XCLN adn vss cap_cmim w=25.8u l=25.8u  $ 1 pF ADC load
XPS1 sp vss cparasitic c=60f
XPS2 sn vss cparasitic c=60f
XPO1 outp vss cparasitic c=30f
XPO2 outn vss cparasitic c=30f
.ends stability_fine

* coarse input source
RINP vcm cinp 1k
RINN vcm cinn 1k

* coarse op-amp, differential probe at the summing nodes
XNC1 csp csn cop con cinp cinn vcmi vcm ph1 ph1b ph2 ph2b vdda 0 stability_coarse
VDCP csp camn dc 0 ac {dmv}
VDCN csn camp dc 0 ac {-dmv}
IDCP 0 csp dc 0 ac {dmi}
IDCN 0 csn dc 0 ac {-dmi}
Xcoarse vdda 0 camp camn cop con vcm vbp vbpc vbn vbnc pre ph1 ph1b ph2 ph2b pd opamp_coarse

* coarse op-amp core, common-mode probe at the CMFB node
* The core copy has the CMFB loop open between its sense capacitors and sink gates.
XNC2 ksp ksn kop kon cinp cinn vcmi vcm ph1 ph1b ph2 ph2b vdda 0 stability_coarse
Xkcore vdda 0 ksn ksp kop kon vcm vbp vbpc vbn vbnc pre ph1 ph1b ph2 ph2b kcms kcmc pd opamp_coarse_core
VCC kcms kcmc dc 0 ac {cmv}
ICC 0 kcms dc 0 ac {cmi}

* fine op-amp, differential probe at the summing nodes
XNF1 fsp fsn fop fon cop con vcmi vcm ph1 ph1b ph2 ph2b vdda 0 stability_fine
VDFP fsp famn dc 0 ac {fdmv}
VDFN fsn famp dc 0 ac {-fdmv}
IDFP 0 fsp dc 0 ac {fdmi}
IDFN 0 fsn dc 0 ac {-fdmi}
Xfine vdda 0 famp famn fop fon vcm vbp vbpc vbn vbnc pre ph2 ph2b ph1 ph1b pd opamp_fine

* fine op-amp core, common-mode probe at the CMFB node
XNF2 gsp gsn gop gon kop kon vcmi vcm ph1 ph1b ph2 ph2b vdda 0 stability_fine
Xgcore vdda 0 gsn gsp gop gon vcm vbp vbpc vbn vbnc pre ph2 ph2b ph1 ph1b gcms gcmc pd opamp_fine_core
VGC gcms gcmc dc 0 ac {fcmv}
IGC 0 gcms dc 0 ac {fcmi}

* DC servos
* Ideal servos set the charge that the switched circuit would leave on the floating
* summing and CMFB nodes. The 1 TH chokes open them above a few hertz.
ECSP csd 0 vol='v(vcmi) + (v(cop)-v(con))/2'
ECSN cnd 0 vol='v(vcmi) - (v(cop)-v(con))/2'
LCSP csd csp 1e12
LCSN cnd csn 1e12
ECCM ccd 0 vol='v(vbn) + (v(cop)+v(con))/2 - v(vcm)'
LCCM ccd xcoarse.cmfb 1e12
EKSP ksd 0 vol='v(vcmi) + (v(kop)-v(kon))/2'
EKSN knd 0 vol='v(vcmi) - (v(kop)-v(kon))/2'
LKSP ksd ksp 1e12
LKSN knd ksn 1e12
EKCM kcd 0 vol='v(vbn) + (v(kop)+v(kon))/2 - v(vcm)'
LKCM kcd kcms 1e12
EFSP fsd 0 vol='v(vcmi) + (v(fop)-v(fon))/2'
EFSN fnd 0 vol='v(vcmi) - (v(fop)-v(fon))/2'
LFSP fsd fsp 1e12
LFSN fnd fsn 1e12
EFCM fcd 0 vol='v(vbn) + (v(fop)+v(fon))/2 - v(vcm)'
LFCM fcd xfine.cmfb 1e12
EGSP gsd 0 vol='v(vcmi) + (v(gop)-v(gon))/2'
EGSN gnn 0 vol='v(vcmi) - (v(gop)-v(gon))/2'
LGSP gsd gsp 1e12
LGSN gnn gsn 1e12
EGCM gcd 0 vol='v(vbn) + (v(gop)+v(gon))/2 - v(vcm)'
LGCM gcd gcms 1e12

* start the operating point near the running state
.nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.75
.nodeset v(vbn)=0.28 v(vbnc)=0.18 v(vbp)={vdd-0.45} v(vbpc)={vdd-0.17} v(vcmi)={vdd/2-0.1}
.nodeset v(cop)={vdd/2} v(con)={vdd/2} v(kop)={vdd/2} v(kon)={vdd/2} v(fop)={vdd/2} v(fon)={vdd/2} v(gop)={vdd/2} v(gon)={vdd/2}

.control
set num_threads=1
option method=gear reltol=1e-4

* set p2, coarse hold and fine sampling
alterparam p1=0
reset
op
let headroom = v(vdda) - v(xcoarse.xcore.tail)
set tail_headroom_coarse_v = "$&headroom"
* inject voltage, then current, at the coarse summing nodes
alterparam dmv=1
reset
ac dec 40 10 10g
alterparam dmv=0
alterparam dmi=1
reset
ac dec 40 10 10g

* combine the two injections by Tian's method
let t = -1/(1-1/(2*(ac1.i(vdcp)*ac2.v(csp)-ac1.v(csp)*ac2.i(vdcp))+ac1.v(csp)+ac2.i(vdcp)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let aol = mag((ac1.v(cop)-ac1.v(con))/(ac1.v(camp)-ac1.v(camn)))
meas ac ugf_coarse_hz when tmag=1 fall=1 > /dev/null
meas ac ph_coarse find tph when tmag=1 fall=1 > /dev/null
let a0 = db(aol[0])
let pm = 180 + ph_coarse
let ugf = ugf_coarse_hz/1e6
set a0_coarse_db = "$&a0"
set pm_coarse_deg = "$&pm"
set ugf_coarse_mhz = "$&ugf"

* probe the coarse common-mode loop
alterparam dmi=0
alterparam cmv=1
reset
ac dec 40 10 10g
alterparam cmv=0
alterparam cmi=1
reset
ac dec 40 10 10g
let t = -1/(1-1/(2*(ac3.i(vcc)*ac4.v(kcms)-ac3.v(kcms)*ac4.i(vcc))+ac3.v(kcms)+ac4.i(vcc)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ph_cm_coarse_hold find tph when tmag=1 fall=1 > /dev/null
let pm = 180 + ph_cm_coarse_hold
set pm_cm_coarse_hold_deg = "$&pm"

* probe the fine common-mode loop
alterparam cmi=0
alterparam fcmv=1
reset
ac dec 40 10 10g
alterparam fcmv=0
alterparam fcmi=1
reset
ac dec 40 10 10g
let t = -1/(1-1/(2*(ac5.i(vgc)*ac6.v(gcms)-ac5.v(gcms)*ac6.i(vgc))+ac5.v(gcms)+ac6.i(vgc)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ph_cm_fine_samp find tph when tmag=1 fall=1 > /dev/null
let pm = 180 + ph_cm_fine_samp
set pm_cm_fine_samp_deg = "$&pm"

* set p1, coarse sampling and fine hold
alterparam fcmi=0
alterparam p1=1
reset
op
let headroom = v(vdda) - v(xfine.xcore.tail)
set tail_headroom_fine_v = "$&headroom"

* probe the fine differential loop
alterparam fdmv=1
reset
ac dec 40 10 10g
alterparam fdmv=0
alterparam fdmi=1
reset
ac dec 40 10 10g
let t = -1/(1-1/(2*(ac7.i(vdfp)*ac8.v(fsp)-ac7.v(fsp)*ac8.i(vdfp))+ac7.v(fsp)+ac8.i(vdfp)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let aol = mag((ac7.v(fop)-ac7.v(fon))/(ac7.v(famp)-ac7.v(famn)))
meas ac ugf_fine_hz when tmag=1 fall=1 > /dev/null
meas ac ph_fine find tph when tmag=1 fall=1 > /dev/null
let a0 = db(aol[0])
let pm = 180 + ph_fine
let ugf = ugf_fine_hz/1e6
set a0_fine_db = "$&a0"
set pm_fine_deg = "$&pm"
set ugf_fine_mhz = "$&ugf"

* probe the fine common-mode loop
alterparam fdmi=0
alterparam fcmv=1
reset
ac dec 40 10 10g
alterparam fcmv=0
alterparam fcmi=1
reset
ac dec 40 10 10g
let t = -1/(1-1/(2*(ac9.i(vgc)*ac10.v(gcms)-ac9.v(gcms)*ac10.i(vgc))+ac9.v(gcms)+ac10.i(vgc)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ph_cm_fine_hold find tph when tmag=1 fall=1 > /dev/null
let pm = 180 + ph_cm_fine_hold
set pm_cm_fine_hold_deg = "$&pm"

* probe the coarse common-mode loop
alterparam fcmi=0
alterparam cmv=1
reset
ac dec 40 10 10g
alterparam cmv=0
alterparam cmi=1
reset
ac dec 40 10 10g
let t = -1/(1-1/(2*(ac11.i(vcc)*ac12.v(kcms)-ac11.v(kcms)*ac12.i(vcc))+ac11.v(kcms)+ac12.i(vcc)))
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ph_cm_coarse_samp find tph when tmag=1 fall=1 > /dev/null
let pm = 180 + ph_cm_coarse_samp
set pm_cm_coarse_samp_deg = "$&pm"

* keep the lower common-mode margin of the two phases
set pm_cm_coarse_deg = $pm_cm_coarse_hold_deg
if $pm_cm_coarse_samp_deg < $pm_cm_coarse_hold_deg
  set pm_cm_coarse_deg = $pm_cm_coarse_samp_deg
end
set pm_cm_fine_deg = $pm_cm_fine_hold_deg
if $pm_cm_fine_samp_deg < $pm_cm_fine_hold_deg
  set pm_cm_fine_deg = $pm_cm_fine_samp_deg
end
* report, tail headroom is the VSD of the tail PMOS
echo "pm_coarse_deg = $pm_coarse_deg"
echo "pm_fine_deg = $pm_fine_deg"
echo "pm_cm_coarse_deg = $pm_cm_coarse_deg"
echo "pm_cm_fine_deg = $pm_cm_fine_deg"
echo "pm_cm_coarse_hold_deg = $pm_cm_coarse_hold_deg"
echo "pm_cm_coarse_samp_deg = $pm_cm_coarse_samp_deg"
echo "pm_cm_fine_hold_deg = $pm_cm_fine_hold_deg"
echo "pm_cm_fine_samp_deg = $pm_cm_fine_samp_deg"
echo "ugf_coarse_mhz = $ugf_coarse_mhz"
echo "ugf_fine_mhz = $ugf_fine_mhz"
echo "a0_coarse_db = $a0_coarse_db"
echo "a0_fine_db = $a0_fine_db"
echo "tail_headroom_coarse_v = $tail_headroom_coarse_v"
echo "tail_headroom_fine_v = $tail_headroom_fine_v"
.endc

.end
