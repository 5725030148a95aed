* Doolga bias

.subckt bias VDDA VSS PD VBP VBPC VBN VBNC VCMI

* beta multiplier core
* XMB opens the core in power-down. Without it XMN2, with its gate clamped to 0 V, leaks
* 1 uA at ff_hot from the clamped pg node.
XMP1 ng pg VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 m=8  $ gm/ID 14 at 10 uA (doc/gmid), long mirror
XMP2 pg pg VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 m=8  $ as XMP1
XMN1 ng ng VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=4  $ gm/ID 17 at 10 uA (doc/gmid)
XMN2 pg ng nr VSS sg13_lv_nmos w=4u l=2u ng=1 m=32  $ K = 8, weak inversion
XRB nr nb VSS rppd w=1u l=36u  $ 9.4 kOhm sets Iref to 10 uA
XMB nb pdb VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1  $ about 100 Ohm on

* start-up
XMS1 su PD VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1  $ weak pull-up, 0.6 uA
XMS2 su ng VSS VSS sg13_lv_nmos w=4u l=2u ng=1  $ sinks 2.5 uA once running
XMS3 pg su ng VSS sg13_lv_nmos w=1u l=0.5u ng=1  $ kick from pg into ng
XMS4 su PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ minimum switch

* branch currents
XMPB1 gr pg VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 m=2  $ a quarter of Iref, 2.5 uA
XMPB2 VBN pg VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 m=2  $ as XMPB1

* NMOS cascode reference
XMD gr gr VBNC VSS sg13_lv_nmos w=1u l=0.3u ng=1  $ gm/ID 18 (doc/gmid), as XMC
XRC VBNC VSS VSS rppd w=0.5u l=161u  $ 84 kOhm, VBNC 0.21 V at 2.5 uA, the sink unit VDS
XCC VBNC VSS cap_cmim w=10u l=10u  $ 150 fF against booster kickback

* NMOS sink replica
XMC VBN gr dr VSS sg13_lv_nmos w=1u l=0.3u ng=1  $ holds dr at VBNC
XMR dr VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1  $ sink unit, gm/ID 10 (doc/gmid)

* PMOS cascode reference
XRP VDDA VBPC VSS rppd w=0.5u l=131u  $ 68 kOhm, 0.17 V at 2.5 uA
XCP VDDA VBPC cap_cmim w=10u l=10u  $ 150 fF to VDDA
XMPD pc pc VBPC VDDA sg13_lv_pmos w=5u l=1u ng=1  $ as XMPC
XMC2 pc gr d2 VSS sg13_lv_nmos w=1u l=0.3u ng=1  $ as XMC
XMR2 d2 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1  $ sink unit

* PMOS source replica
XMPR dp VBP VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1  $ source unit, gm/ID 14 (doc/gmid)
XMPC VBP pc dp VDDA sg13_lv_pmos w=5u l=1u ng=1  $ holds dp at VBPC
XMC1 VBP gr d1 VSS sg13_lv_nmos w=1u l=0.3u ng=1  $ as XMC
XMR1 d1 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1  $ sink unit

* input common-mode reference
XMVS rv PD VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1  $ opens the VCMI reference in power-down
XRV rv sv VSS rppd w=0.5u l=307u  $ 160 kOhm, tail headroom 0.4 V at 2.5 uA
XMV vr vr sv sv sg13_lv_pmos w=5u l=0.15u ng=1  $ op-amp input density, 0.5 uA/um
XMC3 vr gr d3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=2  $ as XMC, 5 uA
XMR3 d3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2  $ two sink units

* level shift up by one follower VGS
XMPS vg VBP VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1  $ source unit
XMS vg vg vr VSS sg13_lv_nmos w=2u l=1u ng=1  $ half of XMF, long against DIBL

* VCMI follower and decoupling
XMFS fd PD VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1  $ opens the follower in power-down
XMF fd vg VCMI VSS sg13_lv_nmos w=4u l=1u ng=1  $ 5 uA, about 12 kOhm out
XMC4 VCMI gr d4 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=2  $ as XMC, 5 uA
XMR4 d4 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2  $ two sink units
XCV VCMI VSS cap_cmim w=50u l=50u  $ 3.8 pF, 45 ns with the follower

* power-down clamps
* VCMI is pulled to VSS in power-down, so that at release the follower charges it from
* below with its full current instead of a slow discharge by XMR4.
XMIP pdb PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
XMIN pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XMK1 pg pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum clamp
XMK2 VBP pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum clamp
XMK3 pc pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum clamp
XMK4 ng PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ minimum clamp
XMK5 VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ minimum clamp
XMK6 gr PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ minimum clamp
XMK7 vg PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ minimum clamp
XMK8 VCMI PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ minimum clamp

.ends bias
