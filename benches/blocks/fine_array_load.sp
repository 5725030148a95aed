Fine array loads

.param code=63
.param step=0.01

* supplies and bench levels
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VSS VSS 0 0
VCM VCM 0 {vdd/2}
VCMI VCMI 0 0.3
VIP VIP 0 {vdd/2}
VIN VIN 0 {vdd/2}
VOP VOP 0 {vdd/2}
VON VON 0 {vdd/2}

* Both summing nodes are held by sources, and a step in the second hold
* phase gives the charge into them and into one reference unit.
VSP SP 0 PWL(0 0.3 130n 0.3 131n {0.3+step})
VSN SN 0 PWL(0 0.3 130n 0.3 131n {0.3+step})
VREF REF 0 PWL(0 0.3 130n 0.3 131n {0.3+step})
XCREF REF VSS cap_cmim w=2u l=2u

* code word
VG5 G5 0 {vddd*(floor(code/32)-2*floor(code/64))}
VG4 G4 0 {vddd*(floor(code/16)-2*floor(code/32))}
VG3 G3 0 {vddd*(floor(code/8)-2*floor(code/16))}
VG2 G2 0 {vddd*(floor(code/4)-2*floor(code/8))}
VG1 G1 0 {vddd*(floor(code/2)-2*floor(code/4))}
VG0 G0 0 {vddd*(code-2*floor(code/2))}

* two periods of 100 ns, 1 ns edges, 2 ns non-overlap
VP2A P2A 0 PWL(0 {vddd} 10n {vddd} 11n 0 63n 0 64n {vddd} 110n {vddd} 111n 0 163n 0 164n {vddd})
VP2 P2 0 PWL(0 {vddd} 11n {vddd} 12n 0 63n 0 64n {vddd} 111n {vddd} 112n 0 163n 0 164n {vddd})
VP1 P1 0 PWL(0 0 13n 0 14n {vddd} 61n {vddd} 62n 0 113n 0 114n {vddd} 161n {vddd} 162n 0)
VP2B P2B 0 PWL(0 0 11n 0 12n {vddd} 63n {vddd} 64n 0 111n 0 112n {vddd} 163n {vddd} 164n 0)
VP1B P1B 0 PWL(0 {vddd} 13n {vddd} 14n 0 61n 0 62n {vddd} 113n {vddd} 114n 0 161n 0 162n {vddd})

XCTRL VDDD VSS G5 G4 G3 G2 G1 G0 P1 P1B P2 P2B
+ SAMPLEA SAMPLEA_B HOLDA HOLDA_B
+ SAMPLE0 SAMPLE0_B HOLD0 HOLD0_B SEL0 SEL0_B
+ SAMPLE1 SAMPLE1_B HOLD1 HOLD1_B SEL1 SEL1_B
+ SAMPLE2 SAMPLE2_B HOLD2 HOLD2_B SEL2 SEL2_B
+ SAMPLE3 SAMPLE3_B HOLD3 HOLD3_B SEL3 SEL3_B
+ SAMPLE4 SAMPLE4_B HOLD4 HOLD4_B SEL4 SEL4_B
+ SAMPLE5 SAMPLE5_B HOLD5 HOLD5_B SEL5 SEL5_B
+ fine_control
XDUT VDDA VSS VIP VIN VOP VON VCM VCMI SP SN P2A
+ SAMPLEA SAMPLEA_B HOLDA HOLDA_B
+ SAMPLE0 SAMPLE0_B HOLD0 HOLD0_B SEL0 SEL0_B
+ SAMPLE1 SAMPLE1_B HOLD1 HOLD1_B SEL1 SEL1_B
+ SAMPLE2 SAMPLE2_B HOLD2 HOLD2_B SEL2 SEL2_B
+ SAMPLE3 SAMPLE3_B HOLD3 HOLD3_B SEL3 SEL3_B
+ SAMPLE4 SAMPLE4_B HOLD4 HOLD4_B SEL4 SEL4_B
+ SAMPLE5 SAMPLE5_B HOLD5 HOLD5_B SEL5 SEL5_B
+ fine_array

.options method=gear reltol=1e-4
.tran 0.05n 200n

* summing-node capacitance in the hold phase
.meas tran q_sp integ i(VSP) from=129.5n to=150n
.meas tran q_sn integ i(VSN) from=129.5n to=150n
.meas tran q_ref integ i(VREF) from=129.5n to=150n
.meas tran unit_ff param='-q_ref/step*1e15'
.meas tran sp_total_ff param='-q_sp/step*1e15'
.meas tran sn_total_ff param='-q_sn/step*1e15'
.meas tran sp_parasitic_ff param='sp_total_ff-255*unit_ff'
.meas tran sn_parasitic_ff param='sn_total_ff-255*unit_ff'
.meas tran sp_parasitic_pct param='100*sp_parasitic_ff/(192*unit_ff)'
.meas tran sn_parasitic_pct param='100*sn_parasitic_ff/(192*unit_ff)'

* charge drawn by each phase pin on its edges of the second period
.meas tran q_p1_rise integ i(VP1) from=112.5n to=125n
.meas tran q_p1_fall integ i(VP1) from=160.5n to=172n
.meas tran q_p1b_fall integ i(VP1B) from=112.5n to=125n
.meas tran q_p1b_rise integ i(VP1B) from=160.5n to=172n
.meas tran q_p2_fall integ i(VP2) from=110.5n to=122n
.meas tran q_p2_rise integ i(VP2) from=162.5n to=175n
.meas tran q_p2b_rise integ i(VP2B) from=110.5n to=122n
.meas tran q_p2b_fall integ i(VP2B) from=162.5n to=175n
.meas tran q_p2a_fall integ i(VP2A) from=109.5n to=122n
.meas tran q_p2a_rise integ i(VP2A) from=162.5n to=175n
.meas tran c_p1_ff param='max(-q_p1_rise,q_p1_fall)/vddd*1e15'
.meas tran c_p1b_ff param='max(-q_p1b_rise,q_p1b_fall)/vddd*1e15'
.meas tran c_p2_ff param='max(-q_p2_rise,q_p2_fall)/vddd*1e15'
.meas tran c_p2b_ff param='max(-q_p2b_rise,q_p2b_fall)/vddd*1e15'
.meas tran c_p2a_ff param='max(-q_p2a_rise,q_p2a_fall)/vddd*1e15'

.control
set num_threads=1
.endc

.end
