Doolga control logic, routed cells: wake-up count and power-down current

.include build/logic/doolga_ctrl.spice

.param tper=500n word=165
* PD asserted at a falling edge, released 20 ns after a rising edge
.param tsleep={10*tper} twake={14.5*tper+20n}

* supply ramps from zero
Vddd vddd 0 pwl(0 0 20n {vddd})

* clock, reset for the first period, power-down request, word
Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})
Vrst rst_s 0 pwl(0 0 {tper} 0 {tper+1n} {vddd})
Vpd pd_s 0 pwl(0 0 {tsleep} 0 {tsleep+1n} {vddd} {twake} {vddd} {twake+1n} 0)
Rclk clk_s clk 50
Rrst rst_s rst_n 50
Rpd pd_s pd 50
Vg7 gain7 0 {vddd*(floor(word/128)-2*floor(word/256))}
Vg6 gain6 0 {vddd*(floor(word/64)-2*floor(word/128))}
Vg5 gain5 0 {vddd*(floor(word/32)-2*floor(word/64))}
Vg4 gain4 0 {vddd*(floor(word/16)-2*floor(word/32))}
Vg3 gain3 0 {vddd*(floor(word/8)-2*floor(word/16))}
Vg2 gain2 0 {vddd*(floor(word/4)-2*floor(word/8))}
Vg1 gain1 0 {vddd*(floor(word/2)-2*floor(word/4))}
Vg0 gain0 0 {vddd*(word-2*floor(word/2))}

xctrl vddd 0 clk rst_n pd gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0
+ g7 g6 g5 g4 g3 g2 g1 g0 pd_core pre_core ready doolga_ctrl

* the core's pins and their wires, as in the macro top
Cpd_core pd_core 0 60f
Cpre_core pre_core 0 80f
Cg7 g7 0 30f
Cg6 g6 0 30f
Cg5 g5 0 20f
Cg4 g4 0 20f
Cg3 g3 0 20f
Cg2 g2 0 20f
Cg1 g1 0 20f
Cg0 g0 0 20f
Cready ready 0 50f

.control
set num_threads=1
save i(vddd) v(vddd) v(clk) v(pd) v(pd_core) v(pre_core) v(ready) v(g7) v(g5) v(g2) v(g0)
tran 0.1n 12.5u 0 2n uic

* release edges, preset and ready in periods
* The times repeat the deck's parameters, which control lines can't read.
let tper = 500n
let tsleep = 5u
let twake = 7.27u
meas tran supply find v(vddd) at=1u
let half = supply/2
meas tran t_rel1 when v(pd_core)=half fall=1
meas tran t_pre1 when v(pre_core)=half fall=1
meas tran t_rdy1 when v(ready)=half rise=1
meas tran t_sleep when v(pd_core)=half rise=1
meas tran t_rdy_low when v(ready)=half fall=1
meas tran t_rel2 when v(pd_core)=half fall=2
meas tran t_pre2 when v(pre_core)=half fall=2
meas tran t_rdy2 when v(ready)=half rise=2
let pre_periods = (t_pre2 - t_rel2)/tper
let ready_periods = (t_rdy2 - t_rel2)/tper
let release_periods = (t_rel2 - twake)/tper
let first_ready_periods = (t_rdy1 - t_rel1)/tper
let ready_fall_ns = (t_rdy_low - tsleep)*1e9
echo "pre_periods = $&pre_periods"
echo "ready_periods = $&ready_periods"
echo "first_ready_periods = $&first_ready_periods"
echo "release_periods = $&release_periods"
echo "ready_fall_ns = $&ready_fall_ns"

* word held through power-down
meas tran b7 find v(g7) at=7.26u
meas tran b5 find v(g5) at=7.26u
meas tran b2 find v(g2) at=7.26u
meas tran b0 find v(g0) at=7.26u
let held = (b7 gt half)*128 + (b5 gt half)*32 + (b2 gt half)*4 + (b0 gt half)
echo "word_held = $&held"

* power-down current over whole periods, clock running
meas tran i_pd avg i(vddd) from=5.5u to=7u
meas tran i_run avg i(vddd) from=2u to=4.5u
let i_pd_logic_ua = -i_pd*1e6
let i_active_logic_ua = -i_run*1e6
echo "i_pd_logic_ua = $&i_pd_logic_ua"
echo "i_active_logic_ua = $&i_active_logic_ua"
.endc

.end
