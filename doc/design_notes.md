# Doolga design notes

Each entry is a design failure met on the way, with its cause and the fix. Figures are from
schematic simulation with the run named.

## Whole-circuit decks

### Transient operating point fails
The first whole-circuit deck stopped in the operating point ("timestep too small", then
"The operating point could not be simulated successfully"). The clocked core has no DC
solution: summing nodes, CMFB nodes and latches hold charge that only the switching history
sets, and the bias has a zero-current state. Every whole-circuit deck now starts from all nodes
at zero (`uic`) with the supplies and VCM ramped up over 100 ns, as at power-on, and holds PRE
for the first 2.5 periods. The bias starts and the CMFB is preset inside that time.

### Noise deck without a DC operating point
The noise estimate needs an operating point in each phase, which the whole core with its clock
generator did not give (gmin and source stepping both failed). The noise deck now holds the
phases as DC gate levels on the real stages and op-amps, without clkgen, and fixes each node
that only charge defines (summing nodes, CMFB nodes, shorted coarse groups) with a DC servo
through a 1 TH choke. A closed latch has two DC states and the solver picked the wrong one
(code 0 in place of 3), so the latched code nodes are tied to their code 255 levels through
chokes too. The deck prints the code it found in each phase and fails when it is not 255.

### Comparisons in ngspice control lines
`let x = (a > b)` in a `.control` block is read as an output redirect. The comparison is
written `gt`.

## Op-amps

### Open-loop gain of 55 to 65 dB
A plain folded cascode reached only 55 to 65 dB, because the intrinsic gain of sg13_lv_nmos
near VDS = 0.2 V is 20 to 30 (gds/ID of 0.3 to 1.2 per volt, `doc/gmid`). Both op-amps now
boost their NMOS and PMOS cascodes with small gain amplifiers. VBNC and VBPC are therefore the
boosters' references (the fold nodes at 0.18 V, the PMOS source nodes at VDDA - 0.17 V at tt),
not cascode gate voltages.

### Output common mode 50 mV off
Branch currents copied by NMOS mirrors at unequal VDS came out 13 to 23% high through DIBL.
Every branch now takes its current from the VBN sink unit, cascoded to the VDS of the op-amp's
own sinks, and the offset fell to about 5 mV.

### Boosters in triode
The NMOS booster's output device had 0.09 V of VSD, and the PMOS booster's NMOS pair had
0.02 V of VDS. The first booster's input pair now has its body on VDDA, and the second uses a
narrow NMOS pair with wide, short PMOS diodes. The PMOS booster's tail also ran at 4 uA in
place of 2.5 uA (DIBL), so its width was halved.

### Coarse phase margin of 28 degrees at ss_cold
The stability bench first used 2u/4u switches, which are about 23 kOhm mid-rail at ss_cold.
The bench now copies the stages' real switch sizes. This was a bench fault, not an op-amp
fault.

### Coarse time constant of 20.4 ns with the real switch loads
The tail went from 44 to 47 units, the input length from 0.2 to 0.15 um, and the CMFB
capacitors from 100 to 70 fF.

## Bias

### VCMI took 3 us to recover after power-down
Its output impedance was 120 kOhm. VCMI is now driven by an NMOS follower with a matched level
shift and is clamped to VSS in power-down. It recovers in about 1 us.

### Bias leaked 1.0 uA in power-down at ff_hot
The wide XMN2 (L = 2 um) leaks with its gate at 0 V, because long sg13_lv_nmos have a lower
threshold here (0.20 V at 2 um against 0.42 V at 0.13 um). A series switch (XMB) in the
resistor leg cuts the path, and the bias now draws 0.15 uA in power-down.

### Operating point lost at ss_hot with bcs passives
The beta multiplier fell into its zero-current state in the stability bench's operating point.
The block benches give `.nodeset` values for the bias core.

### A bench node named gnd
ngspice takes a node named `gnd` as ground. The node was renamed.

## Fine array

### Weak switches at ss_cold
A 0.3u/0.3u transmission gate reaches 445 kOhm at mid-rail at 1.08 V and 0 C, about 3 ns with
its own unit capacitor. The PMOS was widened to 0.6u, which gives 256 kOhm and 1.8 ns.

### Ideal amplifier stand-in stopped the block bench
An infinite-bandwidth VCVS closing the fine loop in the block check stopped with "timestep too
small": in the non-overlap gap the loop is open, and the switches' off capacitances close a
zero-delay loop with positive gain. The block check uses a 100 MHz single-pole stand-in with its
outputs tied to VCM in p2. The committed decks use transistor op-amps only.

### Code change before the array had sampled
A single latch transparent in p2 takes the next word, because the logic changes G about 0.5 ns
after the CLK rising edge and p2 falls only after the clock generator's delay. G[5:0] therefore
pass a latch transparent in p1 and then one transparent in p2. A copy with the first latch held
transparent gave gains of 1.328 and 1.488 in place of 1.977 and 1.000 with the word alternating
between 63 and 0.

### Summing nodes coupled to the other side
The first layout interleaved P and N column by column. Its extraction gave 134 fF between SP and
SN, and each top-plate strip also coupled to the other side's bottom plates, which act as extra
positive feedback. The charge ratio at code 63 came out 1.94% above nominal (`signoff sim
signoff/fine_array.toml ratio --corner tt --at code=63`, extracted). P now fills the left half
and N the right half, with a column of dummies between them and each half common-centroid about
its own centre. The ratio error fell to -0.05% in the same run.

### Signal drops of the two switch rows shorted VOP and VON
Both switch rows drop their signal terminal into the channel at the same x. In the first draft
the bit channel listed VOP above VON, so the P row's hold drop (VON) ran past the N row's hold
track (VOP) and joined the two outputs. The channel now lists each row's signal tracks on its
own side of the other row's (VIP, VON, VCM, VIN, VOP).

### nBuLay notches at the well taps
The kit's ntap1 PCell draws its own nBuLay square, and the DRC deck grows nBuLay inside every
NWell wider than about 3 um. Their union left notches under 1 um in the switch rows (NBL.a). The
layout script drops the PCell's nBuLay.

### TopMetal1 landing next to a MIM
The wider TopMetal1 landing under each TopVia2 first lay across the gap between two rows, 0.25 um
from the next MIM, where MIM.e asks 0.6 um. The summing-node vias now sit on units of the rows
just below and above the middle row, so the landing lies on the MIM.

## Fine array control

### Power-down leakage of the gate drivers
With the clock stopped and PD high, fine_control first drew 0.37 uA from VDDD at ff_hot, most of
it in the wide Ca gate drivers, whose every stage has one device off. Every PMOS is now 0.18 um
long, which leaks much less with its gate off, and the Ca drivers are about half as
wide, since their edges had margin. The block now draws 0.12 uA with its slowest gate edge at
0.33 ns at ss_cold (`blk_fine_control` at ff_hot and ss_cold, schematic). This is still over
the 0.1 uA aimed at. The rest is mostly NMOS leakage, and longer sg13_lv_nmos leak more here, so
the NMOS stay at 0.13 um.

## Clock generator

### Non-overlap spread too wide
Feeding the non-overlap back from the complement outputs put every driver delay inside the
loop, and the non-overlap ranged from 2.45 to 3.67 ns at ss_cold. The delay is now taken from
the late request ahead of the drivers, so the driver delays cancel between the phase that falls
and the one that rises.

### RC delay drifted with the corner
An rppd resistor loaded by a MIM capacitor varied 1.76 times from ss_cold to ff_hot, because
both passives are wcs at ss. The resistor is now loaded by PMOS gate capacitance and drives a
receiver with a low trip point. The larger gate capacitance at ff offsets the faster gates and
leaves a spread of about 1.1 times.

### Slow rising edges
Wide single-finger drivers gave 0.46 ns rising edges into 0.47 pF at ss_cold. Splitting them
into fingers (ng=4) gives 0.24 ns. The wide coarse-stage switches and gates are fingered to
about 4 um for the same reason.

### Power-down leakage
The output drivers leaked 0.50 uA at ff_hot with 0.13 um PMOS. The last two driver stages now
use 0.18 um PMOS, and the clock generator leaks 0.40 uA (`blk_clkgen_tran`, ff_hot).

### True and complement skew
Unequal rise and fall delays put 50 to 90 ps between P1 and P1B. The first two stages of each
complement chain are trimmed so both cross mid-rail within about 20 ps.

### Non-overlap over 3 ns at ff_hot with wcs passives (open)
Outside the locked corners, at ff, 1.32 V and 85 C with resistors and capacitors at wcs, the
greatest non-overlap is 3.11 ns against the 3 ns of the plan (`blk_clkgen_tran` with the
corner's passives changed, stand-in loads). The rppd spread of about 10% and the 0.76 to
0.99 ns lead of p1a and p2a together need more than the 1.5 ns window. A lead nearer 0.6 ns
would fit. The case stands in `signoff/pending` until it is mended.
