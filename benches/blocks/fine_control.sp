Fine array control, gate edges and power-down leakage

.param code=63

* supplies ramp from zero, the control on its own
Vddd vddd 0 pwl(0 0 20n {vddd})
Vctrl vdd_ctrl 0 pwl(0 0 20n {vddd})
Vdda vdda 0 pwl(0 0 20n {vdd})

* one clock period, then the clock stops low and PD rises
Vclk clk_src 0 pwl(0 0 150n 0 151n {vddd} 400n {vddd} 401n 0)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 0 500n 0 501n {vddd})
Rpd pd_src pd 50

* code word
Vg5 g5 0 {vddd*(floor(code/32)-2*floor(code/64))}
Vg4 g4 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vg3 g3 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vg2 g2 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vg1 g1 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vg0 g0 0 {vddd*(code-2*floor(code/2))}

Xclk vddd 0 clk pd p1 p1b p1a p1ab p2 p2b p2a p2ab clkgen

Xctrl vdd_ctrl 0 g5 g4 g3 g2 g1 g0 p1 p1b p2 p2b
+ sa sa_b ha ha_b
+ s0 s0_b h0 h0_b sel0 sel0_b
+ s1 s1_b h1 h1_b sel1 sel1_b
+ s2 s2_b h2 h2_b sel2 sel2_b
+ s3 s3_b h3 h3_b sel3 sel3_b
+ s4 s4_b h4 h4_b sel4 sel4_b
+ s5 s5_b h5 h5_b sel5 sel5_b
+ fine_control

* the array's switches as load, terminals at their working levels
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 0.3
Vsig sig 0 {vdd/2}
Vsum sum 0 0.3
Xarray vdda 0 sig sig sig sig vcm vcmi sum sum p2a
+ sa sa_b ha ha_b
+ s0 s0_b h0 h0_b sel0 sel0_b
+ s1 s1_b h1 h1_b sel1 sel1_b
+ s2 s2_b h2 h2_b sel2 sel2_b
+ s3 s3_b h3 h3_b sel3 sel3_b
+ s4 s4_b h4 h4_b sel4 sel4_b
+ s5 s5_b h5 h5_b sel5 sel5_b
+ fine_array

* gate-line wiring between control and array, as in doolga_core
Cw_sa sa 0 20f
Cw_sa_b sa_b 0 20f
Cw_ha ha 0 20f
Cw_ha_b ha_b 0 20f
Cw_s5 s5 0 20f
Cw_s5_b s5_b 0 20f
Cw_h5 h5 0 20f
Cw_h5_b h5_b 0 20f

.control
set num_threads=1
save sa sa_b ha ha_b s5 s5_b h5 h5_b vdd_ctrl vctrl#branch
tran 20p 1u uic
let vtop = v(vdd_ctrl)[length(v(vdd_ctrl)) - 1]
let vlo = vtop*0.1
let vhi = vtop*0.9

* slowest 10 to 90% edge of the Ca and bit 5 lines while the clock runs
let worst = 0
foreach line sa sa_b ha ha_b s5 s5_b h5 h5_b
  meas tran rise_edge trig v($line) val=$&vlo rise=1 td=100n targ v($line) val=$&vhi rise=1 td=100n
  meas tran fall_edge trig v($line) val=$&vhi fall=1 td=100n targ v($line) val=$&vlo fall=1 td=100n
  if rise_edge > worst
    let worst = rise_edge
  end
  if fall_edge > worst
    let worst = fall_edge
  end
  echo "$line edges: rise $&rise_edge s, fall $&fall_edge s"
end
let edge_ns = worst*1e9
echo "edge_ns = $&edge_ns"

* leakage with the clock stopped and PD high
meas tran i_ctrl avg vctrl#branch from=0.8u to=1u
let leak = -i_ctrl*1e6
echo "i_pd_ua = $&leak"
.endc

.end
