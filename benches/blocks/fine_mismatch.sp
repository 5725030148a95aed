Fine array capacitance of one bit and one unit

* bit under test: 1 samples from VIP, 0 sits on VCM
.param on5=1 on0=0

Vdda vdda 0 {vdd}
Vvcm vcm 0 {vdd/2}
Vvcmi vcmi 0 0.35

* input with the AC drive, summing nodes held, outputs at VCM
Vip vip 0 dc {vdd/2} ac 1
Vin vin 0 {vdd/2}
Vsp sp vcmi 0
Vsn sn vcmi 0
Vop vop vcm 0
Von von vcm 0

* Ca held on its own output, reset switches open
Vp2a p2a 0 0
Vsa sa 0 0
Vsab sab 0 {vdd}
Vha ha 0 {vdd}
Vhab hab 0 0

* bits 1 to 4 on VCM
Vlow low 0 0
Vhigh high 0 {vdd}

* bits 5 and 0 as selected
Vs5 s5 0 {vdd*on5}
Vs5b s5b 0 {vdd*(1-on5)}
Vs0 s0 0 {vdd*on0}
Vs0b s0b 0 {vdd*(1-on0)}

Xarray vdda 0 vip vin vop von vcm vcmi sp sn p2a
+ sa sab ha hab
+ s0 s0b low high s0 s0b
+ low high low high low high
+ low high low high low high
+ low high low high low high
+ low high low high low high
+ s5 s5b low high s5 s5b
+ fine_array

.control
set num_threads=1

* measure bit 5, then one unit of bit 0
ac lin 1 1meg 1meg
let c_bit5 = abs(i(vsp)) / (2*pi*1e6) * 1e15
alterparam on5=0
alterparam on0=1
reset
ac lin 1 1meg 1meg
let c_unit = abs(i(vsp)) / (2*pi*1e6) * 1e15
let c_ratio = ac1.c_bit5 / c_unit
let c_bit5 = ac1.c_bit5
echo "c_bit5_ff = $&c_bit5"
echo "c_unit_ff = $&c_unit"
echo "c_ratio = $&c_ratio"
.endc

.end
