* Doolga coarse op-amp

* NMOS cascode booster
* The input pair has its body on VDDA, which lifts its source node and leaves XM2 enough
* VSD to drive the cascode gate at ss_hot.
.subckt opamp_coarse_boostn VDDA VSS INM REF OUT VBP
XMT bt VBP VDDA VDDA sg13_lv_pmos w=15u l=1u ng=3  $ three source units, 8 uA, for a fast booster
XM1 bd REF bt VDDA sg13_lv_pmos w=6u l=1u ng=1  $ gm/ID 13 (doc/gmid), small gate on the fold node
XM2 OUT INM bt VDDA sg13_lv_pmos w=6u l=1u ng=1  $ as XM1
XM3 bd bd VSS VSS sg13_lv_nmos w=3u l=4u ng=1  $ gm/ID 10, long for output resistance
XM4 OUT bd VSS VSS sg13_lv_nmos w=3u l=4u ng=1  $ as XM3
.ends opamp_coarse_boostn

* PMOS cascode booster
.subckt opamp_coarse_boostp VDDA VSS INM REF OUT VBN PDB
XMT bt VBN sx VSS sg13_lv_nmos w=0.5u l=2u ng=1  $ half a sink unit, 1.4 uA
XM1 da INM bt VSS sg13_lv_nmos w=1u l=1u ng=1  $ narrow, keeps bt below da
XM2 db REF bt VSS sg13_lv_nmos w=1u l=1u ng=1  $ as XM1
XM3 da da VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1  $ gm/ID 18 (doc/gmid), low VSG
XM4 dc da VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1  $ as XM3
XM5 db db VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1  $ as XM3
XM6 OUT db VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1  $ as XM3
XM7 dc dc sx VSS sg13_lv_nmos w=1u l=2u ng=1  $ gm/ID 16, long for gain
XM8 OUT dc sx VSS sg13_lv_nmos w=1u l=2u ng=1  $ as XM7
XMW sx PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ opens the booster in power-down, a few mV
.ends opamp_coarse_boostp

* amplifier with the CMFB loop open
* CMS (sense capacitors) and CMC (CMFB sink gates) are joined in opamp_coarse below. They
* are separate here so that the stability testbench can break the common-mode loop.
.subckt opamp_coarse_core VDDA VSS INP INN OUTP OUTN VCM VBP VBPC VBN VBNC PRE PS PSB PH PHB CMS CMC PD

* input pair and tail
* Each unit array is one device with a finger per unit, so that a mismatch sample
* draws it once over its whole width. Copies made with m= would each take the
* width and length draw of a single unit, which overstates the array's mismatch.
XMT tail VBP VDDA VDDA sg13_lv_pmos w=350u l=1u ng=70  $ 70 source units, 183 uA
XM1 xn INP tail tail sg13_lv_pmos w=100u l=0.2u ng=20  $ gm/ID 20 at 0.76 uA/um (doc/gmid), gm 1.55 mS
XM2 xp INN tail tail sg13_lv_pmos w=100u l=0.2u ng=20  $ as XM1

* folding sinks
* Only a quarter of each sink follows the CMFB node. This keeps the common-mode loop
* gain low enough for the sampling phase, where the shorted outputs carry no load.
* The sink unit is long and narrow (gm/ID 10, strong inversion), so that the sinks add
* less noise than the input pair. It needs about 0.19 V of VDS, which VBNC gives.
XMSP xp VBN VSS VSS sg13_lv_nmos w=37u l=2u ng=37  $ 37 sink units, gm/ID 10 (doc/gmid)
XMSN xn VBN VSS VSS sg13_lv_nmos w=37u l=2u ng=37  $ as XMSP
XMFP xp CMC VSS VSS sg13_lv_nmos w=12u l=2u ng=12  $ 12 sink units under CMFB
XMFN xn CMC VSS VSS sg13_lv_nmos w=12u l=2u ng=12  $ as XMFP

* boosted NMOS cascodes
XMCP OUTP gp xp VSS sg13_lv_nmos w=45u l=0.5u ng=5  $ gm/ID 22 at 36 uA (doc/gmid), wide for swing
XMCN OUTN gn xn VSS sg13_lv_nmos w=45u l=0.5u ng=5  $ as XMCP
XBP VDDA VSS xp VBNC gp VBP opamp_coarse_boostn
XBN VDDA VSS xn VBNC gn VBP opamp_coarse_boostn

* PMOS sources and boosted cascodes
XMTP yp VBP VDDA VDDA sg13_lv_pmos w=70u l=1u ng=14  $ 14 source units, 36 uA
XMTN yn VBP VDDA VDDA sg13_lv_pmos w=70u l=1u ng=14  $ as XMTP
XMKP OUTP hp yp VDDA sg13_lv_pmos w=70u l=0.5u ng=14  $ gm/ID 18 (doc/gmid)
XMKN OUTN hn yn VDDA sg13_lv_pmos w=70u l=0.5u ng=14  $ as XMKP
XQP VDDA VSS yp VBPC hp VBN pdb opamp_coarse_boostp
XQN VDDA VSS yn VBPC hn VBN pdb opamp_coarse_boostp

* common-mode sense
XCCP OUTP CMS cap_cmim w=6.8u l=6.8u  $ 70 fF, small against the 1.9 pF load
XCCN OUTN CMS cap_cmim w=6.8u l=6.8u  $ as XCCP
XCSP ap bp cap_cmim w=4.8u l=4.8u  $ 35 fF, half of XCCP
XCSN an bn cap_cmim w=4.8u l=4.8u  $ as XCSP

* CMFB refresh in the hold phase
* The switched capacitors are refreshed in the hold phase and shared in the sampling
* phase, so that the charge sharing moves the outputs only while they are shorted.
XMR1 ap PH VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum, 35 fF to charge
XMR2 ap PHB VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum
XMR3 an PH VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum
XMR4 an PHB VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum
XMR5 bp PH VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum
XMR6 bn PH VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum

* CMFB sharing in the sampling phase
XMX1 ap PS OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum
XMX2 ap PSB OUTP VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum
XMX3 an PS OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum
XMX4 an PSB OUTN VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum
XMX5 bp PS CMS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum
XMX6 bn PS CMS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum

* output short in the sampling phase
XMS1 OUTP PS OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ about 2 kOhm at tt
XMS2 OUTP PSB OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1  $ twice XMS1

* preset
* The outputs are tied to VCM only while PRE is high and PD is low. In power-down the
* outputs float, so that no path runs from VCM through the off cascodes and sinks.
XMI1 preb PRE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
XMI2 preb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XMI3 pdb PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
XMI4 pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XMG1 pon1 preb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1  $ NOR of preb and PD
XMG2 pon PD pon1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMG1
XMG3 pon preb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum
XMG4 pon PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum
XMG5 ponb pon VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
XMG6 ponb pon VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XMP1 OUTP pon VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ about 5 kOhm at tt
XMP2 OUTP ponb VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1  $ twice XMP1
XMP3 OUTN pon VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMP1
XMP4 OUTN ponb VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMP2
XMP5 CMS PRE VBN VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ VBN is low, NMOS alone

* power-down clamps on the boosted cascode gates
* With the cascodes off as well as the sinks and sources, every path from VCM or the
* outputs to a rail crosses two off devices.
XMZ1 gp PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum clamp
XMZ2 gn PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMZ1
XMZ3 hp pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum clamp
XMZ4 hn pdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ as XMZ3

.ends opamp_coarse_core

.subckt opamp_coarse VDDA VSS INP INN OUTP OUTN VCM VBP VBPC VBN VBNC PRE PS PSB PH PHB PD
Xcore VDDA VSS INP INN OUTP OUTN VCM VBP VBPC VBN VBNC PRE PS PSB PH PHB cmfb cmfb PD opamp_coarse_core
.ends opamp_coarse
