Doolga bias and op-amp power-down current

* one supply source for each block, PD and PRE high
VBIAS vddb 0 {vdd}
VCOARSE vddc 0 {vdd}
VFINE vddf 0 {vdd}
VPD pd 0 {vddd}
VPRE pre 0 {vddd}
VHI hi 0 {vddd}
VLO lo 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 500
CCM vcm 0 10p
Xbias vddb 0 pd vbp vbpc vbn vbnc vcmi bias

* clock stopped with p1 high, summing nodes on VCMI
Xcoarse vddc 0 vcmi vcmi cop con vcm vbp vbpc vbn vbnc pre hi lo lo hi pd opamp_coarse
Xfine vddf 0 vcmi vcmi fop fon vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_fine

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10n 20u

* average once the clamps have settled
meas tran ib avg i(vbias) from=15u to=20u > /dev/null
meas tran ic avg i(vcoarse) from=15u to=20u > /dev/null
meas tran if avg i(vfine) from=15u to=20u > /dev/null
meas tran im avg i(vcms) from=15u to=20u > /dev/null
let i_pd_bias_ua = -ib*1e6
let i_pd_coarse_ua = -ic*1e6
let i_pd_fine_ua = -if*1e6
let i_pd_analog_ua = i_pd_bias_ua + i_pd_coarse_ua + i_pd_fine_ua
let i_pd_vcm_ua = -im*1e6
print i_pd_bias_ua i_pd_coarse_ua i_pd_fine_ua i_pd_analog_ua i_pd_vcm_ua
.endc

.end
