Doolga op-amp and bias supply currents

* one supply source for each block
VBIAS vddb 0 {vdd}
VCOARSE vddc 0 {vdd}
VFINE vddf 0 {vdd}
VPD pd 0 0
VPRE pre 0 0
VCM vcm 0 {vdd/2}
VHI hi 0 {vddd}
VLO lo 0 0
Xbias vddb 0 pd vbp vbpc vbn vbnc vcmi bias

* coarse op-amp in its hold phase, outputs servoed to VCM
ECP cip 0 vol='v(vcmi) - (v(cop)-v(con))/2'
ECN cin 0 vol='v(vcmi) + (v(cop)-v(con))/2'
Xcoarse vddc 0 cip cin cop con vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_coarse
ECCM ccd 0 vol='v(vbn) + (v(cop)+v(con))/2 - v(vcm)'
LCCM ccd xcoarse.cmfb 1e12

* fine op-amp in its hold phase, outputs servoed to VCM
EFP fip 0 vol='v(vcmi) - (v(fop)-v(fon))/2'
EFN fin 0 vol='v(vcmi) + (v(fop)-v(fon))/2'
Xfine vddf 0 fip fin fop fon vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_fine
EFCM fcd 0 vol='v(vbn) + (v(fop)+v(fon))/2 - v(vcm)'
LFCM fcd xfine.cmfb 1e12

* start the operating point near the running state
.nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.75
.nodeset v(vbn)=0.28 v(vbnc)=0.18 v(vbp)={vdd-0.45} v(vbpc)={vdd-0.17} v(vcmi)={vdd/2-0.1}
.nodeset v(cop)={vdd/2} v(con)={vdd/2} v(fop)={vdd/2} v(fon)={vdd/2}

.control
set num_threads=1
op
let i_bias_ua = -i(vbias)*1e6
let i_coarse_ua = -i(vcoarse)*1e6
let i_fine_ua = -i(vfine)*1e6
let gm1_coarse_ms = @n.xcoarse.xcore.xm1.nsg13_lv_pmos[gm]*1e3
let gm1_fine_ms = @n.xfine.xcore.xm1.nsg13_lv_pmos[gm]*1e3
let vcmi_v = v(vcmi)
print i_bias_ua i_coarse_ua i_fine_ua gm1_coarse_ms gm1_fine_ms vcmi_v
.endc

.end
