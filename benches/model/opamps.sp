Doolga model parameters: both op-amps in their hold phase

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The summing-node input is a few microvolts, so node voltages must converge far
* below ngspice's default vntol of 1 uV. Tighter than 1 nV, the operating point no
* longer converges.
.option vntol=1e-9

* supplies, bias and phase levels
VDDA vdda 0 {vdd}
VPD pd 0 0
VPRE pre 0 0
VCM vcm 0 {vdd/2}
VHI hi 0 {vddd}
VLO lo 0 0
Xbias vdda 0 pd vbp vbpc vbn vbnc vcmi bias

* target differential output of the servoed op-amps
VT vt 0 0

* coarse op-amp servoed to the target
* The servo reaches the input through a choke and the AC drive through a large
* capacitor, and the outputs are shorted to ground through another, so the .ac
* analysis sees the open loop at the servoed operating point.
ECX cxs 0 vol='v(vt) - (v(cop)-v(con))'
LCX cxs cx 1e6
CCX cx cxd 1
VCXD cxd 0 dc 0 ac 1
ECP cip 0 vol='v(vcmi) + v(cx)/2'
ECN cin 0 vol='v(vcmi) - v(cx)/2'
VICP cip cipg 0
VICN cin cing 0
Xcoarse vdda 0 cipg cing cop con vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_coarse
ECCM ccd 0 vol='v(vbn) + (v(cop)+v(con))/2 - v(vcm)'
LCCM ccd xcoarse.cmfb 1e6
CCOP cop copd 1
CCON con cond 1
VCOP copd 0 0
VCON cond 0 0

* fine op-amp servoed to the target
EFX fxs 0 vol='v(vt) - (v(fop)-v(fon))'
LFX fxs fx 1e6
CFX fx fxd 1
VFXD fxd 0 dc 0 ac 1
EFP fip 0 vol='v(vcmi) + v(fx)/2'
EFN fin 0 vol='v(vcmi) - v(fx)/2'
VIFP fip fipg 0
VIFN fin fing 0
Xfine vdda 0 fipg fing fop fon vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_fine
EFCM fcd 0 vol='v(vbn) + (v(fop)+v(fon))/2 - v(vcm)'
LFCM fcd xfine.cmfb 1e6
CFOP fop fopd 1
CFON fon fond 1
VFOP fopd 0 0
VFON fond 0 0

* both op-amps with a large input and the outputs held at VCM
* Their output currents are the slew limit. The CMFB node sits at VBN, where
* the loop puts it with the outputs at VCM.
ESLIP slip 0 vol='v(vcmi) + 0.15'
ESLIN slin 0 vol='v(vcmi) - 0.15'
VSCP scop vcm 0
VSCN scon vcm 0
Xcoarse_slew vdda 0 slip slin scop scon vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_coarse
LSCM vbn xcoarse_slew.cmfb 1e6
VSFP sfop vcm 0
VSFN sfon vcm 0
Xfine_slew vdda 0 slip slin sfop sfon vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_fine
LSFM vbn xfine_slew.cmfb 1e6

* start the operating point near the running state
.nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.75
.nodeset v(vbn)=0.28 v(vbnc)=0.18 v(vbp)={vdd-0.45} v(vbpc)={vdd-0.17} v(vcmi)={vdd/2-0.1}
.nodeset v(cop)={vdd/2} v(con)={vdd/2} v(fop)={vdd/2} v(fon)={vdd/2}

.control
set num_threads=1
let omega = 2*pi*1e5

* output currents at full imbalance
op
let i_slew_coarse_p = i(vscp)*1e6
let i_slew_coarse_n = i(vscn)*1e6
let i_slew_fine_p = i(vsfp)*1e6
let i_slew_fine_n = i(vsfn)*1e6
echo "i_slew_coarse_p_ua = $&i_slew_coarse_p"
echo "i_slew_coarse_n_ua = $&i_slew_coarse_n"
echo "i_slew_fine_p_ua = $&i_slew_fine_p"
echo "i_slew_fine_n_ua = $&i_slew_fine_n"
echo "vcmi = $&v(vcmi)"

* open-loop transconductance and input capacitance at zero output
ac lin 1 100k 100k
let gm_coarse = real(i(vcop) - i(vcon))*1e3
let gm_fine = real(i(vfop) - i(vfon))*1e3
let cin_coarse = imag(i(vicp) - i(vicn))/omega*1e15
let cin_fine = imag(i(vifp) - i(vifn))/omega*1e15
echo "gm_coarse_ms = $&gm_coarse"
echo "gm_fine_ms = $&gm_fine"
echo "cin_coarse_ff = $&cin_coarse"
echo "cin_fine_ff = $&cin_fine"

* input against output, out to where both outputs reach their rails
dc vt -1.1 1.1 0.025
let vod_coarse = v(cop) - v(con)
let vod_fine = v(fop) - v(fon)
set wr_singlescale
set wr_vecnames
wrdata opamps_dc.dat vod_coarse v(cx) vod_fine v(fx)
.endc

.end
