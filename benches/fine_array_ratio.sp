Fine array bit ratio

.param code=32
.param hold=0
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
VSP SP 0 dc 0.3 ac 0
VSN SN 0 dc 0.3 ac 0
VCODE code_level 0 {code}

* opposite drives on the inputs while sampling, on the outputs while holding
* A small-signal charge leaves out the switches' settling and leakage, which a
* transient charge integral over a clock phase picks up at the small bits. It is
* taken at 10 kHz: at ss_cold the transmission gates at mid-rail are nearly off, and
* their resistance with the bottom plate (about 19 ns) took (wRC)^2 = 1.4% off bit 0's
* charge at 1 MHz, against 1.4e-4 % at 10 kHz; no corner's off-switch leakage shows
* down to 10 kHz (ff_hot reads the same at 10 kHz and 1 MHz).
VIP VIP 0 dc {vdd/2} ac {0.5*(1-hold)}
VIN VIN 0 dc {vdd/2} ac {-0.5*(1-hold)}
VOP VOP 0 dc {vdd/2} ac {0.5*hold}
VON VON 0 dc {vdd/2} ac {-0.5*hold}

* gate levels of the sampling phase (hold=0) or the hold phase (hold=1)
VSA SAMPLEA 0 {vddd*(1-hold)}
VSAB SAMPLEA_B 0 {vddd*hold}
VHA HOLDA 0 {vddd*hold}
VHAB HOLDA_B 0 {vddd*(1-hold)}
VS0 SAMPLE0 0 {vddd*b0*(1-hold)}
VS0B SAMPLE0_B 0 {vddd*(1-b0*(1-hold))}
VH0 HOLD0 0 {vddd*b0*hold}
VH0B HOLD0_B 0 {vddd*(1-b0*hold)}
VL0 SEL0 0 {vddd*b0}
VL0B SEL0_B 0 {vddd*(1-b0)}
VS1 SAMPLE1 0 {vddd*b1*(1-hold)}
VS1B SAMPLE1_B 0 {vddd*(1-b1*(1-hold))}
VH1 HOLD1 0 {vddd*b1*hold}
VH1B HOLD1_B 0 {vddd*(1-b1*hold)}
VL1 SEL1 0 {vddd*b1}
VL1B SEL1_B 0 {vddd*(1-b1)}
VS2 SAMPLE2 0 {vddd*b2*(1-hold)}
VS2B SAMPLE2_B 0 {vddd*(1-b2*(1-hold))}
VH2 HOLD2 0 {vddd*b2*hold}
VH2B HOLD2_B 0 {vddd*(1-b2*hold)}
VL2 SEL2 0 {vddd*b2}
VL2B SEL2_B 0 {vddd*(1-b2)}
VS3 SAMPLE3 0 {vddd*b3*(1-hold)}
VS3B SAMPLE3_B 0 {vddd*(1-b3*(1-hold))}
VH3 HOLD3 0 {vddd*b3*hold}
VH3B HOLD3_B 0 {vddd*(1-b3*hold)}
VL3 SEL3 0 {vddd*b3}
VL3B SEL3_B 0 {vddd*(1-b3)}
VS4 SAMPLE4 0 {vddd*b4*(1-hold)}
VS4B SAMPLE4_B 0 {vddd*(1-b4*(1-hold))}
VH4 HOLD4 0 {vddd*b4*hold}
VH4B HOLD4_B 0 {vddd*(1-b4*hold)}
VL4 SEL4 0 {vddd*b4}
VL4B SEL4_B 0 {vddd*(1-b4)}
VS5 SAMPLE5 0 {vddd*b5*(1-hold)}
VS5B SAMPLE5_B 0 {vddd*(1-b5*(1-hold))}
VH5 HOLD5 0 {vddd*b5*hold}
VH5B HOLD5_B 0 {vddd*(1-b5*hold)}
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

.control
set num_threads=1
let omega = 2*pi*1e4
op
let nominal = v(code_level)/192

* charge into each held summing node, sampling then holding
ac lin 1 1e4 1e4
let q_sample_p = imag(i(vsp))/omega
let q_sample_n = imag(i(vsn))/omega
alterparam hold=1
reset
ac lin 1 1e4 1e4
let q_hold_p = imag(i(vsp))/omega
let q_hold_n = imag(i(vsn))/omega

* Each side's charges are (Ca+Cx) and (Ca-Cx) times the drive, with one sign.
let ratio_p = (ac1.q_sample_p-q_hold_p)/(ac1.q_sample_p+q_hold_p)
let ratio_n = (ac1.q_sample_n-q_hold_n)/(ac1.q_sample_n+q_hold_n)
let err_p = 100*(real(ratio_p)/op1.nominal-1)
let err_n = 100*(real(ratio_n)/op1.nominal-1)
let err_pct = err_p
if abs(err_n) > abs(err_p)
  let err_pct = err_n
end
let ca_ff = abs(real(ac1.q_sample_p+q_hold_p))*1e15
echo "err_p = $&err_p"
echo "err_n = $&err_n"
echo "err_pct = $&err_pct"
echo "ca_ff = $&ca_ff"
.endc

.end
