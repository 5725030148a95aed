# Doolga

Doolga is a switched-capacitor programmable-gain amplifier hard macro for the optical pulse
channel of a wearable health monitor. It gives 0 to 23.98 dB in 256 dB-linear steps of about
0.094 dB at 2 MS/s, and is duty-cycled between LED pulses. It is built on IHP SG13G2 with 1.2 V
sg13_lv devices and cap_cmim capacitors, for a 1.08 to 1.32 V supply over 0 to 85 C.

Two fully differential stages are used. The coarse stage is a flip-around stage whose two gain
bits select 0, 6, 12 or 18 dB. The fine stage has negative feedback through Ca and positive
feedback through a binary array Cx, so its gain G = (Ca+Cx)/(Ca-Cx) follows an exponential,
ln G = 2 atanh(Cx/Ca). Its six bits take Cx from 0 to 63 units against Ca = 192 units, which
spans 0 to 6 dB. The technique is described in "Analog Front End for Camera Modules for
Cellular Phones" (translated title), sections 2.1.1 and 2.1.2.

```
              VCM                  VCMI
               |                     |
INP --1k--+  +-+---------------+  +--+---------------+   +----------+
          +->| coarse_array    |->| fine_array       |-->| next     |  OUTP/OUTN
INN --1k--+  | 8 units / side  |  | Ca 192u, Cx 63u  |   | stage    |
             | opamp_coarse    |  | opamp_fine       |   | 1 pF     |
             +-------^---------+  +--------^---------+   +----------+
                     | p1 p1a p2 p2a        | G[5:0]
CLK --> clkgen ------+----------------------+
PD  --> bias (beta multiplier, start-up, VCMI, cascode bias), clkgen gate
PRE --> CMFB preset in both op-amps, which acts only while PD is low
G[7:6] --> coarse_control (latched in p1) --> switches of coarse_array (drawn)
G[5:0] --> fine_control (latched in p1, then p2) --> switches of fine_array (drawn)
```

Both capacitor arrays are drawn cells with their switches: coarse_array (16 units of 250 fF
with the sample, flip, short and reset switches) and fine_array (510 units of 6.3 fF with
their switches). Their latches, decode and gate drivers stay on the schematic in
coarse_control and fine_control.

CLK high is phase p1 and CLK low is phase p2. The coarse stage samples the input in p1 and
amplifies in p2. The fine stage samples the coarse output in p2 and amplifies in p1, so the
output is valid at the end of p1, one clock period after the input was taken.

Nominal gain is G(code) = 20 log10(2^c (192+f)/(192-f)) dB with c = code div 64 and
f = code mod 64.

## Results

Every figure below is from one run of `.ci/run` in a fresh clone with an empty HOME (commit
ff82a33; `make check`, which runs `signoff run` on the three configurations over the four locked
corners: tt 1.2 V 27 C; ss_hot 1.08 V 85 C; ss_cold 1.08 V 0 C; ff_hot 1.32 V 85 C). The worst
corner is given. `signoff/doolga.toml` ended in SIGNOFF PASS, `signoff/coarse_array.toml` in
SIGNOFF PASS and `signoff/fine_array.toml` in SIGNOFF OPEN, its bit-ratio row being unmet and
pending. The whole-circuit rows and the noise row simulate both drawn arrays from the netlists
that Magic extracts from their GDS ("extracted arrays"), with every other block from its
schematic (transistors with estimated wire loads). The function, power, power-down and wake-up
rows and the model bench's whole-circuit run simulate the macro, with the control logic as the
routed netlist of the kit's standard cells and the flow's wire loads, starting from the
power-down operating point. The op-amp and bias rows are block decks on the schematic. The model
rows run the real-number model with its parameters from block simulations of the same corner and
sample. `doc/datasheet.md` lists every row with its generated table.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain error at codes 0, 64, 128, 255 | within 0.2 dB | 0.018 dB | ss_cold, code 255 | extracted arrays |
| Gain step across each coarse boundary | at least 0 dB | 0.074 dB | ss_cold, 191 to 192 | extracted arrays |
| Fine-step DNL, 10 mismatch samples | within 0.75 LSB | 0.118 LSB | ss_cold, sample 9 | model |
| Whole circuit at code 160, gain error | within 0.2 dB | -0.0037 dB | ss_hot | macro, extracted arrays |
| Settling to 0.05% of 0.8 Vpp, code 255, both signs | at most 240 ns | 196.3 ns | ss_cold | extracted arrays |
| Input-referred noise, code 255, 85 C (estimate) | at most 120 uV | 91.7 uV | ff_hot | extracted arrays |
| Active power at 2 MS/s | at most 800 uW | 488 uW | tt | macro, extracted arrays |
| Power-down current from VDDA, VDDD and VCM, clock running | at most 2 uA | 1.49 uA | ff_hot, code 255 | macro, extracted arrays |
| Wake-up to 0.1% after the PD pin's release | at most 5 us | 3.75 us | every corner | macro, extracted arrays |
| THD at 0.8 Vpp, code 255 (stretch) | at most -66 dBc | -92.2 dBc | tt | extracted arrays |
| Coarse op-amp phase margin, differential | at least 60 deg | 74.2 deg | tt | schematic |
| Fine op-amp phase margin, differential | at least 60 deg | 81.3 deg | ff_hot | schematic |
| Coarse op-amp common-mode phase margin, both phases | at least 45 deg | 76.6 deg | ss_cold | schematic |
| Fine op-amp common-mode phase margin, both phases | at least 45 deg | 78.8 deg | ss_cold | schematic |
| Bias start-up from supply ramp or PD release | at most 2 us | 0.84 us | ss_hot | schematic |
| Bias reference current after start-up | at least 2 uA | 7.6 uA | ss_cold | schematic |
| Model against transistors, codes 0, 64, 128, 191, 192, 255 | within 0.05 dB | 0.017 dB | ss_hot | model and macro |
| Control logic bench around the model | no failed check | 0 | Icarus | RTL |
| Control logic outputs unknown after reset | none | 0 | Icarus | RTL |
| Routed logic DRC and antenna violations | none | 0 | stock flow | routed logic |
| Routed logic worst slack, slow corner, 5% derate | at least 0 ns | 0.368 ns | hold | routed logic |
| Routed logic worst slack, fast corner, 5% derate | at least 0 ns | 0.097 ns | hold | routed logic |
| Word changed every sample through the logic (project row) | within 0.2 dB | 0.026 dB | ss_hot | macro, extracted arrays |
| Gain error at code 255, 5 mismatch samples (project row) | within 0.2 dB | -0.010 dB | tt, sample 1 | extracted arrays |
| Spread of Cx bit 5 over 5 mismatch samples (project row) | sigma/mean at most 0.0025 | 0.0008 | tt | extracted arrays |
| Wake-up with the outputs held at either rail (project row) | at most 5 us | 3.75 us | ss_cold, both rails | macro, extracted arrays |
| Output error after READY rises (project row) | at most 0.1% | 0.015% | ss_cold | macro, extracted arrays |
| Output error after READY, outputs held at a rail (project row) | at most 0.1% | 0.016% | ss_cold, VDDA | macro, extracted arrays |
| Fine-step DNL, nominal capacitors (project row) | within 0.75 LSB | 0.080 LSB | tt | model |
| Adjacent coarse gains 2/1, 4/2, 8/4 against 2 (project row) | within 0.1% | 0.0098% | ff_hot | extracted coarse array |
| Each Cx bit against Ca, bits 0 to 5 (project row) | within 0.2% | +0.63% (unmet) | ff_hot, bit 1 | extracted fine array |

The bit-ratio row is unmet: the one- and two-unit bits read 0.47% (bit 0) and 0.63% (bit 1)
heavy against Ca at ff_hot, bit 5 reads 0.24% to 0.29% heavy, and bits 2 to 4 are within 0.2%. The charges are taken at 10 kHz;
at 1 MHz the switches' resistance at ss_cold had read bit 0 at -0.68%, which was not the
capacitors (`doc/design_notes.md`). Three attempts are on
record in `doc/design_notes.md` ("Small bits heavier than nominal against Ca"), and the row stands
in `signoff/pending`. That is 0.005 and 0.013 of a unit, about 0.01 LSB of the fine step, so the DNL rows hold.

Every planted fault was caught in the same run. The Cx hold switches wired to their own side
(in the layout script and the schematic together) moved `function_typical` to -2.93 dB. One
unit of bit 5 moved to Ca on both sides (layout script and schematic) moved `dnl_typical` to
1.41 LSB. READY registered one state early gave 68 failed checks in `logic_bench`. One unit of
bit 5 wired to bit 4 (in the layout script alone) failed LVS of the fine array.

The wake-up figure is read once a period, so it has a resolution of 0.5 us. It counts from the
PD pin, so it includes the logic's synchroniser, which releases the core at the second CLK
rising edge after the pin falls, and it requires the last two reads to agree within a tenth of
the 0.1% band. READY rises 4.50 us after the pin at every corner, and the outputs read after it
are within 0.016% of final. The noise figure is an estimate: ngspice has no periodic noise
analysis, so the deck adds the sampled kT/C of both input capacitor sets to the integrated
`.noise` output of each op-amp in its hold phase, held in that phase with DC gate levels.

The power-down figure is the larger of codes 255 and 0, and counts VDDA, VDDD and the current at
the macro's VCM pin, apart from the bench's own load on VCM. Active power at tt is 488 uW.

The model follows the transistors within 0.0023 dB at tt and 0.017 dB at ss_hot, within the
0.02 dB aimed at for ss_hot (`doc/design_notes.md`, "Model against the transistors at the slow corners").
The DNL is worst at the coarse boundaries (codes 64, 128, 192), where the fine stage's last step
and the coarse stage's mismatch meet. `doc/linearity.md` lists the model's gain, step and DNL at
every code and corner with nominal capacitors.

At ss_cold the gain rows' first two samples still carry the start-up after the supply ramp: in a
longer run the gain at code 255 settles 0.022 dB below the figure that the row reads, so the
0.018 dB above overstates the settled error (`doc/design_notes.md`, "Core decks read the start-up
at the slow corners").

### The drawn coarse array

`signoff run signoff/coarse_array.toml` in the same CI run: DRC clean in the kit's KLayout deck,
LVS match against `circuit/coarse_array.spice`, capacitance extraction, and the pair-ratio row
above. The cell is 16170 um2 and its extracted wiring capacitance is 957.7 fF (figure
`coarse_array.wiring_fF`). The P summing node carries 34.4 fF besides its eight 250 fF units,
1.7% of its 2 pF; its largest couplings are 15.2 fF to VSS, 7.7 fF to the four-unit group's
bottom plate, 3.8 fF to the two-unit group's and 2.8 fF to the N summing node (`python3
scripts/parasitics.py build/extracted/coarse_array.spice --cell coarse_array --net SP` after
`signoff extract signoff/coarse_array.toml coarse_array`).

### The drawn fine array

`signoff run signoff/fine_array.toml` in the same CI run: DRC clean in the kit's KLayout deck,
LVS match, capacitance extraction, and the bit-ratio row above, unmet. The cell is 32386 um2
and its
extracted wiring capacitance is 3000 fF (figure `fine_array.wiring_fF`). Each summing node
carries 105.0 fF besides its 255 units, 8.65% of Ca (192 units of 6.32 fF, 1213 fF) at tt
(`signoff sim signoff/doolga.toml blk_fine_array_load --corner tt`). The layouts and their
figures are described in `doc/datasheet.md`.

### What CI costs

The CI run above took 22 minutes of wall time on 8 cores, and its bench-minutes table, which
sums the time of each ngspice run while eight run at once, came to 138.7 CPU minutes: model 28.4
(its whole-circuit run on the macro, 10 us at each corner, and its block decks), wakeup 23.2
(four corners and the two rail cases), settling 14.2, function 12.9 (with its fault rerun), gain
12.6 (with the 5 mismatch samples), pd 11.7, gain_step 11.5, dnl 9.1 (40 mismatch samples and the
nominal row), thd 3.8, and 11.3 for power, noise, stability, startup, the array ratio benches,
fine_draws, flow and the logic benches.

This machine is slower than the one whose CI run of commit 16b0c94 read 181.0 CPU minutes in 32
minutes. `.ci/run` of that commit in a fresh clone here, with nothing else running, read 198.2 CPU
minutes in 34 minutes. That run stopped at a planted fault whose build failed on the kit's
temporary file (a failure that later commits fixed), so the fine array's configuration, with its
ratio bench of 3.8 CPU minutes in the other run, was not run. An earlier run of it read 255.4 in
41 minutes, but two single-thread benches of the project ran beside it, and each bench of that
run read up to 1.7 times its figure in the quiet one (dnl), so it is not used. Against 198.2 the bound
is 0.6 x 198.2 = 119 CPU minutes (about 121 with the ratio bench), and the table of 138.7 is 0.70 of
it: the CPU bound is not met, and the item stands in `signoff/pending`. The wall time is within
the 30 minutes.

On a 2-core machine of this speed the runs would take about 138.7 / 2 = 69 minutes, plus a few
minutes of layout, flow, extraction and tests, within CI's 120 minutes. On a machine of the
slowest speed seen, on which 16b0c94's table read 347.6, the same share gives about
347.6 x 0.70 / 2 = 122 minutes plus layout, flow and tests, which would not finish.

## Use

You need the `signoff` command (the project's sign-off tool, installed on the design machines),
ngspice 45, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, the kit's stock OpenROAD flow under
`$FLOW_HOME` (with Yosys and OpenROAD), Icarus Verilog, GNU make and Python 3 with NumPy and
pytest. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF
OPEN has failures that all stand in `signoff/pending`. The layout script needs gdstk, which
`.ci/run` installs with NumPy and pytest into `build/venv`; to do the same by hand:

```
python3 -m venv build/venv && build/venv/bin/pip install numpy pytest gdstk
```

Simulate the whole circuit at the typical corner and print its table:

```
make typical
```

It draws both arrays, takes the control logic through the kit's stock OpenROAD flow, and
runs every bench that has a row at tt on 8 cores (`JOBS=8`). In a fresh clone it took 9
minutes of wall time and 46 CPU minutes on 8 cores.

Run every check, which is the test command that CI runs:

```
make check
```

`make check` draws both arrays (`make layout`), routes the control logic (`make logic`), runs
`signoff run` on each configuration in `signoff/` over the corners tt, ss_hot, ss_cold and
ff_hot, and then the project's own tests with pytest. `.ci/run` prints the CPU minutes of each
bench.

Each block also has decks of its own under `benches/blocks/`, listed in `signoff/doolga.toml`
with names that start with `blk_`. No row uses them, so `signoff run` skips them. Run one at
one corner with, for example:

```
signoff sim signoff/doolga.toml blk_opamp_gain --corner ss_hot
```

`make crossings` runs each block's shortest bench once at seven corners outside the locked four
(ff 85 C 1.08 V; ff 0 C 1.32 V; ss 0 C and 85 C at 1.08 V and ff 85 C 1.32 V with the passives
at the opposite extreme; tt with either passive extreme) and rewrites `doc/crossings.md`. It is
not part of CI and takes about 30 minutes on 4 cores.

`make gmid` rewrites the gm/ID tables in `doc/gmid/` from the kit's models.

`make logic` runs `flow/flow.py`, which takes `rtl/doolga_ctrl.sv` through the stock flow under
`$FLOW_HOME` with its slow and fast corners, and then `scripts/logic_netlist.py`, which turns
the routed netlist into `build/logic/doolga_ctrl.spice` of the kit's standard cells, with the
flow's routed wire capacitance on each net (`--spef`). The function, pd, power and wakeup
benches and the model bench's whole-circuit run simulate the macro top `circuit/doolga.spice`
with that netlist, starting from the power-down operating point. `python3 scripts/logic_bench.py` runs both Icarus benches of the logic on its own.

`make linearity` runs the model at all 256 codes at the four corners and rewrites
`doc/linearity.md` (about a minute on 4 cores). It is not part of CI.

The two arrays are the drawn cells. `make layout` writes `build/gds/fine_array.gds` and
`build/gds/coarse_array.gds`: `layout/pcells.py` makes the kit's MOS, tap and MIM PCells in
KLayout, and `layout/fine_array.py` and `layout/coarse_array.py` place and wire them with gdstk.
`signoff run signoff/fine_array.toml` and `signoff run signoff/coarse_array.toml` check each
cell's DRC, LVS, extraction and ratio row, and `signoff extract signoff/fine_array.toml
fine_array` runs the match alone in seconds and writes `build/extracted/fine_array.spice`, which
`scripts/parasitics.py` reads. `klayout -zz -r layout/array_png.py` redraws both layout plots
in `doc/plots/`, and `build/venv/bin/python3 scripts/plot_results.py` the
datasheet's other plots from CI's run folder `build/signoff/doolga` and from `make linearity`
(it needs matplotlib in `build/venv`). `python3 scripts/datasheet_table.py` rewrites the
datasheet's results table from the same run.

## Files

| Path | Contents |
|---|---|
| `circuit/` | One block a file, hand-written SPICE. `doolga_core.spice` is the analog top and `doolga.spice` the macro with the logic |
| `rtl/` | Control logic, synthesisable SystemVerilog |
| `flow/` | Stock OpenROAD flow script, settings and constraints of the logic |
| `model/` | Real-number SystemVerilog model of the macro |
| `benches/` | ngspice testbenches, one for each row of the specification; `benches/logic/` holds the Icarus benches and `benches/model/` the model's own deck and testbench |
| `scripts/` | Waveform measurements, the crossing record, the wiring report, plots and the gm/ID table |
| `layout/` | Layout scripts of the fine and coarse arrays |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes, crossing record, plots and gm/ID tables |
| `tests/` | Tests of the scripts, their inputs (`tests/cases/`) and the planted faults |
