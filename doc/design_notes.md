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

### CI over its CPU budget
The whole-circuit runs took 121 CPU minutes on a quiet 8-core machine, before the drawn array,
the mismatch row and the logic, so a 2-core machine could not finish CI within two hours. Each
run starts from power-on, so the fix was fewer and shorter runs with the same measures. Both
word delays of `code_change` now run in one transient (the first six words 0.2 ns after the
rising edge, the last six 20 ns), which halves that bench. The gain row fits slope and offset to
two levels (90% and 68% of full scale) and the gain step to two samples of each code, with
mirrored magnitudes. The settling deck steps at 1 ns at most in place of 0.2 ns, because the
timestep control resolves the edges anyway. The function fault is aimed at the typical-corner
function row. The changes moved no figure by more than the run-to-run spread of the measure:
settling at tt 171.43 ns against 171.35 ns, the 191 to 192 step at ss_cold 0.0915 dB against
0.0909 dB, and the gain error at code 255 at tt -0.0188 dB against -0.0187 dB (schematic,
`signoff sim` of each bench before and after).

### CI over its budget again with the drawn array
With the extracted array in every whole-circuit row, each run cost more: the settling deck at
ss_cold took 429 s against 163 s on the schematic (`signoff sim` with and without
`--schematic`, eight runs at once). Most of it was the array's fingers, each extracted as its
own device (see "Extracted array slow to simulate" under Fine array), and the switches are now
drawn with a quarter of the fingers. The decks then changed as follows, each checked against
its earlier figure (`signoff sim`, extracted array):
- KLU as the matrix solver in the harness: gain at code 255 and tt 166 s of CPU against 184 s
  with ngspice's default solver, figure -0.015673 dB against -0.015669 dB (ngspice alone on
  the run's netlist).
- ngspice's default reltol of 1e-3 in the decks where the word holds still (gain, function,
  power, thd, wake-up): gain at code 255 moved by 6e-6 dB at ss_hot (-0.024376 dB against
  -0.024382 dB) and by 1.5e-5 dB at ss_cold, at 0.55 times the CPU time. THD at tt moved
  from -91.07 to -91.16 dBc. The decks that change the word or time a waveform (gain_step,
  code_change, settling) keep 1e-4 (next entry), and so does pd, where KLU at 1e-3 stopped
  at tt with a timestep too small on VCM during the supply ramp (`.ci/run`).
- A maximum step of 2 ns where no edge is timed: gain at code 255 and tt moved by 2e-6 dB at
  0.9 times the CPU time.
- The function row on two levels, as the gain row: -0.00698 dB against -0.00716 dB on eight
  levels at tt.
- The wake-up deck ends 5.77 us after the release in place of 7.77 us, which still leaves two
  samples after the 5 us limit: 3.2485 us at ss_cold in both.

Three attempts are on record: (1) the switch fingers, (2) the deck changes above, and (3) a
preset one period shorter, which was dropped (see "Preset one period shorter"). After them the
bench-minutes table of `.ci/run` reads 148.1 CPU minutes on 8 cores, in 20 minutes of wall time
(164.3 in 23 minutes in an earlier run of the same benches), still over the 130 aimed at.
gain_step (37.2) and code_change (24.4) change the word inside the
run and keep reltol 1e-4 (see "Code change at ngspice's default tolerance"), the locked rows
fix the number of runs, and every run starts from power-on. The item stands in
`signoff/pending` with this figure.

### CI over its budget with the logic
With the model, the DNL and the routed logic in the macro benches, one CI run took 32 minutes
on 8 cores and 181.0 CPU minutes in its bench-minutes table (`.ci/run` in a fresh clone),
against 30 minutes and 160 CPU minutes. The macro benches cost the most, because they no longer
run at ngspice's default tolerance (see "Function and pd decks stopped with the logic in" and
"Wake-up deck stopped with the logic in"). Three attempts were recorded:

1. The dnl bench skips the runs that set only the model's timing (loop time constants, slew and
   bias start-up), since it takes settled gains. The DNL at tt did not move (0.125771 LSB, `signoff
   sim signoff/doolga.toml dnl --corner tt --samples 0`), and the run went from 14 to 11 s. The pd
   deck takes code 0 from the logic's reset word with PD high from power-on, which saves the
   awake start of that run (199 s at ff_hot in place of 268 s, under load). The wake-up run ends
   0.75 us after its 5 us limit, as the core deck did, in place of 1.75 us. The first CI run then
   read 147.0 CPU minutes for the doolga configuration, but lost pd at ss_cold and function at
   ff_hot to the simulator.
2. The wake-up deck at reltol 3e-4 passed at ss_cold (rail 0) and at tt (rail 2) in 354 and 342 s
   against about 400 s at 1e-4, and KLU at 1e-3 with `rshunt=1e12` stopped at ss_cold on CLK. With
   two cases only, 3e-4 was not kept.
3. Function with KLU at 1e-3 and a 1 ns step, with KLU at 1e-4, or with the sparse solver at
   1e-3 stopped at one corner or another, so it runs on the sparse solver at 1e-4 at about twice
   the CPU time. The second CI run was green and read 181.0 CPU minutes in 32 minutes.

### Macro decks started from the power-down operating point
Every macro deck started from all nodes at zero and ramped the supplies, and the solvers stopped
in that ramp or at the logic's first edges. The macro decks (function, pd, power, wakeup and the
model bench's whole-circuit run) now start at full supply from the DC operating point with PD
high, CLK low and RST_N low, which is also the state that a long power-down leaves, and release
PD from there. With the routed logic's wire loads from the flow's SPEF (43 nets, 173 fF in all)
they run on KLU at ngspice's default reltol. Two failures were met on the way:

- The power-down operating point at ss_cold came out singular at VCMI with KLU, and the sparse
  solver failed too after 6.6 minutes of CPU: the summing nodes, plates and outputs float on off
  devices. A 1 TOhm shunt on every node (`rshunt`) gives them a level, and the operating point
  converges by dynamic gmin stepping in about 10 s.
- ngspice falls back to a transient operating point without saying so, and `.option nooptran`
  is ignored. Each macro deck cuts that fallback to 1 ps and stops with no figure unless VCM is
  within 0.5% of VDD/2 and the logic holds pd_core and pre_core high.

Checked against the earlier decks (`signoff sim signoff/doolga.toml BENCH --corner C`, extracted
fine array, before the coarse array was drawn): function at tt -0.00714 dB against -0.00714 dB in
158 s of CPU against 298 s; pd at tt 0.142 uA against 0.139 uA in 132 s against 227 s, and at
ff_hot 1.485 uA against 1.468 uA; power at tt 488.1 uW against 488.1 uW at the same cost; wakeup
at tt 3.75 us against 3.75 us in 261 s against 437 s. At ss_cold the wake-up moved from 4.25 to
3.75 us, and the same deck at reltol 1e-4 gave 3.75 us as well, so the change comes from the
start state rather than the tolerance: the old deck started from what the supply ramp left. The
wake-up pin is now released at the first CLK rising edge after reset, and the run is 6.02 us
long in place of 7.02 us. Before the coarse array was drawn, KLU at reltol 1e-3 with the shunt
stopped with a timestep too small in power at tt and in the model bench at ff_hot, and the
operating point of the rail-1 wake-up case at ss_cold failed. With the drawn coarse array in,
all three passed in the same settings (power 487.6 uW, model 0.0041 dB at ff_hot, wake-up
3.75 us at ss_cold rail 1), while at reltol 1e-4 they took 1.6 to 1.8 times as long.

### Word change through the routed logic at ngspice's default tolerance
The model bench's whole-circuit run now changes the word on the macro's GAIN pins, a quarter
period before the CLK rising edge that the logic registers it on, and starts with two warm-up
samples of the first code that are not compared, so the compared twelve start 1.25 us after the
preset ends. Whether the 8.5% kick seen at reltol 1e-3 was numerical or a thin latch margin was
settled with `blk_fine_latch_hold` (words 191, 192 and 255, each 0.2 ns after CLK rises, reltol
1e-5, 0.1 ns step, schematic at tt): the closed second latch's store node moved by 0.113 V at
most (9.5% of VDDD), and no code changed while its latch was closed. The latch was kept, and the
run uses ngspice's default tolerance: err_db 0.003444 dB against 0.003441 dB at 1e-4 at tt, in
472 s against 630 s of CPU.

### Slow tail passed the wake-up measure
The wake-up measure took the last sample as the final value, so a 0.5% tail with a 5 us time
constant passed at 4.75 us, although 0.1% is reached only near 12.8 us (a synthetic wave in
`tests/test_measure.py`). The last sample now counts as final only where the last two samples
agree within a tenth of the band. At ss_cold they agree within 0.0065%, so the deck needs no
longer run (`signoff sim signoff/doolga.toml wakeup --corner ss_cold`).

### READY decode could glitch on a clear
READY decoded three count flops that PD or RST_N clears together, so an uneven clear from 110 or
111 could pass 100 and pulse READY while the macro powers down. A transistor run of the routed
cells with PD raised at count 110 and at 111 showed no pulse (0.36 mV peak at tt, 0.33 mV at
ss_cold), so the hazard was not seen in this netlist, but READY now comes from its own flop,
cleared with the count, with D = count[2] & ~count[1].

### Settling timed for one sign
Every hold starts from the shorted outputs, so the settling deck timed only the step from 0 to
+0.4 V, while the drawn fine array loads VOP with 224 fF and VON with 186 fF. The deck now has two
stretched samples, one of each sign, and reports the worse time: at tt the fine stage takes
160.0 ns for the positive step and 158.6 ns for the negative one, the coarse stage 144.4 and
146.6 ns (`signoff sim signoff/doolga.toml settling --corner tt`, extracted fine array). The deck
is 6.01 us long in place of 4.01 us. A hold still creeping at its end is judged against its own
end value, so a slow small tail would be underestimated there, as it was in the wake-up measure.

### Wake-up stopped at ff_hot at the default tolerance
The first CI run with the macro decks at ngspice's default reltol lost the wake-up run at ff_hot:
a timestep too small on the bench's load-switch drive (`adc_on`) 2.75 us into the run, 2.5 us
after the PD pin's release (`.ci/run` in a fresh clone). The same deck passed at the other three
corners and in both rail cases, and at reltol 1e-4 at all four (3.7485 us everywhere); the same
run at 1e-3 stopped at the same point again (ngspice alone on the run's netlist).

The drive comes from two B-sources that jump from 0 to VDDD when CLK and its delayed copy cross
half VDDD, so a crossing between two Newton iterations changes the drive with no derivative for
the solver to follow. Three smooth drives were tried in its place (ngspice alone on the CI run's
netlists, extracted arrays, reltol 1e-3):

1. A logistic AND built from exp(), 20 mV wide, read from the CLK pin. The ff_hot wake-up
   passed (3.7485 us, worst error after READY 0.0051% against 0.0050% at 1e-4), and so did every
   macro run of the next CI run, but the core decks' gain at ss_cold and code 64, gain_step at
   ss_cold and code 128 and pd at ss_cold stopped with a timestep too small on VCM, the first two
   in the supply ramp. The exp() term overflows when an iteration takes CLK far below VSS.
2. The same AND as a tanh step, 25 mV wide, which cannot overflow. Those three runs passed, but
   the ff_hot wake-up stopped at 3.25 us on VCM, and the function and model runs at ff_hot at
   CLK edges (on `adc_rst_i` and on CLK).
3. The tanh AND read from the clock source's own node, which the solver does not iterate. With a
   2 ns maximum step the ff_hot wake-up passed in all three cases, but the ss_cold wake-up stopped
   at 3.25 us on the input pin and the model run at ff_hot at 7.5 us on VCM.

Every stop came 0.25 to 0.6 ns after a CLK edge or in the supply ramp, on a node next to an ideal
source (VCM, an input pin, a gain pin, CLK), and a change of the deck's output step, maximum step,
matrix solver or gmin moved it to another run or removed it. The cause was found later (next
entry).

### Timestep too small at the CLK edges
The ff_hot wake-up netlist of the CI run that stopped (reltol 1e-3, ngspice alone on it) stops
each time at 2.75042 us, 0.42 ns into a CLK rise, on `adc_on`. Three runs of that netlist:

- drives from two pulse sources timed like the comparators, nothing else changed: the run ends at
  6.02 us;
- the comparators kept, and the kit's rppd resistors replaced by linear ones (a diagnosis run,
  not a project netlist): the run passes 2.75 us and stops at 5.50042 us, again 0.42 ns into a
  CLK rise, on VCM.

So the stops at the CLK edges follow the comparator drive. A comparator reads CLK, which crosses
half VDDD there, and once an iteration lands within the solver's tolerance of the threshold the
drive jumps between 0 and VDDD from one iteration to the next, so Newton cannot converge at any
step and the step is cut to nothing. A drive read from the clock source's node (drive 3 above)
still switched within an iteration. Fix: the next stage's drives are pulse sources of their own,
timed from the deck's CLK with 0.2 ns edges (`benches/next_stage_clock.spice`; the settling deck,
whose clock is stretched, lists its own), so no bench source depends on a node.

With that, the wake-up deck at reltol 1e-3 ran at every corner but lost the operating point of
the rail-1 case at ss_cold: KLU stopped on a singular matrix in the clock generator's delay
(`xoff1.slow`), gmin and source stepping both failed, at reltol 1e-4 too. With linear resistors
in place of the kit's rppd (diagnosis only) KLU converged in 7 s, and ngspice's own sparse solver
converges with the kit's resistors. The macro decks now use the sparse solver
(`benches/harness_macro.spice`), which costs about 10% in matrix time, and the wake-up deck runs
at ngspice's default tolerance: at ss_cold 3.7485 us in all three cases, worst error after READY
0.0148%, 0.0147% and 0.0162% against 0.0143% and 0.0156% at 1e-4, in 3.1 CPU minutes a run against
7.9 (`signoff sim signoff/doolga.toml wakeup --corner ss_cold`, extracted arrays).

### Maximum step of 10 ns
Between the clock edges the decks that read held samples take 2 ns steps, the maximum they are
given, so that about half of a run's time points lie where nothing moves (gain at code 255 and tt:
3058 points, about 1250 of them at the 2 ns limit, and 88% of the CPU in device evaluation). With
10 ns the iterations fell by 17 to 19%, and the figures held (ngspice alone on each run's netlist,
extracted arrays): gain at code 255 -0.00144 dB against -0.00153 dB at tt and 0.01896 dB against
0.01847 dB at ss_cold; function at tt 0.00126 dB against 0.00127 dB; the model bench at ss_hot
0.01925 dB against 0.01956 dB (err_db) and 0.02750 dB against 0.02781 dB (code_err_db); THD at tt
-93.52 dBc against -93.70 dBc; the settling deck, at 2 ns in place of 1 ns, 190.76 ns against
191.27 ns at ss_cold. In the CI run with 10 ns (and drive 1 above) the bench-minutes table read
162.5 CPU minutes in 24 minutes, against 188.2, with three runs stopped early and the Cx-hold
fault's run not made. But with 10 ns or 5 ns the runs stopped more often
with a timestep too small at CLK edges and in the core decks' supply ramp (the gain run at ss_cold
and code 64 at 44 ns, with the supply at 0.47 V, after 8 ns steps up the ramp), so the decks kept
2 ns then. Once the stops at the CLK edges had been traced to the comparator drive (previous
entry), the sampled decks took 10 ns again, and a source of no level with a time point every
2 ns through the first 100 ns holds the step to 2 ns in the supply ramp. The gain at ss_cold ran
at all four codes (code 255: 0.018754 dB against 0.018467 dB), and at tt the four codes moved by
1.3e-4 dB at most, in 1.0 CPU minutes a run against 1.26 at 2 ns (`signoff sim
signoff/doolga.toml gain --corner C`). The settling deck keeps 1 ns.

### Step control in the sampled decks
With 10 ns steps between the edges, three quarters of a gain run's time points lie in the 10 ns
after each clock edge (1834 points at code 255 and tt, 1400 of them there), at steps of 10 to
50 ps, where the truncation error of the fast digital and switch nodes sets the step. ngspice's
truncation-error factor trtol (7) scales the error it allows; at 25 the steps after an edge grow
faster. Checked against trtol 7, each run on the same netlist (`signoff sim ... --corner C`, and
ngspice alone on that run's deck with trtol 7):

| run | trtol 7 | trtol 25 |
|---|---|---|
| gain, code 255, tt | -0.00145 dB, 47.8 s | -0.00149 dB, 33.7 s |
| gain_step, tt, codes 64, 128, 192 | 0.09213, 0.09099, 0.08898 dB | 0.09208, 0.09104, 0.08901 dB |
| THD, tt | -92.60 dBc | -92.20 dBc |
| pd, ff_hot | 1.4871 uA | 1.4784 uA |
| function, ff_hot | 0.00013 dB (last CI run) | 0.00012 dB |
| wakeup, ff_hot | 3.7485 us, 0.0057% after READY (2 ns steps, KLU) | 3.7485 us, 0.0063% in all three cases |
| model agreement, ss_hot | 0.0211 dB (last CI run) | 0.0199 dB, code change 0.0284 dB |

trtol 60 gave 28.3 s for the gain run, but was not tried further. THD moved by 0.4 dB, against a
stretch limit of -66 dBc; at 2 ns and before the drive and layout changes it read -93.7 dBc.

In the CI run with trtol 25 in every sampled deck, the macro's function run at ss_cold read the
gain 1.134 dB low with a 44 mV offset, and every core run held its figure (gain at code 255 and
ss_cold 0.01854 dB against 0.01847 dB, the 191 to 192 step there 0.07377 dB against 0.07347 dB).
The same function netlist read +0.0026 dB at trtol 7 (+0.0028 dB in the run before), and +0.397 dB
at trtol 25 with 2 ns steps, so the error comes from the looser step control, not the 10 ns steps
(ngspice alone on that run's netlist). Where in the macro the held charge goes wrong was not run
down. The core decks (gain, gain_step, THD) use trtol 25; the macro decks (function, pd, power,
wake-up, the model's whole-circuit run) and the settling deck keep 7.

### Trapezoidal integration tried and dropped
ngspice's default trapezoidal method took longer steps still, at 0.3 to 0.6 times the CPU of the
gear method, but did not hold the figures. At ff_hot the wake-up run at reltol 1e-3 and 10 ns put
READY a period late and the wake-up at 4.75 us, and the rail-1 case ended unsettled; THD at tt read
-78.8 dBc against -93.7; the gain at code 255 and tt moved by 2e-3 dB; and the core decks' supply
ramp stopped at ss_cold with a timestep too small on VCM. The project keeps the gear method of its
[spice] options.

### Planted fault's build failed on the kit's temporary file
In one CI run the planted Cx-hold fault failed to build: KLayout stopped in the kit's PCell
library on `/tmp/bondpad_code_pre.py`, no such file. The library writes that file under the
temporary folder as it loads and deletes it, under the same name in every process, and the two
planted layout faults build at the same time. Fix: the Makefile's layout target gives each
KLayout run its own temporary folder.

### Core decks read the start-up at the slow corners
The core decks start from all nodes at zero and ramp the supplies, and the gain row fits the two
samples taken 0.5 and 1 period after the preset. At ss_cold and code 255 the successive pairs of
one longer run read 23.9993, 23.9823, 23.9796, 23.9782, 23.9778 and 23.9775 dB, so the first pair,
which the row uses, is 0.022 dB above the settled gain; from an operating point with the preset
held the first pair read 23.9761 dB and the later ones 23.9769 to 23.9777 dB (ngspice alone on
the run's netlist, gear method, extracted arrays). The gain_error figure at ss_cold (0.0185 dB)
therefore holds about 0.022 dB of start-up and overstates the settled error, which is about
-0.004 dB. That starting point was not a true operating point: with PD low, PRE high and the
clock held, gmin stepping stopped on a singular matrix at the coarse op-amp's CMFB node and
source stepping failed too, and ngspice fell back to its transient start, which the decks'
rule does not accept. A preset released one period earlier from it read 0.011 dB low. The core
decks still start from the ramp. Not run down further.

### CI cost with the drawn coarse array
The bench-minutes table must come to 108 CPU minutes at most on a machine of the speed that gave
181.0 (this machine: `make typical` on the earlier commit took 48.5 CPU minutes against 46; the
whole CI run of that commit, at the end of this entry, showed a larger gap). Three
attempts are recorded, each against the earlier figures (`.ci/run` in a fresh clone):

1. The macro decks start from the power-down operating point with the routed logic's SPEF loads,
   on KLU at the default tolerance (see "Macro decks started from the power-down operating
   point"): function 24.2 to 17.5 CPU minutes for its five runs and pd 15.8 to 10.3, with every
   figure within 1% of the earlier one. Wake-up went from 39.4 to 25.6 before it needed reltol
   1e-4 again at ff_hot (previous entry).
2. The word-change run at the default tolerance, once the latch study had shown the earlier
   kick to be numerical. It now runs on the macro with the routed logic, as the word-change
   repair needs, and costs 7.5 to 8 CPU minutes a corner in place of about 4.5 on the core, so the
   model bench rose from 23.4 to 44.8.
3. The fine array's ratio bench takes small-signal charges in place of a transient (3.3 to 0.1
   CPU minutes), and the coarse array's ratio bench costs under 0.1.
4. Longer steps between the clock edges, the trapezoidal method and smooth load-switch drives
   (entries above): 162.5 CPU minutes in one CI run, but each setting stopped some runs with a
   timestep too small, so none was kept. The core decks could not start from an operating point
   (the preceding entry), and a preset one period shorter fell short ("Preset one period
   shorter"), so no run was shortened.

Against that, settling gained a stretched sample of the other sign (9.8 to 13.7), gain_step one
period (17.3 to 21.4), and the extracted coarse array sits in every whole-circuit run (gain 23.9
to 26.8). The first CI run read 188.2 CPU minutes in 33 minutes without the fine array's
configuration. The last green CI run, with the wake-up deck back at reltol 1e-4 and every other deck
unchanged, read 212.5 CPU minutes in 33 minutes: wakeup 47.6 against 25.6 at 1e-3, and the
unchanged decks within about 10% of the first run (model 43.0 against 44.8, gain 29.5 against
26.8, gain_step 24.6 against 21.4).

5. Fewer extracted devices and a bench without discontinuities: the fine array's switches in
   fingers of 7.2 and 4.8 um (314 to 150 transistors), the next stage's drives from pulse sources,
   the sparse solver in the macro decks, 10 ns steps outside the supply ramp and trtol 25 in the
   core decks (entries above). A CI run with trtol 25 in every sampled deck read 111.3 CPU
   minutes in 24 minutes, but lost the function row at ss_cold (-1.13 dB) and the model's loop
   deck at ss_cold. With trtol 7 again in the macro decks and the loop deck's KLU retry, the
   last green CI run (`.ci/run` in a fresh clone, commit da173fd) read 145.6 CPU minutes in 33
   minutes: model 43.0, wakeup 20.1 (47.6 before), settling 12.4, gain 12.3 (29.5), function
   12.0, gain_step 11.2 (24.6), pd 10.1, dnl 9.9, thd 3.3 (8.6), and 11.3 for the rest.

6. The model's loop deck finds its operating point once and runs its AC probes from it ("Loop
   deck's operating point searched for four times"), and the power deck steps by 10 ns ("Shorter
   windows tried and dropped"). The CI run on commit ff82a33 (`.ci/run` in a fresh clone) read
   138.7 CPU minutes in 22 minutes: model 28.4 against 43.0, power 3.1 against 3.4, and every other
   bench within 16% of the run before (wakeup 23.2 against 20.1, settling 14.2 against 12.4, pd 11.7
   against 10.1), with every figure as before but the power's 487.805 uW against 487.82.

The bound is set against the machine that runs CI. `.ci/run` of commit 16b0c94, in a fresh
clone on this machine with nothing else running, read 198.2 CPU minutes in 34 minutes, against
181.0 in 32 minutes on the machine that first gave it. It stopped at the model fault, whose
build failed on the kit's temporary file ("Planted fault's build failed on the kit's temporary
file"), so the fine array's configuration and its ratio bench (3.8 CPU minutes in the other run)
were not run. A first run of it read 255.4 in 41 minutes, but two single-thread benches ran beside
it for about 7 of its first 10 minutes, and its gain benches read 41.7 against 26.3 and gain_step
29.1 against 18.3 in the quiet run, so that figure is not used. The bound is 0.6 x 198.2 = 119
CPU minutes (about 121 with the ratio bench), and the table of 138.7 is 0.70 of it. The wall time,
22 minutes, is within the 30. The item stays in `signoff/pending` with this figure. KLU in the
macro decks would take off about 5% (function at tt: 112.4 s of CPU against 118.7 s, +0.00124
dB either way), and the macro decks at trtol 25 would cut the table further, but lose a fine code
latch's state ("Fine code latch flipped at trtol 25").

### Fine code latch flipped at trtol 25
The function run at ss_cold that read the gain 1.13 dB low with trtol 25 in the macro decks
(previous entry) was taken apart. The coarse output agreed with the trtol-7 run to the millivolt
in every sample, and the last fine hold went wrong because bit 5 of the code was lost: in one
0.91 ns time step at 3.508 us, 8 ns after a CLK falling edge, the store node of bit 5's first
latch in fine_control went from 1.08 V to 0.07 V with its latch closed and its input steady, and
the second latch passed the flip on (`signoff sim signoff/doolga.toml function --corner ss_cold`
with every node written, schematic fine_control, extracted arrays). Newton's iteration had landed
on the latch's other stable state, and the time step was kept. ngspice's truncation test holds
a charge to reltol times the larger of the charge and chgtol (1e-14 C), so a node of about 1 fF
swinging the supply, 1e-15 C, passes a step of about 0.9 ns at trtol 25 but not at trtol 7. The
flip is numerical, not a latch margin (the latch study at reltol 1e-5 under "Word change through
the routed logic at ngspice's default tolerance"). With chgtol cut in proportion (2.8e-15 C with
trtol 25), the run read +0.0026 dB, as at trtol 7, but took 155 s of CPU against 117 s at trtol 7
(1e-15 C: 185 s), so the macro decks keep trtol 7 and the default chgtol.

### Shorter windows tried and dropped
Two shorter runs were tried against their earlier figures and not kept. The power-down deck's
code-0 run averaged from 0.5 us in place of 2 us read 1.211 uA against 1.341 uA at ff_hot, as the
floating plates still drift with the clock running, for 19 s of CPU saved. The settling deck at a
2 ns maximum step read 195.69 ns against 196.29 ns at ss_cold and took no less CPU. The power deck
at 10 ns steps in place of 2 ns was kept: 487.81 uW against 487.82 uW at tt, in 202 s of CPU
against 248 s (`signoff sim signoff/doolga.toml power --corner tt`).

### Model against the transistors at the slow corners
The model follows the transistors within 0.0025 dB at tt and 0.0041 dB at ff_hot, but within
0.021 dB at ss_hot and 0.014 dB at ss_cold, short of the 0.02 dB aimed at for ss_hot. At both
slow corners the transistors read 0.007 to 0.021 dB below the model at codes 0, 192 and 255 and
0.008 to 0.015 dB above it at 64, 128 and 191 (`.ci/run`, model bench), a pattern that follows the
coarse code rather than the start-up, which the warm-up samples now keep out. The model has no
charge injection or switch nonlinearity. This was not run down further.

### Code change at ngspice's default tolerance
At reltol 1e-3 the code_change row gave 0.524 dB at tt. One output, code 192 held in p1 while
the word changed to 255 20 ns after the rising edge, moved by 8.5% when the word changed and
stayed there, which is what bit 3 of Cx switching in would give ((192+8)/(192-8)). At 1e-4
the same run shows a few millivolts of kick that settles out, and all twelve samples are within
0.02 dB. The second latch of each bit in fine_control is closed in p1, and the change at its input,
the output of the first latch, couples into its held state; which of the two runs tells the truth about the latch was not
settled here. The decks that change the word keep reltol 1e-4.

### Gain step at ngspice's default tolerance
The gain_step deck fits the gain of each code to both of its samples. The word used to change 0.5 ns
after a CLK rise, inside the fine hold whose output was read as the second code-1 sample, so a kick
from the change went into the code-1 fit. At reltol 1e-3 the step from 191 to 192 at tt read
0.101634 dB against 0.101641 dB at 1e-4, in 88.6 s of CPU against 156 s (`signoff sim
signoff/doolga.toml gain_step --corner tt`, extracted array). At ss_cold the three steps read
0.10364, 0.09528 and 0.08429 dB, and at ff_hot 0.10615, 0.10456 and 0.10139 dB, at 1.53 CPU
minutes a run. The deck runs at ngspice's default tolerance, which takes about 18 CPU minutes off CI.

The word now changes 20 ns after the falling edge at 5 periods, once the last code-1 output has been
read, and the measure leaves out every sample whose word moves between its latching CLK rise and its
read. The sample taken at that edge is left out, so the deck runs one period longer (4.02 us). At tt the
step from 191 to 192 read 0.10158 dB against 0.10164 dB with the old timing, in 104.4 s of CPU
against 85.8 s, and the second 191 sample moved by 4e-7 relative (`signoff sim signoff/doolga.toml
gain_step --corner tt --at code=192`, extracted array).

### Preset one period shorter
Releasing PRE at 1.5 periods in place of 2.5 would have cut every whole-circuit run by one
period. At ss_hot the first sample then read 2.3% low and the gain error at code 255 came out
-0.133 dB, against -0.024 dB with the preset at 2.5 periods (`signoff sim signoff/doolga.toml
gain --corner ss_hot --at code=255`, extracted array). The chain is not settled one period
after the supplies and the bias come up, so the preset stays at 2.5 periods.

### Crossing record stopped on range figures
The first `make crossings` stopped after the clock generator's runs, because that deck prints
some figures as ranges (`gap=1.67e-09..2.34e-09`) and the script read every figure as one
number. It now reads a range as its two ends and prints it as such, and still stops on any
other value that is not a number (`tests/test_crossings.py`).

### Power-down current over 2 uA once the VCM pin is counted
With the VCM pin counted at the macro's pin, the pd deck gave 2.20 uA at ff_hot at code 255
and 2.18 uA at code 0 (VDDA 0.36, VDDD 0.88 and VCM 0.96 uA at code 255, `signoff sim
signoff/doolga.toml pd --corner ff_hot`, schematic). With PRE high in power-down the preset
switches tie the op-amp outputs to VCM, and the off output stages leak through them. The
fix is in the op-amps, whose preset must act on the outputs only while PD is low. The VDDD
leakage of the clock generator and the coarse stage was cut as well (see their entries).

### Wake-up deck stopped with the logic in
With the routed logic between the pins and the core, the wakeup deck at reltol 1e-3 stopped
with a timestep too small 51 ns into the supply ramp at ss_cold (`signoff sim
signoff/doolga.toml wakeup --corner ss_cold --at rail=0`, extracted array). VDDD is then half
up, and the logic's flip-flops and the op-amps' output preset gates resolve in the same step.
PD and PRE used to be ideal sources at full level from the start, so the core never saw them
rise with the supply. The rail=2 case stopped the same way at tt, at the first gated clock
edge after the release, and a ramp-only copy of the deck passed or stopped at ss_cold with the
word alone changed, so the default tolerance can't be trusted here. The deck now runs at
reltol 1e-4, as pd does. It gives 4.25 us at ss_cold in 397 s of CPU and 3.75 us at tt with
rail 0 and rail 2, one microsecond more than the core alone because the figure now counts the
synchroniser's two periods.

### Function and pd decks stopped with the logic in
The first CI run with the routed logic lost two rows to the simulator: pd stopped with a
timestep too small on VCM 46 ns into the supply ramp at ss_cold, and function 1.75 us in at
ff_hot, as the logic released the core (`signoff run signoff/doolga.toml`, extracted array).
Both had passed at tt. Single runs of function at the four corners then stopped in turn with
KLU at reltol 1e-3 and a 1 ns step (ss_cold at 3.75 us), KLU at 1e-4 (ss_hot), and the sparse
solver at 1e-3 (ff_hot), while the sparse solver at 1e-4 passed at every corner, and so did KLU
at 1e-4 with a 1 ns step (`signoff sim signoff/doolga.toml function --corner C`). Both decks now
use ngspice's sparse solver at reltol 1e-4. Function then takes about twice its CPU time. The
logic's cells switch in a few tens of picoseconds at the clock edges while the core's preset
switches close onto VCM, which is where the solvers lost the step.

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

### 0.92 uA from the VCM pin in power-down
With PD and PRE high at ff_hot, 0.92 uA flowed from VCM through the output preset switches
into the op-amp outputs and down through the NMOS cascodes, whose boosted gates floated, and
the sinks with their gates at 0 V (`blk_bias_pd`). The preset now closes only for PRE and not
PD (a NOR of PRE inverted and PD), so the outputs float in power-down, and the boosted cascode
gates are clamped off (NMOS gates to VSS, PMOS gates to VDDA). The VCM pin now draws 0.006 uA
at ff_hot (`blk_bias_pd`), and below 0.001 uA in the whole circuit (`pd` with i(vvcm_pin)
printed, 0.94 uA before). The CMFB capacitor preset stays on PRE alone: it carries no DC current.

### Cascode clamp leaked through the PMOS booster
Clamping the PMOS cascode gate to VDDA put the booster's output NMOS (XM8, 1u/2u, its gate
near 0 V) across the supply, and the booster tails (from VBN at 0 V) leaked too: the op-amps
drew 0.29 uA from VDDA in power-down at ff_hot, more than before. One NMOS switch (XMW, gate
PD inverted) now opens the sources of the PMOS booster's tail and output mirror, so each of
those paths has two off devices in series. Bias and op-amps draw 0.18 uA from VDDA in
power-down at ff_hot, from 0.37 uA (`blk_bias_pd`).

### Noise of 114 uV at ff_hot
The coarse op-amp in its hold phase gave 87.5 uV of the 114 uV. Its folding sinks ran at
gm/ID 23 (4u/0.5u units), so they carried more gm than the input pair. The sink unit is now
1u/2u at gm/ID 10, with VBNC raised from 0.18 to 0.21 V for its VDS (0.19 V of saturation
voltage). A per-device breakdown of the `.noise` run (pts_per_summary) then showed three
other parts: the NMOS boosters (whose input gates sit on the fold nodes), the input pair's
flicker noise, and the shot noise of the input pair's gate current, which the deck
integrates on the floating summing nodes from 1 kHz (an output density falling as 1/f, about
7 uV per root hertz at 1.3 kHz). A wider input pair (135u/0.15u) raised the noise, and a
longer one with the same gate area (100u/0.2u) lowered it. The NMOS booster input pair went
from 4u/2u to 6u/1u at three times the current, which lowers its noise and the load on the
fold node. With the tail current of the next entry, coarse hold noise is 60 uV and the
total 94 uV at ff_hot, at most 94 uV at every corner (`noise`).

### Coarse phase margin of 51 degrees with a large booster
A booster input pair of 12u/2u put about 0.2 pF of gate on each fold node. The fold-node pole
fell and the coarse phase margin dropped to 51 degrees at tt (`stability`). The 6u/1u pair
gives 73 degrees.

### Gain at the swing edge at ss_hot
With VBNC at 0.21 V (0.24 V at ss_hot) the NMOS cascodes have about 0.1 V of VDS at the low
end of the +-0.2 V swing at ss_hot. The cascodes were widened (coarse 30u to 45u, fine 10u to
15u) to run deeper in weak inversion. The fine op-amp's least incremental gain over the swing
at ss_hot is 65.5 dB (66.6 dB before), the coarse op-amp's 73.0 dB (69.3 dB before); at
ss_cold they are 77.9 and 79.1 dB (`blk_opamp_gain`).

### Coarse settling of 230 ns at ss_cold
The `settling` run decays with a time constant of about 31 ns at ss_cold, while the
block deck's loop crossover gives 13 to 16 ns (`blk_opamp_settle`). A small step on the
coarse loop of the block deck in the time domain shows the same slow part, and it goes when
the fine array's summing-node reset switch (a 1u NMOS to VCMI, which closes the 1.6 pF sampling
load to VCMI in the coarse hold phase) is made wider: that switch's resistance in series with
the load is a slow pole inside the coarse loop. At ss_cold VCMI was 0.41 V, which left the
NMOS 0.67 V of gate drive. Faster boosters changed nothing. With more tail current alone
(47 to 58 units) the coarse settling went from 230 to 219 ns at ss_cold. The fine array is
not this block's, so VCMI is now 0.08 V lower (XRV 120 to 160 kOhm, tail headroom 0.3 to
0.4 V) for more gate drive on that switch, and the tail has 70 units (183 uA at tt). A wider
reset switch in the fine array would do the same with less current. Coarse settling is now
164 ns at ss_cold and at most 164 ns at every corner (`settling`), and active power 479 uW at
tt (`power`).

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

### VCMI reference and follower leaked in power-down
The VCMI follower (XMF, gate clamped to 0 V, source clamped to VSS) leaked 59 nA at ff_hot,
and the reference branch through XRV and XMV leaked into the clamped level shift. A PMOS
switch at the follower drain and one at the top of XRV open both in power-down. The bias now
draws 0.06 uA in power-down at ff_hot, from 0.15 uA.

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

### Extracted array slow to simulate
The first drawn switches had fingers of 0.6 um (NMOS) and 1.2 um (PMOS), and the extraction
holds each finger as its own device, so the extracted fine_array had 1154 transistors where the
schematic has 82 switch devices. The whole-circuit settling deck at ss_cold took 2.7 times as
long as with the same netlist with its fingers merged (ngspice alone on the two netlists, 161 s
of CPU with the fingers merged), and the settled figures agreed within 4 ns. The switches are
now drawn with fingers of 2.4 um and 4.8 um at most, and the extracted array has 314
transistors. The array grew from 21781 to 25241 um2, because the switch rows are taller.

With 314 transistors the extracted array still held a third of the core's 1045, and the gain deck
at code 255 and tt took 87 s of CPU against 57 s with each switch's fingers merged into one device
(ngspice alone on the run's netlist, both at reltol 1e-3 and a 2 ns maximum step). The Ca switches
now take fingers of 7.2 um (NMOS) and 14.4 um (PMOS), eight a switch, the widest that keep every
part of the PMOS within 20 um of its well tap (LU.a; fingers of 9.6 um failed it), and the bits
4.8 um and 9.6 um: the extracted array has 150 transistors, and the same run takes 58 s. The
bit ratios at tt moved by 0.002% at most (at 1 MHz, before the change of frequency below), and
the gain at code 255 and tt by 5e-5 dB (-0.00158 dB against -0.00153 dB, with the bench's new
load-switch drive as well; `signoff sim signoff/doolga.toml gain --corner tt`). The array grew
from 25465 to 32386 um2, as the Ca and bit switch rows are taller; the switches fill less than a
fifth of each row's length, and the rows were not folded. Settling at ss_cold grew from 191.3 to
196.3 ns (the fine stage's negative step, with the new load-switch drive as well; `signoff sim
signoff/doolga.toml settling --corner ss_cold`), against 240 ns.

### Fine settling with the drawn array
At ss_cold the fine stage settled in 97 ns on the schematic and in 196 ns with the extracted
array, which made it slower than the coarse stage (`signoff sim signoff/doolga.toml settling
--corner ss_cold`, with and without `--schematic`). The extraction puts 224 fF of wiring on
VOP and 186 fF on VON, and 104 fF between the Ca and bit 5 bottom plates of each side, which
sit on opposite outputs in the hold phase. The settling row is still met, and no layout change
was made for it; the figures at every corner are in the README.

### Edge units lighter than the rest
Each column's TopMetal1 summing-node strip ended over the top plates of rows 1 and 15, so the
units of those rows had one bottom-plate rim under the strip and every other unit two. The rim
coupling is about 0.16 fF, 2.5% of a unit, and the farthest-point placement put a larger share
of the small bits there. The TopMetal2 bus of each half also crossed one row of units. The dummy
rows now sit 0.7 um further out, so that every strip can run over the outer rims of rows 1 and
15 and still keep 1.64 um from the dummies' TopMetal1 (TM1.b), and no Cx unit sits in the rows
under the TopMetal2 buses or in their partner rows. The summing node then couples 0.31 to
0.36 fF to each unit's own bottom plate, for every group (`scripts/parasitics.py` on the
extracted array of `signoff sim signoff/fine_array.toml ratio --corner tt`). The channel tracks
and bottom-plate buses also ran the full cell width past their last drop (up to 127 um of dead
track beside gate lines); each now ends at its last landing.

### Small bits heavier than nominal against Ca
The bit-ratio row takes each Cx bit against Ca (codes 1, 2, 4, 8, 16, 32, within 0.2%), and
misses at the two smallest bits. Three attempts are recorded here, each with the worst figure
over the four corners (`signoff run signoff/fine_array.toml`, extracted array):

1. Equal rim cover for every unit (the entry above), charges integrated over 54 ns windows:
   +0.74% (bit 0) and +0.69% (bit 1) at tt, and 5.1% at bit 0 at ss_cold. With 225 ns windows
   the ss_cold figure grew to 13.5%, so the long integral picked up the off switches' leakage
   and the slow settling of the 0.3 um bit-0 switch. The bench now takes the charges as
   small-signal transcapacitances at 1 MHz with opposite drives on VIP and VIN (sampling) and
   on VOP and VON (holding), which holds neither error.
2. Bottom-plate tracks moved beside the summing-node strip, where they see it through fewer
   plate gaps (bits first, then Ca, bit 5 under the strip where a column holds four bits):
   +0.47% (bit 0), +0.45% (bit 1), +0.27% (bit 5) at tt, -0.60% at bit 0 at ss_cold.
3. Ca rather than bit 5 under the strip: +0.42% (bit 0), +0.57% (bit 1), +0.26% (bit 5) at tt,
   -0.68% at bit 0 at ss_cold and +0.63% at bit 1 at ff_hot.

The ss_cold figures of attempts 2 and 3 were not the capacitors. At ss_cold the transmission
gates at mid-rail are nearly off, and with the bottom plate they form a time constant of about
19 ns, which at 1 MHz takes (wRC)^2 = 1.4% off the sampled charge; bit 0 has more plate wiring
for its unit than Ca has, so the loss did not cancel in the ratio. On the array with the wider
fingers below, bit 0 at ss_cold read -1.08% at 1 MHz, +0.37% at 100 kHz, +0.39% at 10 kHz and
-11.3% at 3 MHz, while ff_hot read the same from 10 kHz to 1 MHz, so no off-switch leakage shows
there (ngspice alone on the run's netlist). The bench now takes the charges at 10 kHz: the worst
figure is +0.63% at bit 1 at ff_hot, and ss_cold reads +0.39% (bit 0) and +0.53% (bit 1), close
to tt (`signoff run signoff/fine_array.toml`). The model bench already took its
transcapacitances at 100 kHz.

An excess of 0.03 to 0.05 fF on the one- and two-unit bits is left, and bit 5 reads 0.26% high
although its tracks are beside the strip, so the remaining term is not the track coupling alone.
It was not run down further. The row stands in `signoff/pending` with its best figure. The old
charge-ratio row, (Ca+Cx)/(Ca-Cx) at codes 1, 32 and 63, could not see a bit-0 error below 19%.

## Fine array control

### Power-down leakage of the gate drivers
With the clock stopped and PD high, fine_control first drew 0.37 uA from VDDD at ff_hot, most of
it in the wide Ca gate drivers, whose every stage has one device off. Every PMOS is now 0.18 um
long, which leaks much less with its gate off, and the Ca drivers are about half as
wide, since their edges had margin. The block now draws 0.12 uA with its slowest gate edge at
0.33 ns at ss_cold (`blk_fine_control` at ff_hot and ss_cold, schematic). This is still over
the 0.1 uA aimed at. The rest is mostly NMOS leakage, and longer sg13_lv_nmos leak more here, so
the NMOS stay at 0.13 um.

### Gate edges slower with the drawn array
With the extracted array as its load, the slowest 10 to 90% edge of the Ca and bit 5 gate
lines is 0.75 ns at tt and 1.09 ns at ss_hot, against 0.33 ns at ss_cold with the schematic
array (`blk_fine_control` at the four corners). The extraction adds about 28 fF between each
gate line and its complement, and the Ca drivers had been made about half as wide for
power-down leakage. The edges are still shorter than the least non-overlap of the clock generator (1.69
ns), and the gain, function and code-change rows are met on the extracted array, so the
drivers were left as they are; wider Ca drivers would buy back the edge at some leakage.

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

### Longer NMOS leak more
A longer channel was tried on the wide NMOS of the output stages, but sg13_lv_nmos leaks more
as L grows. With VGS = 0 and VDS = 1.32 V at ff_hot a 10 um device leaks 3.7 nA per um at
0.13 um, 8.8 at 0.18 um and 26 at 0.5 um (DC operating point of single devices, schematic).
Wide fingers also leak more per um than narrow ones (2.6 nA per um at 4 um fingers, 1.9 at
1 um). The NMOS therefore stay at 0.13 um, and the leakage was cut by stacking, as below.

### Gated driver rails drooped
A shared footer NMOS and header PMOS, both off in power-down, put every driver stage on gated
rails and cut the clock generator's leakage at ff_hot from 0.40 to 0.17 uA (DC operating point
of clkgen in its power-down state, schematic). The header rail then drooped by 0.14 V when two
drivers switched together, and P1B took 0.64 ns to rise at ss_cold (a copy of
`blk_clkgen_tran` with stand-in loads for the coarse stage, schematic). The shared rails were dropped. Each of the four
output stages that is high in power-down (P1, P1A, P2B, P2AB) now has its own sleep NMOS in
series, gated by the inverse of PD, and the pull-down is twice as wide to keep its edge. The
clock generator leaks 0.34 uA at ff_hot (`blk_clkgen_tran`, schematic).

### True and complement skew
Unequal rise and fall delays put 50 to 90 ps between P1 and P1B. The first two stages of each
complement chain are trimmed so both cross mid-rail within about 20 ps.

### Non-overlap over 3 ns at ff_hot with wcs passives
At ff, 1.32 V and 85 C with resistors and capacitors at wcs, the greatest non-overlap was
3.11 ns against the 3 ns of the plan (`blk_clkgen_tran` with the corner's passives changed,
stand-in loads). At ss, 1.08 V and 0 C with bcs passives the least was 1.51 ns. The strong
receiver and the PMOS load made the non-overlap delay grow at ff and shrink at ss (1.42 ns
at ss 0 C with bcs passives against 2.24 ns at ff 85 C with wcs passives, delay cell alone),
and the 0.76 to 0.99 ns lead of p1a and p2a came on top. The non-overlap delay now has a
weak receiver (1 um NMOS) and a 26 um resistor, and the lead delay a 0.4 um load. Over the
four locked corners and the four crossings, the non-overlap runs from 1.64 to 2.84 ns and
the lead from 0.56 to 0.84 ns (`blk_clkgen_tran`, schematic).

## Coarse stage

### Switch gates leaked in power-down
In power-down P2 is low and P2B high, so every flip and short gate whose code input was on
held its output through a single off device. The stage drew 0.10 to 0.11 uA from VDDD at
ff_hot over the four codes (DC operating point of the stage in its power-down state,
schematic). Each gate now has a third input, P1AB for the NAND and P1A for the NOR, which
is on from the end of p1a until the next p1 and so covers the whole of p2. Outside p2 it
opens a second device in the stack. The stacks are 1.5 times wider to keep the edges. The
stage draws 0.058 uA at ff_hot (`blk_clkgen_tran`, code 0, schematic), and the slowest gate
edge is 0.27 ns at ss_cold (`blk_coarse_sample`, schematic).

### End-row units lighter in the drawn coarse array
In the first draft the TopMetal1 strips ended at the end units' rims, so the end-row units
(the fours) lost fringe to the strip, 1.63 fF against 1.81 fF a unit, and the 4/2 pair ratio
read -0.071% (`signoff sim signoff/coarse_array.toml ratio --corner tt`, extracted). The pitch
went from 15.5 to 15.9 um, and each strip runs half a plate gap past the end rims. The 4/2 error
is now 0.002%.

### Common-mode charge of the floating groups
Each side's own gain ratio read 0.8% off, with opposite signs on P and N. The shorted groups
float during the flip, and the wiring of the flipped group and of the output couples into them,
which puts the same charge on SP and SN. The stage's differential output cancels it. The ratio
bench now drives both outputs in antiphase and judges the differential charge, and the group
buses run in mirrored P/N order with the input and output lines kept away from them. The
per-side error of 0.35% is printed and not judged.

### Model's coarse groups from a single-ended drive
The same floating charge went into the model's coarse groups through the parameter deck's
single-ended drive: the spare came out at 179 fF and the one at 273 fF, and the model missed the
transistors by 0.69 dB. Each flip charge is now the own summing node's less the other's, which
gives 252.0, 252.1, 504.1 and 1008.1 fF a side and 0.0033 dB at tt (`signoff sim
signoff/doolga.toml model --corner tt`, extracted arrays).

### Gate edges slower with the drawn coarse array
With the extracted array as load, the slowest coarse gate edge went from 0.19 to 0.40 ns at tt
(`blk_coarse_sample`): the one and spare lines carry 14 to 26 fF of wire against 4 to 12 um of
gate. Ending the lines at their near side cut the worst edge from 0.48 ns. The edges stay well
inside the 1.5 ns non-overlap, and the drivers were left as they are.

## Model

### Op-amp swing not reached by the gain sweep
The servoed DC sweep of both op-amps first ran from -0.7 to 0.7 V of differential output, and
at tt the incremental gain was still 2219 (coarse) and 521 (fine) at its ends, so the sweep
gave no output swing for the model. The sweep now runs to 1.1 V, and the swing is read where
the incremental gain falls below 10: 0.483 V per side for the coarse op-amp and 0.469 V for the
fine one at tt (`signoff sim signoff/doolga.toml dnl --corner tt --samples 0`, schematic op-amps,
`model_params.svh` in the run folder).

### Block decks read the run's header twice
ngspice expands environment variables in `.include`, so the op-amp deck, which names
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` itself, also got the two lines that the model bench
puts at the top of every deck it writes. The corner libraries and the cells were read twice
without an error. The bench now runs that deck as it is and adds the two lines only to the
decks that it borrows from `benches/`.

### Unit missing from bit 5 on one side only
With one unit of bit 5 missing on the P side alone, the worst DNL stays near 0.62 LSB, inside
the 0.75 LSB limit, so the planted fault would only be caught by a lucky mismatch draw (design
review, case 15). The fault moves one unit of bit 5 to Ca on both sides, as a slip in the shared
32-unit group would. The model then gives -0.96 LSB at the step from 31 to 32 and +1.55 LSB at 63
to 64 at tt (`signoff sim signoff/doolga.toml dnl --corner tt --samples 0` on a patched copy,
extracted array), against 0.126 LSB on the clean array.

### Model left out the op-amp inputs and ran on stand-in stages
The model's summing nodes held only the arrays' own capacitance, although each op-amp input adds
153 fF (coarse) and 40 fF (fine) at tt, and the model's time constants came from the stand-in
stages of `blk_opamp_settle` (13.0 and 14.3 ns at tt) rather than the project's arrays. The
parameter runs also held the summing nodes at 0.3 V rather than the bias block's VCMI. The model
now adds C_COARSE_IN and C_FINE_IN from the op-amp deck's `.ac` run to each summing node, takes
VCMI from the bias in the same run, and takes each loop's crossover from a deck of both op-amps
on the drawn arrays (coarse in its hold at code 3 with the fine array sampling at code 63, fine in
its hold at code 63 with the next stage's 1 pF). That gives 12.7 and 23.4 ns at tt. The loop deck
first took 110 s, because its operating point needed source stepping: the shorted coarse groups'
plates have no DC path. A 1 TOhm shunt on every node (`rshunt`) gives them one, and the deck takes
35 s at the same figures (`signoff sim signoff/doolga.toml model --corner tt`).

### Loop deck's operating point searched for four times
At ss_cold the loop deck took 12.7 CPU minutes on the sparse solver and then failed, before KLU
found its operating point in 21 s (`.ci/run` on commit da173fd). Each of its four AC runs
changed a probe source with `alterparam` and `reset`, so each searched for the operating point
from scratch: gmin stepping, source stepping, then ngspice's transient start, which ended with a
timestep too small. An `op` of the same deck ahead of the AC runs converged by dynamic gmin
stepping on the sparse solver at ss_cold; only the searches after `reset` failed. The AC runs now
switch their probes with `alter` on the sources' AC magnitude, without a reset, and each starts
from the converged point. The sparse solver then finds it at all four corners, in 21 to 32 s of
CPU a deck against 43 to 95 s before and 631 s at ss_cold (direct ngspice runs of the generated
decks on the CI run's corner netlists). The figures are the same: at tt 12.9686 and 23.5798 ns,
97.2914 and 92.3031 degrees with either form, and at ss_cold 15.1501 and 26.8434 ns, 98.08 and
98.67 degrees, as KLU had given. The deck still stops if its operating point is NaN or off the
supply, and KLU is still tried where the sparse solver fails; KLU's failed at tt, ss_hot and ff_hot
in 21 to 27 s.
