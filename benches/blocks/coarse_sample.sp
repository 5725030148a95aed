Coarse stage sampling, code latch and phase load

* supplies ramp from zero, so the operating point is trivial
Vddd vddd 0 pwl(0 0 20n {vddd})
Vddc vddc 0 pwl(0 0 20n {vddd})
Vdda vdda 0 pwl(0 0 20n {vdd})

* run the clock generator into stand-in loads
Vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 249n 500n)
Rclk clk_src clk 50
Vpd pd 0 0
Xclk vddd 0 clk pd p1 p1b p1a p1ab p2 p2b p2a p2ab clkgen
XL1 p1 0 cap_cmim w=16.28u l=16.28u
XL2 p1b 0 cap_cmim w=16.28u l=16.28u
XL3 p1a 0 cap_cmim w=16.28u l=16.28u
XL4 p1ab 0 cap_cmim w=16.28u l=16.28u
XL5 p2 0 cap_cmim w=16.28u l=16.28u
XL6 p2b 0 cap_cmim w=16.28u l=16.28u
XL7 p2a 0 cap_cmim w=16.28u l=16.28u
XL8 p2ab 0 cap_cmim w=16.28u l=16.28u

* sense the phase pin currents
Vs1 p1 q1 0
Vs2 p1b q1b 0
Vs3 p1a q1a 0
Vs4 p1ab q1ab 0
Vs5 p2 q2 0
Vs6 p2b q2b 0
Vs7 p2a q2a 0
Vs8 p2ab q2ab 0

* drive the inputs through the source resistance
* The outputs sit at the opposite sign, so every flipped plate starts 0.2 V away
* from its next sample while the floating summing node stays above ground.
Vcm vcm_src 0 pwl(0 0 20n {vdd/2})
Rcm vcm_src vcm 500
Ccm vcm 0 10p
Vcmi vcmi 0 pwl(0 0 20n 0.3)
Vinp inp_src 0 pwl(0 0 20n {vdd/2 + 0.1})
Vinn inn_src 0 pwl(0 0 20n {vdd/2 - 0.1})
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Voutp outp 0 pwl(0 0 20n {vdd/2 - 0.1})
Voutn outn 0 pwl(0 0 20n {vdd/2 + 0.1})

* present code 0, then code 1 in the middle of p2
Vg7 g7_src 0 0
Vg6 g6_src 0 pwl(0 0 1.4u 0 1.401u {vddd})
Rg7 g7_src g7 50
Rg6 g6_src g6 50

Xcc vddc 0 g7 g6 q1 q1b q1a q1ab q2 q2b
+ flip_one flip_one_b flip_spare flip_spare_b flip_two flip_two_b flip_four flip_four_b
+ short_one short_one_b short_spare short_spare_b short_two short_two_b short_four short_four_b
+ coarse_control
Xca vdda 0 inp inn outp outn vcmi sp sn q1 q1b q1a
+ flip_one flip_one_b flip_spare flip_spare_b flip_two flip_two_b flip_four flip_four_b
+ short_one short_one_b short_spare short_spare_b short_two short_two_b short_four short_four_b
+ coarse_array

.control
set num_threads=1
save p1 p1a p2 vddd vddc#branch inp_src inn_src sp sn xca.four_p xca.four_n xca.one_p xca.one_n flip_two
save flip_one_b flip_spare_b flip_two_b flip_four_b flip_one flip_spare flip_four
save short_one_b short_spare_b short_two_b short_one short_spare short_two
save vs1#branch vs2#branch vs3#branch vs4#branch vs5#branch vs6#branch vs7#branch vs8#branch
tran 20p 2.06u
let vtop = v(vddd)[length(v(vddd)) - 1]
let vh = vtop/2
let fails = 0

* measure the sampling error before the top plate opens
let tend = -1
meas tran tend when v(p1a)=$&vh fall=1 td=1.0u
if tend < 0
  let fails = fails + 1
end
let tsample = tend - 0.3n
let vin = v(inp_src) - v(inn_src)
let held4 = v(xca.four_p) - v(xca.four_n) - v(sp) + v(sn)
let held1 = v(xca.one_p) - v(xca.one_n) - v(sp) + v(sn)
let vin_s = 0
let held4_s = 0
let held1_s = 0
meas tran vin_s find vin at=$&tsample
meas tran held4_s find held4 at=$&tsample
meas tran held1_s find held1 at=$&tsample
if vin_s < 0.1
  let fails = fails + 1
end
let err4 = abs(held4_s - vin_s)/vin_s*1e6
let err1 = abs(held1_s - vin_s)/vin_s*1e6
let err = err4
if err1 > err
  let err = err1
end

* integrate the gate charge over each rising edge
let t1 = -1
let t2 = -1
meas tran t1 when v(p1)=$&vh rise=1 td=1.0u
meas tran t2 when v(p2)=$&vh rise=1 td=1.2u
if t1 < 0
  let fails = fails + 1
end
if t2 < 0
  let fails = fails + 1
end
let t1a = t1 - 3n
let t1b = t1 + 3n
let t2a = t2 - 3n
let t2b = t2 + 3n
meas tran q1 integ vs1#branch from=$&t1a to=$&t1b
meas tran q1b integ vs2#branch from=$&t1a to=$&t1b
meas tran q1a integ vs3#branch from=$&t1a to=$&t1b
meas tran q1ab integ vs4#branch from=$&t1a to=$&t1b
meas tran q2 integ vs5#branch from=$&t2a to=$&t2b
meas tran q2b integ vs6#branch from=$&t2a to=$&t2b
meas tran q2a integ vs7#branch from=$&t2a to=$&t2b
meas tran q2ab integ vs8#branch from=$&t2a to=$&t2b

* check the code holds through p2 and applies next
let flip_low = -1
let flip_next = -1
meas tran flip_low min v(flip_two) from=1.35u to=1.54u
meas tran flip_next find v(flip_two) at=2.0u
let latch_ok = 0
if flip_low > 0.9*vtop
  if flip_next < 0.1*vtop and flip_next > -0.5
    let latch_ok = 1
  end
end

* measure the switch gate edges, 10 to 90 percent
* Code 0 flips every group in the p2 from 0.8 us, and code 1 shorts three
* groups in the p2 from 1.8 us, which the run ends inside.
let vlo = vtop*0.1
let vhi = vtop*0.9
let gmax = -1
foreach g flip_one_b flip_spare_b flip_two_b flip_four_b
  let edge = -1
  meas tran edge trig v($g) val=$&vhi fall=1 td=0.7u targ v($g) val=$&vlo fall=1 td=0.7u
  if edge gt gmax
    let gmax = edge
  end
  if edge lt 0
    let fails = fails + 1
  end
  let edge = -1
  meas tran edge trig v($g) val=$&vlo rise=1 td=0.7u targ v($g) val=$&vhi rise=1 td=0.7u
  if edge gt gmax
    let gmax = edge
  end
  if edge lt 0
    let fails = fails + 1
  end
end
foreach g flip_one flip_spare flip_two flip_four
  let edge = -1
  meas tran edge trig v($g) val=$&vlo rise=1 td=0.7u targ v($g) val=$&vhi rise=1 td=0.7u
  if edge gt gmax
    let gmax = edge
  end
  if edge lt 0
    let fails = fails + 1
  end
  let edge = -1
  meas tran edge trig v($g) val=$&vhi fall=1 td=0.7u targ v($g) val=$&vlo fall=1 td=0.7u
  if edge gt gmax
    let gmax = edge
  end
  if edge lt 0
    let fails = fails + 1
  end
end
foreach g short_one_b short_spare_b short_two_b
  let edge = -1
  meas tran edge trig v($g) val=$&vhi fall=1 td=1.6u targ v($g) val=$&vlo fall=1 td=1.6u
  if edge gt gmax
    let gmax = edge
  end
  if edge lt 0
    let fails = fails + 1
  end
end
foreach g short_one short_spare short_two
  let edge = -1
  meas tran edge trig v($g) val=$&vlo rise=1 td=1.6u targ v($g) val=$&vhi rise=1 td=1.6u
  if edge gt gmax
    let gmax = edge
  end
  if edge lt 0
    let fails = fails + 1
  end
end

* measure the logic supply current
let irun = 1
meas tran irun avg vddc#branch from=0.55u to=1.55u

if irun > 0
  let fails = fails + 1
end

if fails > 0
  echo "coarse_sample: $&fails measurements failed, no figures"
else
  let c_p1 = abs(q1)/vtop*1e15
  let c_p1b = abs(q1b)/vtop*1e15
  let c_p1a = abs(q1a)/vtop*1e15
  let c_p1ab = abs(q1ab)/vtop*1e15
  let c_p2 = abs(q2)/vtop*1e15
  let c_p2b = abs(q2b)/vtop*1e15
  let c_p2a = abs(q2a)/vtop*1e15
  let c_p2ab = abs(q2ab)/vtop*1e15
  let irun_ua = -irun*1e6
  echo "sample_err_ppm = $&err"
  echo "c_p1_ff = $&c_p1"
  echo "c_p1b_ff = $&c_p1b"
  echo "c_p1a_ff = $&c_p1a"
  echo "c_p1ab_ff = $&c_p1ab"
  echo "c_p2_ff = $&c_p2"
  echo "c_p2b_ff = $&c_p2b"
  echo "c_p2a_ff = $&c_p2a"
  echo "c_p2ab_ff = $&c_p2ab"
  echo "latch_ok = $&latch_ok"
  let gmax_ns = gmax*1e9
  echo "gate_edge_max_ns = $&gmax_ns"
  echo "i_avg_ua = $&irun_ua"
end
.endc

.end
