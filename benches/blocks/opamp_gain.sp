Doolga op-amp DC gain over the output swing

* supplies and references
VDDA vdda 0 {vdd}
VPD pd 0 0
VPRE pre 0 0
VCM vcm 0 {vdd/2}
VHI hi 0 {vddd}
VLO lo 0 0
Xbias vdda 0 pd vbp vbpc vbn vbnc vcmi bias
* target differential output, swept over +-0.4 V
VT vt 0 0

* coarse op-amp in its hold phase, servoed to the target
ECX cx 0 vol='v(vt) - (v(cop)-v(con))'
ECP cip 0 vol='v(vcmi) + v(cx)/2'
ECN cin 0 vol='v(vcmi) - v(cx)/2'
Xcoarse vdda 0 cip cin cop con vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_coarse
ECCM ccd 0 vol='v(vbn) + (v(cop)+v(con))/2 - v(vcm)'
LCCM ccd xcoarse.cmfb 1

* fine op-amp in its hold phase, servoed to the target
EFX fx 0 vol='v(vt) - (v(fop)-v(fon))'
EFP fip 0 vol='v(vcmi) + v(fx)/2'
EFN fin 0 vol='v(vcmi) - v(fx)/2'
Xfine vdda 0 fip fin fop fon vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_fine
EFCM fcd 0 vol='v(vbn) + (v(fop)+v(fon))/2 - v(vcm)'
LFCM fcd xfine.cmfb 1

* start the operating point near the running state
.nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.75
.nodeset v(vbn)=0.28 v(vbnc)=0.18 v(vbp)={vdd-0.45} v(vbpc)={vdd-0.17} v(vcmi)={vdd/2-0.1}
.nodeset v(cop)={vdd/2} v(con)={vdd/2} v(fop)={vdd/2} v(fon)={vdd/2}

.control
set num_threads=1
dc vt -0.44 0.44 0.01

* take the incremental gain dVod/dVid
let odc = v(cop)-v(con)
let odf = v(fop)-v(fon)
let ac = abs(deriv(odc)/deriv(v(cx)))
let af = abs(deriv(odf)/deriv(v(fx)))

* keep the points within +-0.4 V of differential output
let inc = (abs(odc) le 0.4005)
let inf = (abs(odf) le 0.4005)
let a0_coarse_min_db = db(vecmin(ac*inc + 1e9*(1-inc)))
let a0_fine_min_db = db(vecmin(af*inf + 1e9*(1-inf)))
let a0_coarse_mid_db = db(ac[44])
let a0_fine_mid_db = db(af[44])
print a0_coarse_mid_db a0_coarse_min_db a0_fine_mid_db a0_fine_min_db
.endc

.end
