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

Every figure below is from one run of `.ci/run` in a fresh clone (`make check`, which runs
`signoff run` on both configurations over the four locked corners: tt 1.2 V 27 C; ss_hot
1.08 V 85 C; ss_cold 1.08 V 0 C; ff_hot 1.32 V 85 C). The worst corner is given. The
whole-circuit rows and the noise row simulate the fine array from the netlist that Magic
extracts from its GDS, with every other block from its schematic (transistors with estimated
wire and plate loads). The function, power, power-down and wake-up rows simulate the macro,
with the control logic as the routed netlist of the kit's standard cells. The op-amp and bias
rows are block decks on the schematic. The model rows run the real-number model with its
parameters from block simulations of the same corner and sample.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Gain error at codes 0, 64, 128, 255 | within 0.2 dB | -0.024 dB | ss_hot, code 255 | extracted array |
| Gain step across each coarse boundary | at least 0 dB | 0.084 dB | ss_cold, 191 to 192 | extracted array |
| Fine-step DNL, 10 mismatch samples | within 0.75 LSB | 0.256 LSB | ff_hot, sample 5, step to 128 | model |
| Whole circuit at code 160, gain error | within 0.2 dB | -0.011 dB | ss_hot | macro, extracted array |
| Settling to 0.05% of 0.8 Vpp, code 255 | at most 240 ns | 197 ns | ss_cold (fine stage) | extracted array |
| Input-referred noise, code 255, 85 C (estimate) | at most 120 uV | 91.6 uV | ff_hot | extracted array |
| Active power at 2 MS/s | at most 800 uW | 488 uW | tt | macro, extracted array |
| Power-down current from VDDA, VDDD and VCM, clock running | at most 2 uA | 1.47 uA | ff_hot, code 255 | macro, extracted array |
| Wake-up to 0.1% after the PD pin's release | at most 5 us | 4.25 us | ss_cold | macro, extracted array |
| THD at 0.8 Vpp, code 255 (stretch) | at most -66 dBc | -91.1 dBc | tt | extracted array |
| Coarse op-amp phase margin, differential | at least 60 deg | 73.0 deg | tt | schematic |
| Fine op-amp phase margin, differential | at least 60 deg | 81.2 deg | ff_hot | schematic |
| Coarse op-amp common-mode phase margin, both phases | at least 45 deg | 77.3 deg | ss_cold | schematic |
| Fine op-amp common-mode phase margin, both phases | at least 45 deg | 78.8 deg | ss_cold | schematic |
| Bias start-up from supply ramp or PD release | at most 2 us | 0.84 us | ss_hot | schematic |
| Bias reference current after start-up | at least 2 uA | 7.6 uA | ss_cold | schematic |
| Model against transistors, codes 0, 64, 128, 191, 192, 255 | within 0.05 dB | 0.028 dB | ss_hot, code 255 | model and extracted array |
| Control logic bench around the model | no failed check | 0 | Icarus | RTL |
| Control logic outputs unknown after reset | none | 0 | Icarus | RTL |
| Routed logic DRC and antenna violations | none | 0 | stock flow | routed logic |
| Routed logic worst slack, slow corner, 5% derate | at least 0 ns | 0.370 ns | hold | routed logic |
| Routed logic worst slack, fast corner, 5% derate | at least 0 ns | 0.098 ns | hold | routed logic |
| Word changed every sample (project row) | within 0.2 dB | 0.047 dB | ss_hot | extracted array |
| Gain error at code 255, 5 mismatch samples (project row) | within 0.2 dB | -0.021 dB | tt, sample 1 | extracted array |
| Spread of Cx bit 5 over 5 mismatch samples (project row) | sigma/mean at most 0.0025 | 0.0014 | tt | extracted array |
| Wake-up with the outputs held at either rail (project row) | at most 5 us | 4.25 us | ss_cold, VDDA | macro, extracted array |
| Fine-step DNL, nominal capacitors (project row) | within 0.75 LSB | 0.126 LSB | tt, step to 64 | model |
| Fine array charge ratio against nominal, codes 1, 32, 63 | within 0.2% | -0.108% | ss_cold, code 63 | extracted array |

Every planted fault was caught in the same run. The Cx hold switches wired to their own side
(in the layout script and the schematic together) moved `function_typical` to -2.93 dB. One
unit of bit 5 moved to Ca on both sides (layout script and schematic) moved `dnl_typical` to
1.55 LSB. The logic's ready decode one state early gave 304 failed checks in `logic_bench`.
One unit of bit 5 wired to bit 4 (in the layout script alone) failed LVS of the fine array.

The wake-up figure is read once a period, so it has a resolution of 0.5 us. It counts from the
PD pin, so it includes the logic's synchroniser, which releases the core at the second CLK
rising edge after the pin falls. The core alone took 3.25 us at ss_cold. The noise figure is
an estimate: ngspice has no periodic noise analysis, so the deck adds the sampled kT/C of both
input capacitor sets to the integrated `.noise` output of each op-amp in its hold phase, held
in that phase with DC gate levels. At ff_hot the terms are 70.3 uV (coarse kT/C), 9.8 uV
(fine kT/C), 56.6 uV (coarse op-amp) and 12.6 uV (fine op-amp).

The power-down figure is the larger of codes 255 and 0, and counts VDDA, VDDD and the current
at the macro's VCM pin, apart from the bench's own load on VCM. At ff_hot and code 255 the
pins draw 0.248, 1.214 and 0.006 uA (0.022 uA from VCM at code 0). Of the VDDD current, about
0.6 uA is the control logic's leakage with its clock gated (`signoff sim signoff/doolga.toml
blk_logic --corner ff_hot` gives 0.60 uA for the logic alone, clock running). Active power at
tt is 488 uW, of which the logic and the other VDDD circuits take 21 uW.

The model follows the transistors within 0.0034 dB at tt and 0.028 dB at ss_hot. At ss_hot and
ss_cold the transistors read about 0.02 dB low at code 0, where the input is largest (0.36 V),
and about 0.01 dB high at codes 64 and 128. The model has no charge injection or switch
nonlinearity, which are the likely cause, but this was not run down. The DNL is worst at the
coarse boundaries (codes 64, 128, 192), where the fine stage's last step and the coarse stage's
mismatch meet. `doc/linearity.md` lists the model's gain, step and DNL at every code and corner
with nominal capacitors.

Settling is slower with the drawn array. On the schematic the same deck gives 157.8 ns at
ss_cold, 144.1 ns at ss_hot, 123.7 ns at tt and 96.7 ns at ff_hot, set by the coarse stage at
every corner (`signoff sim signoff/doolga.toml settling --schematic`). With the extracted array
the fine stage takes 196.8 ns at ss_cold, because the extraction adds 224 fF of wiring on VOP
and 186 fF on VON (`doc/design_notes.md`).

### The drawn fine array

`signoff run signoff/fine_array.toml` in the same CI run: DRC clean in the kit's KLayout deck,
LVS match (592 devices and 51 ports), capacitance extraction, and the charge-ratio row above.
The cell is 25241 um2 and its extracted wiring capacitance is 3468 fF (figure
`fine_array.wiring_fF`). Each summing node carries 101.4 fF besides its 255 units, 8.35% of
Ca (192 units of 6.32 fF, 1213 fF) at tt (`signoff sim signoff/doolga.toml blk_fine_array_load
--corner tt`). Of it 58.5 fF couple to Ca's own bottom plates, 22.7 fF to VSS and the rest to
the Cx bottom plates (`python3 scripts/parasitics.py build/extracted/fine_array.spice --net SP`
after `signoff extract signoff/fine_array.toml fine_array`). The layout and its figures are
described in `doc/datasheet.md`.

### What CI costs

The last CI run took 32 minutes on 8 cores, and its bench-minutes table, which sums the time of
each ngspice run, came to 181.0 CPU minutes: wakeup 39.4 (four corners and the two rail cases,
at reltol 1e-4), function 24.2 (with its fault rerun, on the sparse solver at 1e-4), gain 23.9
(with the 5 mismatch samples), model 23.4, gain_step 17.3, pd 15.8, settling 9.8, dnl 8.4 (40
mismatch samples and the nominal row), thd 6.7, fine_array ratio 3.3, and 8.8 for noise,
stability, startup, power, fine_draws, flow and the logic benches. Both figures are over the
30 minutes and 160 CPU minutes aimed at, and the item stands in `signoff/pending`. The macro
benches, which carry the routed logic, cost the most: at ngspice's default tolerance they
stopped with a timestep too small at one corner or another (`doc/design_notes.md`). On a 2-core
machine the same runs would take about 181 / 2 = 91 minutes, plus a few minutes of layout,
flow, extraction and tests, within CI's 120 minutes.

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
