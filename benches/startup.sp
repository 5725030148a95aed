Doolga bias start-up

* supply ramp time and power-down release time
.param tramp=1u tpd=3u

* supply ramp with PD low
* Each bias copy loads both op-amps held as in power-down (p1 and PRE high). Iref is read
* through a kit NMOS at the core gate whose drain sits at the XMN1 drain voltage.
VDDA1 vdda1 0 pwl(0 0 {tramp} {vdd})
VPD1 pd1 0 0
Xbias1 vdda1 0 pd1 vbp1 vbpc1 vbn1 vbnc1 vcmi1 bias
Xcoarse1 vdda1 0 vcmi1 vcmi1 cop1 con1 vcm1 vbp1 vbpc1 vbn1 vbnc1 vdda1 vdda1 0 0 vdda1 pd1 opamp_coarse
Xfine1 vdda1 0 vcmi1 vcmi1 fop1 fon1 vcm1 vbp1 vbpc1 vbn1 vbnc1 vdda1 0 vdda1 vdda1 0 pd1 opamp_fine
ECM1 vcm1 0 vol='v(vdda1)/2'
XCS1 vcmi1 vcm1 cap_cmim w=36u l=36u  $ 2 pF of summing nodes on VCMI
XMI1 md1 xbias1.ng 0 0 sg13_lv_nmos w=4u l=2u ng=1  $ a quarter of XMN1
EMD1 md1x 0 vol='v(xbias1.ng)'
VMI1 md1x md1 0

* power-down release after 3 us
VDDA2 vdda2 0 {vdd}
VPD2 pd2 0 pwl(0 {vddd} {tpd} {vddd} {tpd+1n} 0)
Xbias2 vdda2 0 pd2 vbp2 vbpc2 vbn2 vbnc2 vcmi2 bias
Xcoarse2 vdda2 0 vcmi2 vcmi2 cop2 con2 vcm2 vbp2 vbpc2 vbn2 vbnc2 vdda2 vdda2 0 0 vdda2 pd2 opamp_coarse
Xfine2 vdda2 0 vcmi2 vcmi2 fop2 fon2 vcm2 vbp2 vbpc2 vbn2 vbnc2 vdda2 0 vdda2 vdda2 0 pd2 opamp_fine
ECM2 vcm2 0 vol='v(vdda2)/2'
XCS2 vcmi2 vcm2 cap_cmim w=36u l=36u  $ 2 pF of summing nodes on VCMI
XMI2 md2 xbias2.ng 0 0 sg13_lv_nmos w=4u l=2u ng=1  $ a quarter of XMN1
EMD2 md2x 0 vol='v(xbias2.ng)'
VMI2 md2x md2 0

* The release time tpd and the 7 us stop are repeated as numbers below, because .param
* values can't be read inside .control.
.control
set num_threads=1
option method=gear reltol=1e-4
save i(vmi1) i(vmi2) v(vdda1) v(pd2) v(vcmi1) v(vcmi2)
tran 2n 7u uic

* scale the quarter-size mirror to Iref
let iref1 = 4*i(vmi1)
let iref2 = 4*i(vmi2)

* time until Iref stays within 5% of its final value
meas tran iref1_end find iref1 at=7u > /dev/null
meas tran iref2_end find iref2 at=7u > /dev/null
let err1 = abs(iref1/iref1_end - 1)
let err2 = abs(iref2/iref2_end - 1)
meas tran t1 when err1=0.05 cross=last > /dev/null
meas tran t2 when err2=0.05 cross=last > /dev/null

* keep the slower start and the lesser current
let t_start_ramp_us = t1*1e6
let t_start_pd_us = (t2 - 3e-6)*1e6
let t_start_us = t_start_ramp_us
if t_start_pd_us > t_start_ramp_us
  let t_start_us = t_start_pd_us
end
let iref_ua = iref1_end*1e6
if iref2_end < iref1_end
  let iref_ua = iref2_end*1e6
end
print t_start_us iref_ua t_start_ramp_us t_start_pd_us
.endc

.end
