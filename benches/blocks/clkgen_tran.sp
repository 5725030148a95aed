Clock generator transient

* supplies ramp from zero, so the operating point is trivial
Vddd vddd 0 pwl(0 0 20n {vddd})
Vddc vddc 0 pwl(0 0 20n {vddd})
Vdda vdda 0 pwl(0 0 20n {vdd})

* drive clock and power-down through 50 Ohm
Vclk clk_src 0 pulse(0 {vddd} 50n 1n 1n 249n 500n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 0 1.2u 0 1.201u {vddd})
Rpd pd_src pd 50

Xclk vddd 0 clk pd p1 p1b p1a p1ab p2 p2b p2a p2ab clkgen

* load with fine array and op-amp stand-ins
XL1 p1 0 cap_cmim w=16.28u l=16.28u
XL2 p1b 0 cap_cmim w=16.28u l=16.28u
XL3 p1a 0 cap_cmim w=16.28u l=16.28u
XL4 p1ab 0 cap_cmim w=16.28u l=16.28u
XL5 p2 0 cap_cmim w=16.28u l=16.28u
XL6 p2b 0 cap_cmim w=16.28u l=16.28u
XL7 p2a 0 cap_cmim w=16.28u l=16.28u
XL8 p2ab 0 cap_cmim w=16.28u l=16.28u

* load with the coarse stage
Vcm vcm_src 0 pwl(0 0 20n {vdd/2})
Rcm vcm_src vcm 500
Ccm vcm 0 10p
Vcmi vcmi 0 pwl(0 0 20n 0.3)
Vin in_src 0 pwl(0 0 20n {vdd/2})
Rinp in_src inp 1k
Rinn in_src inn 1k
Routp vcm outp 1k
Routn vcm outn 1k
Vg7 g7 0 0
Vg6 g6 0 0
Xcc vddc 0 g7 g6 p1 p1b p1a p1ab p2 p2b
+ flip_one flip_one_b flip_spare flip_spare_b flip_two flip_two_b flip_four flip_four_b
+ short_one short_one_b short_spare short_spare_b short_two short_two_b short_four short_four_b
+ coarse_control
Xca vdda 0 inp inn outp outn vcmi sp sn p1 p1b p1a
+ flip_one flip_one_b flip_spare flip_spare_b flip_two flip_two_b flip_four flip_four_b
+ short_one short_one_b short_spare short_spare_b short_two short_two_b short_four short_four_b
+ coarse_array

.control
set num_threads=1
save p1 p1b p1a p1ab p2 p2b p2a p2ab vddd vddd#branch vddc#branch
tran 20p 2.06u
let vtop = v(vddd)[length(v(vddd)) - 1]
let vh = vtop/2
let vlo = vtop*0.1
let vhi = vtop*0.9
let fails = 0

* map every phase to active high
let s_p1 = v(p1)
let s_p1a = v(p1a)
let s_p1b = vtop - v(p1b)
let s_p1ab = vtop - v(p1ab)
let s_p2 = v(p2)
let s_p2a = v(p2a)
let s_p2b = vtop - v(p2b)
let s_p2ab = vtop - v(p2ab)

* measure non-overlap from p1 to p2
let nmin = 1
let nmax = -1
foreach a s_p1 s_p1a s_p1b s_p1ab
  foreach b s_p2 s_p2a s_p2b s_p2ab
    let gap = -1
    meas tran gap trig $a val=$&vh fall=1 td=0.7u targ $b val=$&vh rise=1 td=0.7u
    if gap < -0.5
      let fails = fails + 1
    else
      if gap < nmin
        let nmin = gap
      end
      if gap > nmax
        let nmax = gap
      end
    end
  end
end

* measure non-overlap from p2 to p1
foreach a s_p2 s_p2a s_p2b s_p2ab
  foreach b s_p1 s_p1a s_p1b s_p1ab
    let gap = -1
    meas tran gap trig $a val=$&vh fall=1 td=0.95u targ $b val=$&vh rise=1 td=0.95u
    if gap < -0.5
      let fails = fails + 1
    else
      if gap < nmin
        let nmin = gap
      end
      if gap > nmax
        let nmax = gap
      end
    end
  end
end

* measure the advanced-phase lead
let lead1 = -1
let lead2 = -1
meas tran lead1 trig v(p1a) val=$&vh fall=1 td=0.7u targ v(p1) val=$&vh fall=1 td=0.7u
meas tran lead2 trig v(p2a) val=$&vh fall=1 td=0.95u targ v(p2) val=$&vh fall=1 td=0.95u
if lead1 < -0.5
  let fails = fails + 1
end
if lead2 < -0.5
  let fails = fails + 1
end

* measure edges, 10 to 90 percent
let emax = -1
foreach s p1 p1b p1a p1ab p2 p2b p2a p2ab
  let edge = -1
  meas tran edge trig v($s) val=$&vlo rise=1 td=0.7u targ v($s) val=$&vhi rise=1 td=0.7u
  if edge < -0.5
    let fails = fails + 1
  end
  if edge > emax
    let emax = edge
  end
  let edge = -1
  meas tran edge trig v($s) val=$&vhi fall=1 td=0.7u targ v($s) val=$&vlo fall=1 td=0.7u
  if edge < -0.5
    let fails = fails + 1
  end
  if edge > emax
    let emax = edge
  end
end

* measure supply current, running and powered down
let irun = 1
let ipd = 1
meas tran irun avg vddd#branch from=0.55u to=1.05u
meas tran ipd avg vddd#branch from=1.55u to=2.05u
meas tran ipd_coarse avg vddc#branch from=1.55u to=2.05u
let p1_pd = v(p1)[length(v(p1)) - 1]
let p2_pd = v(p2)[length(v(p2)) - 1]
if p1_pd < vhi
  let fails = fails + 1
end
if p2_pd > vlo
  let fails = fails + 1
end

if fails > 0
  echo "clkgen_tran: $&fails measurements failed, no figures"
else
  let nmin_ns = nmin*1e9
  let nmax_ns = nmax*1e9
  let lead1_ns = lead1*1e9
  let lead2_ns = lead2*1e9
  let emax_ns = emax*1e9
  let irun_ua = -irun*1e6
  let ipd_ua = -ipd*1e6
  let ipd_coarse_ua = -ipd_coarse*1e6
  echo "nonoverlap_min_ns = $&nmin_ns"
  echo "nonoverlap_max_ns = $&nmax_ns"
  echo "lead_p1a_ns = $&lead1_ns"
  echo "lead_p2a_ns = $&lead2_ns"
  echo "edge_max_ns = $&emax_ns"
  echo "i_avg_ua = $&irun_ua"
  echo "i_pd_ua = $&ipd_ua"
  echo "i_pd_coarse_ua = $&ipd_coarse_ua"
end
.endc

.end
