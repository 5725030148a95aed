Fine array charge ratio

.param code=63
.param step=0.1
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}

* supplies and held terminals
VDDA VDDA 0 {vdd}
VCM VCM 0 {vdd/2}
VCMI VCMI 0 0.3
VP2A P2A 0 0
VSP SP 0 0.3
VSN SN 0 0.3

* A step on the inputs while sampling, then opposite steps on the outputs while holding
VIP VIP 0 PWL(0 {vdd/2} 40n {vdd/2} 41n {vdd/2+step})
VIN VIN 0 PWL(0 {vdd/2} 40n {vdd/2} 41n {vdd/2+step})
VOP VOP 0 PWL(0 {vdd/2} 140n {vdd/2} 141n {vdd/2+step})
VON VON 0 PWL(0 {vdd/2} 140n {vdd/2} 141n {vdd/2-step})

* sample up to 100 ns, hold from 102 ns
VSA SAMPLEA 0 PWL(0 {vddd} 100n {vddd} 100.5n 0)
VSAB SAMPLEA_B 0 PWL(0 0 100n 0 100.5n {vddd})
VHA HOLDA 0 PWL(0 0 102n 0 102.5n {vddd})
VHAB HOLDA_B 0 PWL(0 {vddd} 102n {vddd} 102.5n 0)
VS0 SAMPLE0 0 PWL(0 {vddd*b0} 100n {vddd*b0} 100.5n 0)
VS0B SAMPLE0_B 0 PWL(0 {vddd*(1-b0)} 100n {vddd*(1-b0)} 100.5n {vddd})
VH0 HOLD0 0 PWL(0 0 102n 0 102.5n {vddd*b0})
VH0B HOLD0_B 0 PWL(0 {vddd} 102n {vddd} 102.5n {vddd*(1-b0)})
VL0 SEL0 0 {vddd*b0}
VL0B SEL0_B 0 {vddd*(1-b0)}
VS1 SAMPLE1 0 PWL(0 {vddd*b1} 100n {vddd*b1} 100.5n 0)
VS1B SAMPLE1_B 0 PWL(0 {vddd*(1-b1)} 100n {vddd*(1-b1)} 100.5n {vddd})
VH1 HOLD1 0 PWL(0 0 102n 0 102.5n {vddd*b1})
VH1B HOLD1_B 0 PWL(0 {vddd} 102n {vddd} 102.5n {vddd*(1-b1)})
VL1 SEL1 0 {vddd*b1}
VL1B SEL1_B 0 {vddd*(1-b1)}
VS2 SAMPLE2 0 PWL(0 {vddd*b2} 100n {vddd*b2} 100.5n 0)
VS2B SAMPLE2_B 0 PWL(0 {vddd*(1-b2)} 100n {vddd*(1-b2)} 100.5n {vddd})
VH2 HOLD2 0 PWL(0 0 102n 0 102.5n {vddd*b2})
VH2B HOLD2_B 0 PWL(0 {vddd} 102n {vddd} 102.5n {vddd*(1-b2)})
VL2 SEL2 0 {vddd*b2}
VL2B SEL2_B 0 {vddd*(1-b2)}
VS3 SAMPLE3 0 PWL(0 {vddd*b3} 100n {vddd*b3} 100.5n 0)
VS3B SAMPLE3_B 0 PWL(0 {vddd*(1-b3)} 100n {vddd*(1-b3)} 100.5n {vddd})
VH3 HOLD3 0 PWL(0 0 102n 0 102.5n {vddd*b3})
VH3B HOLD3_B 0 PWL(0 {vddd} 102n {vddd} 102.5n {vddd*(1-b3)})
VL3 SEL3 0 {vddd*b3}
VL3B SEL3_B 0 {vddd*(1-b3)}
VS4 SAMPLE4 0 PWL(0 {vddd*b4} 100n {vddd*b4} 100.5n 0)
VS4B SAMPLE4_B 0 PWL(0 {vddd*(1-b4)} 100n {vddd*(1-b4)} 100.5n {vddd})
VH4 HOLD4 0 PWL(0 0 102n 0 102.5n {vddd*b4})
VH4B HOLD4_B 0 PWL(0 {vddd} 102n {vddd} 102.5n {vddd*(1-b4)})
VL4 SEL4 0 {vddd*b4}
VL4B SEL4_B 0 {vddd*(1-b4)}
VS5 SAMPLE5 0 PWL(0 {vddd*b5} 100n {vddd*b5} 100.5n 0)
VS5B SAMPLE5_B 0 PWL(0 {vddd*(1-b5)} 100n {vddd*(1-b5)} 100.5n {vddd})
VH5 HOLD5 0 PWL(0 0 102n 0 102.5n {vddd*b5})
VH5B HOLD5_B 0 PWL(0 {vddd} 102n {vddd} 102.5n {vddd*(1-b5)})
VL5 SEL5 0 {vddd*b5}
VL5B SEL5_B 0 {vddd*(1-b5)}

XDUT VDDA 0 VIP VIN VOP VON VCM VCMI SP SN P2A
+ SAMPLEA SAMPLEA_B HOLDA HOLDA_B
+ SAMPLE0 SAMPLE0_B HOLD0 HOLD0_B SEL0 SEL0_B
+ SAMPLE1 SAMPLE1_B HOLD1 HOLD1_B SEL1 SEL1_B
+ SAMPLE2 SAMPLE2_B HOLD2 HOLD2_B SEL2 SEL2_B
+ SAMPLE3 SAMPLE3_B HOLD3 HOLD3_B SEL3 SEL3_B
+ SAMPLE4 SAMPLE4_B HOLD4 HOLD4_B SEL4 SEL4_B
+ SAMPLE5 SAMPLE5_B HOLD5 HOLD5_B SEL5 SEL5_B
+ fine_array

.tran 0.05n 200n

* charge into each summing node on each step
.meas tran q_sample_p integ i(VSP) from=30n to=95n
.meas tran q_sample_n integ i(VSN) from=30n to=95n
.meas tran q_hold_p integ i(VSP) from=130n to=195n
.meas tran q_hold_n integ i(VSN) from=130n to=195n
.meas tran nominal param='(192+code)/(192-code)'
.meas tran ratio_p param='q_sample_p/q_hold_p'
.meas tran ratio_n param='-q_sample_n/q_hold_n'
.meas tran err_p param='100*(ratio_p/nominal-1)'
.meas tran err_n param='100*(ratio_n/nominal-1)'
.meas tran err_pct param='abs(err_p) > abs(err_n) ? err_p : err_n'
.meas tran ca_ff param='abs(q_sample_p+q_hold_p)/(2*step)*1e15'

.control
set num_threads=1
.endc

.end
