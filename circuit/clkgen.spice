* Doolga clock generator

.subckt clkgen_inv A Y VDD VSS wn=0.5u wp=1u lp=0.13u ngn=1 ngp=1
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng={ngp}
.ends clkgen_inv

.subckt clkgen_nand2 A B Y VDD VSS wn=1u wp=1u
XNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends clkgen_nand2

* B sits next to VDD, so a static B keeps the inner node quiet
.subckt clkgen_nor2 A B Y VDD VSS wn=0.5u wp=2u
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA Y A mid VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPB mid B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends clkgen_nor2

* RC delay for a rising input. The timed edge is the fall of the RC node. The
* PMOS load only inverts once the node is a threshold below VDD, which happens
* later in the slow corner, so its charge offsets the slower gates. A strong
* receiver NMOS lowers the trip point to widen that effect.
.subckt clkgen_delay A Y VDD VSS lc=2u rn=3u rl=20u
XND drive A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 2 kOhm, small next to the resistor
XPD drive A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ untimed edge
XR drive slow VSS rppd w=0.5u l={rl} $ 0.52 kOhm per um, flat over temperature
XC VDD slow VDD VDD sg13_lv_pmos w=8u l={lc} ng=1 $ MOS load, see above
XNR Y slow VSS VSS sg13_lv_nmos w={rn} l=0.13u ng=1 $ sets the trip point
XPR Y slow VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ untimed edge
.ends clkgen_delay

* Output stage that is high in power-down. A sleep NMOS in series, off in
* power-down, stacks the off pull-down and cuts its leakage to a third.
.subckt clkgen_out_sleep A Y VDD VSS SLEEPB
XN Y A stack VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ twice the plain stage, 2 um fingers leak less
XNS stack SLEEPB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ static gate, on while running
XP Y A VDD VDD sg13_lv_pmos w=24u l=0.18u ng=4 $ as the plain stage
.ends clkgen_out_sleep

* Phase driver with true and complement outputs. The chains have four and
* three stages and are skewed so that both outputs cross mid-rail together
* within about 20 ps. The PMOS of the last two stages uses 0.18 um to cut
* power-down leakage. Y is high in power-down and YB low.
.subckt clkgen_driver_high A Y YB VDD VSS SLEEPB
Xt1 A t1 VDD VSS clkgen_inv wn=0.5u wp=1u $ light load on the request
Xt2 t1 t2 VDD VSS clkgen_inv wn=1.2u wp=2.4u $ fan-out 2.5
Xt3 t2 t3 VDD VSS clkgen_inv wn=3u wp=8u lp=0.18u ngp=2 $ fan-out 2.5
Xt4 t3 Y VDD VSS SLEEPB clkgen_out_sleep
Xc1 A c1 VDD VSS clkgen_inv wn=0.55u wp=1.1u $ skew trim
Xc2 c1 c2 VDD VSS clkgen_inv wn=2.3u wp=7u lp=0.18u ngp=2 $ skew trim, strong pull-up
Xc3 c2 YB VDD VSS clkgen_inv wn=8u wp=24u lp=0.18u ngn=2 ngp=4 $ 0.3 ns edges into 0.5 pF at ss
.ends clkgen_driver_high

* Phase driver as above with Y low in power-down and YB high
.subckt clkgen_driver_low A Y YB VDD VSS SLEEPB
Xt1 A t1 VDD VSS clkgen_inv wn=0.5u wp=1u $ light load on the request
Xt2 t1 t2 VDD VSS clkgen_inv wn=1.2u wp=2.4u $ fan-out 2.5
Xt3 t2 t3 VDD VSS clkgen_inv wn=3u wp=8u lp=0.18u ngp=2 $ fan-out 2.5
Xt4 t3 Y VDD VSS clkgen_inv wn=8u wp=24u lp=0.18u ngn=2 ngp=4 $ 0.3 ns edges into 0.5 pF at ss
Xc1 A c1 VDD VSS clkgen_inv wn=0.55u wp=1.1u $ skew trim
Xc2 c1 c2 VDD VSS clkgen_inv wn=2.3u wp=7u lp=0.18u ngp=2 $ skew trim, strong pull-up
Xc3 c2 YB VDD VSS SLEEPB clkgen_out_sleep
.ends clkgen_driver_low

.subckt clkgen VDDD VSS CLK PD P1 P1B P1A P1AB P2 P2B P2A P2AB

* gate the clock input
Xgate CLK PD clock_n VDDD VSS clkgen_nor2 wn=0.5u wp=2u $ small load on the CLK pin
Xclock clock_n clock VDDD VSS clkgen_inv wn=0.5u wp=1u $ drives one NAND input

* cross-couple the requests
Xreq1 clock p2_off p1_req_n VDDD VSS clkgen_nand2 wn=2u wp=1u $ fast fall starts the phase
Xreq2 clock_n p1_off p2_req_n VDDD VSS clkgen_nand2 wn=2u wp=1u $ fast fall starts the phase

* feed back the late phase end
* A weak receiver keeps the trip point near mid-rail here. With the strong one
* the delay grew at ff and shrank at ss, and the resistor's own spread came on
* top of that at the crossings.
Xoff1 p1_late_n p1_off VDDD VSS clkgen_delay lc=2.3u rn=1u rl=26u $ 13.5 kOhm, 1.6 to 2.1 ns non-overlap
Xoff2 p2_late_n p2_off VDDD VSS clkgen_delay lc=2.3u rn=1u rl=26u $ 13.5 kOhm, 1.6 to 2.1 ns non-overlap

* split early and late phases
Xearly1 p1_req_n p1_early VDDD VSS clkgen_inv wn=1u wp=1u $ matches the late NAND
Xlead1 p1_req_n p1_late_n VDDD VSS clkgen_delay lc=0.4u rn=4u $ 0.56 to 0.84 ns lead
Xlate1 p1_req_n p1_late_n p1_late VDDD VSS clkgen_nand2 wn=1u wp=1u $ rises with the early phase
Xearly2 p2_req_n p2_early VDDD VSS clkgen_inv wn=1u wp=1u $ matches the late NAND
Xlead2 p2_req_n p2_late_n VDDD VSS clkgen_delay lc=0.4u rn=4u $ 0.56 to 0.84 ns lead
Xlate2 p2_req_n p2_late_n p2_late VDDD VSS clkgen_nand2 wn=1u wp=1u $ rises with the early phase

* drive the phases
* The sleep gates take about 2 ns to rise after PD falls. PD is released at a
* CLK rising edge, so no phase edge comes before the next falling edge.
Xsleep PD sleep_b VDDD VSS clkgen_inv wn=0.5u wp=1u $ small, its PMOS leaks in power-down
Xdrive1a p1_early P1A P1AB VDDD VSS sleep_b clkgen_driver_high
Xdrive1 p1_late P1 P1B VDDD VSS sleep_b clkgen_driver_high
Xdrive2a p2_early P2A P2AB VDDD VSS sleep_b clkgen_driver_low
Xdrive2 p2_late P2 P2B VDDD VSS sleep_b clkgen_driver_low

.ends clkgen
