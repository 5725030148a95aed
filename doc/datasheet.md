# Doolga datasheet

Doolga is a fully differential switched-capacitor PGA hard macro for IHP SG13G2. It gives 0 to
23.98 dB in 256 dB-linear steps at 2 MS/s from a 1.08 to 1.32 V supply over 0 to 85 C, and is
meant for the optical pulse channel of a wearable monitor, where it is powered down between LED
pulses. A coarse flip-around stage gives 0, 6, 12 or 18 dB, and a fine stage with negative
feedback through Ca and positive feedback through the binary array Cx gives
G = (Ca+Cx)/(Ca-Cx), which spans 0 to 6 dB in 64 near-equal dB steps. The nominal gain of code
N is 20 log10(2^c (192+f)/(192-f)) dB with c = N div 64 and f = N mod 64.

```
                    +-------------------------------------------------------+
 GAIN[7:0] -------->|  doolga_ctrl (kit standard cells, stock OpenROAD flow) |---> READY
 PD, RST_N -------->|  word register, PD synchroniser, preset and ready count |
 CLK ------+------->|  clock gated with sg13g2_lgcp_1 in power-down           |
           |        +------+-----------------+-------------------------------+
           |               | g_core[7:0]     | pd_core, pre_core
           |        +------v-----------------v-------------------------------+
           +------->|  doolga_core                                           |
 INP, INN --------->|  bias, clkgen, coarse_control, coarse_array (drawn)    |---> OUTP, OUTN
 VCM -------------->|  + opamp_coarse, fine_control, fine_array (drawn)      |
                    |  + opamp_fine                                          |
                    +--------------------------------------------------------+
```

You drive CLK, the gain word and PD from the system's clock domain and read OUTP and OUTN with
a sampling stage at the end of each CLK high phase. The logic registers the word, so the core
always sees a word that changed just after a CLK rising edge, and it times the power-down exit.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | logic, clock generator and switch drivers, equal to VDDA |
| VSS | supply | ground |
| INP, INN | in | differential input, common mode VDDA/2, from about 1 kOhm per side |
| VCM | in | output common-mode reference, VDDA/2, from the system's buffer |
| CLK | in | 2 MHz clock, 50% duty. High is p1 (coarse stage samples, fine stage amplifies) |
| PD | in | power-down, active high, asynchronous assertion |
| RST_N | in | reset, active low, clears the word register and the power-down synchroniser |
| GAIN7 to GAIN0 | in | gain word, changed by the system at the CLK falling edge |
| OUTP, OUTN | out | differential output, valid at the end of p1, drives 1 pF per side |
| READY | out | high once the output meets 0.1% after a power-down release |

The analog core has the same analog pins. Inside the macro its digital pins are driven by the
logic, and a user of the core alone must drive them in the same way.

| Core pin | Driven by the logic | Function |
|---|---|---|
| G7 to G0 | g_core[7:0] | word, registered at the CLK rising edge |
| PD | pd_core | power-down of bias, clock generator and switch drivers |
| PRE | pre_core | CMFB preset of both op-amps, high in power-down and for 4 periods after release |

## Timing

```
CLK        __/""\__/""\__/""\__/""\__/""\__/""\__/""\__/""\__/""\__/""\__/""\__/""\
GAIN       =====X=====X=====X=====X=====X=====X=====X=====X=====X=====X=====X=====X
PD         """""""""\______________________________________________________________
pd_core    """"""""""""""""""""\___________________________________________________
pre_core   """"""""""""""""""""""""""""""""""""""""""""\___________________________
READY      ______________________________________________________________/"""""""""
OUTP-OUTN  sample k taken at a CLK fall, valid at the next CLK fall
```

| Parameter | Value |
|---|---|
| Word setup | the word registered at a CLK rising edge sets the gain of the sample taken at the next falling edge |
| Latency | the input taken at a CLK falling edge is at the output before the next falling edge |
| PD assertion | the core powers down at once and READY falls |
| PD release | pd_core falls at the second CLK rising edge after PD falls |
| Preset | pre_core stays high for 4 CLK periods after pd_core falls |
| Ready | READY rises 7 CLK periods after pd_core falls |
| Reset | RST_N low clears the word to 0 and holds the macro in power-down |

The word passes latches inside the core: G[7:6] a latch transparent in p1, and G[5:0] one
transparent in p1 and then one transparent in p2, so the word must settle while CLK is high.
The logic's register meets this at every corner, which the flow's timing shows
(`flow_slack_slow` and `flow_slack_fast` rows). While PD is high the CLK may keep running. The
logic then gates its own clock, and the core's clock generator stops.

## Operating conditions

| Condition | Value |
|---|---|
| Supply, VDDA = VDDD | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| Clock | 2 MHz, 50% duty |
| Input | differential, common mode VDDA/2, at most 0.8 Vpp divided by the gain |
| Output load | 1 pF per side, sampled in p1 and reset to VCM in p2 |
| Signoff corners | tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold 1.08 V 0 C, ff_hot 1.32 V 85 C |

## Results

Every row of the specification and of the project is listed below with its worst figure, where
it was found and the netlist that gave it: "extracted arrays" means the whole circuit with the
fine and coarse arrays from their Magic extractions and every other block on its schematic,
"extracted array" a row on one drawn array alone, "schematic" a block deck, and "model" the
real-number model with its parameters from block simulations of the same corner and sample.
The figures are from one `.ci/run` in a fresh clone with an empty HOME (commit ff82a33), whose
run folders the table's generator read.

<!-- results table: begin -->
<!-- Generated by python3 scripts/datasheet_table.py from a run's spec/values.csv and report.json; rerun it rather than editing. -->

Figures from `signoff run signoff/coarse_array.toml` (signoff 1.6c, SIGNOFF PASS) in `build/signoff/coarse_array` and `signoff run signoff/doolga.toml` (signoff 1.6c, SIGNOFF PASS) in `build/signoff/doolga` and `signoff run signoff/fine_array.toml` (signoff 1.6c, SIGNOFF OPEN) in `build/signoff/fine_array`.

| Row | Description | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| `gain_pair_ratio` | adjacent coarse gains 2/1, 4/2 and 8/4 on the differential charge, minus 2, relative, worst pair (extracted array) | within ±0.1 % | 0.009791 % | ff_hot | extracted array | met |
| `gain_error` | gain minus nominal at codes 0, 64, 128, 255 (transistors, extracted core) | within ±0.2 dB | 0.01854 dB | ss_cold, code 255 | extracted arrays | met |
| `gain_monotonic` | gain step from code-1 to code across each coarse boundary (transistors, extracted core) | at least 0 dB | 0.07377 dB | ss_cold, code 192 | extracted arrays | met |
| `dnl` | largest \|DNL\| of the fine step over all 256 codes, with capacitor mismatch (model) | at most 0.75 LSB | 0.1181 LSB | ss_cold, sample 9 | model | met |
| `settling` | settling to 0.05% of a 0.8 Vpp differential output step at code 255 (transistors, extracted core) | at most 240 ns | 196.3 ns | ss_cold | extracted arrays | met |
| `noise` | input-referred noise at code 255, estimate from .noise plus sampled kTC terms (schematic estimate) | at most 120 uV | 91.66 uV | ff_hot, 85 C | extracted arrays, estimate | met |
| `thd` | THD at 0.8 Vpp differential output, code 255 (transistors) | at most -66 dBc | -92.19 dBc | tt | extracted arrays | stretch, met |
| `power` | active power from both supplies at 2 MS/s (transistors) | at most 800 uW | 487.8 uW | tt | extracted arrays | met |
| `pd_current` | power-down current drawn from VDDA, VDDD and the VCM pin together, clock running (transistors) | at most 2 uA | 1.487 uA | ff_hot | extracted arrays | met |
| `wakeup` | time from power-down release until the output stays within 0.1% of final, constant input (transistors) | at most 5 us | 3.748 us | tt | extracted arrays | met |
| `function_typical` | whole circuit at code 160, least-squares gain minus nominal (transistors) | within ±0.2 dB | 0.001247 dB | tt | extracted arrays | met |
| `function` | whole circuit at code 160, least-squares gain minus nominal, every corner (transistors) | within ±0.2 dB | -0.003674 dB | ss_hot | extracted arrays | met |
| `stability_coarse` | coarse op-amp differential loop phase margin at its largest feedback factor (transistors) | at least 60 deg | 74.22 deg | tt | schematic | met |
| `stability_fine` | fine op-amp differential loop phase margin at its largest feedback factor (transistors) | at least 60 deg | 81.26 deg | ff_hot | schematic | met |
| `stability_cm_coarse` | coarse op-amp common-mode loop phase margin (transistors) | at least 45 deg | 76.65 deg | ss_cold | schematic | met |
| `stability_cm_fine` | fine op-amp common-mode loop phase margin (transistors) | at least 45 deg | 78.79 deg | ss_cold | schematic | met |
| `bias_startup` | bias start-up time from a supply ramp and from power-down release, worst of the two (transistors) | at most 2 us | 0.8377 us | ss_hot | schematic | met |
| `bias_running` | bias reference current after start-up, least of the two starts (transistors) | at least 2 uA | 7.638 uA | ss_cold | schematic | met |
| `model_agreement` | largest \|model - transistor\| settled gain over the tested codes (model against transistors) | at most 0.05 dB | 0.01713 dB | ss_hot | model against transistors | met |
| `logic_bench` | self-checking logic bench around the model: failed checks | at most 0 | 0 | tt | RTL and model in Icarus | met |
| `logic_reset` | outputs unknown after reset | at most 0 | 0 | tt | RTL and model in Icarus | met |
| `flow_violations` | routing DRC and antenna violations of the routed logic | at most 0 | 0 | tt | routed logic | met |
| `flow_slack_slow` | worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | 0.3678 ns | tt | routed logic | met |
| `flow_slack_fast` | worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | 0.097 ns | tt | routed logic | met |
| `code_change` | gain word changed every sample through codes 0, 64, 128, 191, 192 and 255 and back, crossing 191/192 and 255/192 both ways, each word 0.2 ns after CLK rises: worst \|gain - nominal of its own code\| over the twelve samples of the model bench's whole-circuit run (transistors) | at most 0.2 dB | 0.02563 dB | ss_hot | model against transistors | met |
| `gain_mismatch` | gain minus nominal at code 255 (every Cx bit and the largest coarse gain) with mismatch, 5 fixed-seed samples, every sample (transistors) | within ±0.2 dB | -0.01024 dB | tt, code 255, sample 1 | extracted arrays | met |
| `fine_unit_draws` | spread (sigma over mean) of Cx bit 5 over 5 mismatch samples: about 0.0009 when each of its 32 units takes its own draw, 0.005 when they share one | at most 0.0025 | 0.0007603 | tt, sigma/mean of 5 samples | extracted array | met |
| `wakeup_rails` | wake-up with both op-amps' outputs held at VSS (rail 1) or at VDDA (rail 2) until PD is released (transistors) | at most 5 us | 3.748 us | ss_cold, rail 1 | extracted arrays | met |
| `ready_settled` | worst \|output - final\| relative to final over every output read after READY rises, from the power-down state, constant input, in the wakeup row's runs (transistors) | at most 0.1 % | 0.01479 % | ss_cold | extracted arrays | met |
| `ready_settled_rails` | worst \|output - final\| relative to final over every output read after READY rises, with both op-amps' outputs held at VSS (rail 1) or at VDDA (rail 2) until PD is released (transistors) | at most 0.1 % | 0.01621 % | ss_cold, rail 2 | extracted arrays | met |
| `dnl_typical` | largest \|DNL\| of the fine step over all 256 codes, nominal capacitors, typical corner (model) | at most 0.75 LSB | 0.07998 LSB | tt | model | met |
| `bit_ratio` | each Cx bit against Ca (Cx_b/Ca from the held summing nodes' charge, VIN stepped opposite to VIP) minus nominal b/192, worse side (extracted array) | within ±0.2 % | 0.6332 % | ff_hot, code 2 | extracted array | missed, open: the one- and two-unit Cx bits read up to 0.63 percent above nominal against Ca (ff_hot, bit 1) on the extracted array; three recorded attempts in doc/design_notes.md, "Small bits heavier than nominal against Ca" |

| Configuration | Check | Status | Items passed | Not passed |
|---|---|---|---|---|
| coarse_array | lock | pass | 2 of 2 |  |
| coarse_array | drc | pass | 1 of 1 |  |
| coarse_array | lvs | pass | 1 of 1 |  |
| coarse_array | pex | pass | 1 of 1 |  |
| coarse_array | lef | n/a | 0 of 0 |  |
| coarse_array | spec | pass | 2 of 2 |  |
| coarse_array | rebuilt | n/a | 0 of 0 |  |
| coarse_array | goals | n/a | 0 of 0 |  |
| coarse_array | faults | n/a | 0 of 0 |  |
| doolga | lock | pass | 2 of 2 |  |
| doolga | logic | n/a | 0 of 0 |  |
| doolga | liberty | n/a | 0 of 0 |  |
| doolga | arcs | n/a | 0 of 0 |  |
| doolga | reference | n/a | 0 of 0 |  |
| doolga | spec | pass | 29 of 29 |  |
| doolga | rebuilt | n/a | 0 of 0 |  |
| doolga | goals | n/a | 0 of 0 |  |
| doolga | faults | pass | 3 of 3 |  |
| fine_array | lock | pass | 2 of 2 |  |
| fine_array | drc | pass | 1 of 1 |  |
| fine_array | lvs | pass | 1 of 1 |  |
| fine_array | pex | pass | 1 of 1 |  |
| fine_array | lef | n/a | 0 of 0 |  |
| fine_array | spec | open | 1 of 2 | bit_ratio (open) |
| fine_array | rebuilt | n/a | 0 of 0 |  |
| fine_array | goals | n/a | 0 of 0 |  |
| fine_array | faults | pass | 1 of 1 |  |
<!-- results table: end -->

### Output offset

The differential output offset comes from op-amp and switch mismatch, and the gain rows print
it with each fit. The nominal offset is under 0.1 mV. With mismatch, five fixed-seed samples at
tt gave the figures below (transistors, extracted arrays). The offset is untrimmed, and a later
version adds an offset-cancelling black-level loop.

| Code | Offset of each sample | Spread (sigma) | Run |
|---|---|---|---|
| 0 | -2.5, -3.1, +2.7, -6.4, -4.2 mV | 3.4 mV | `signoff sim signoff/doolga.toml gain --corner tt --at code=0`, outside CI |
| 255 | -24.1, +9.2, +16.9, -14.9, -2.1 mV | 16.8 mV | the `gain_mismatch` row's samples in `.ci/run` |

## Model

model/doolga_model.sv is a real-number SystemVerilog model of the macro's core for Icarus. Each
stage is a charge transfer with its own capacitors, side by side, and each op-amp has its
incremental gain at nine output levels from -0.4 to 0.4 V, its offset, its loop time constant,
its slew rate and its output swing. PD and PRE hold the outputs at VCM, and the op-amps work
only once the bias has started and the preset has run. The model bench and the DNL bench take
every parameter from block simulations of the same corner and sample:

| Parameter | Block run |
|---|---|
| Ca, Cx bits, wiring and summing node of the fine array, each side | `.ac` transcapacitances of the extracted array in each phase |
| Coarse groups one, spare, two and four and the summing node, each side | `.ac` transcapacitances of the extracted coarse array with coarse_control in p2 at codes 3, 2, 1 and 0, each the own summing node's charge less the other's |
| Op-amp gain, offset and swing | servoed DC sweep of each op-amp in its hold phase (`benches/model/opamps.sp`) |
| Op-amp input capacitance on each summing node, and VCMI | `.ac` and operating point of the same deck |
| Op-amp time constant | loop-gain crossover of each op-amp on the extracted arrays at its largest gain (coarse at code 3 with the fine array sampling, fine at code 63 with the next stage's 1 pF) |
| Op-amp slew rate | output current at full input imbalance over the load that the model's capacitors give |
| Bias start-up after PD | `benches/startup.sp` (model bench only) |

`scripts/model_bench.py` runs them, writes the parameters as defparams into the run folder
(`model_params.svh`), and compares the model with one whole-circuit run that steps the word
through codes 0, 64, 128, 191, 192 and 255 at a positive input and back at a negative one, on
the macro with the routed logic and after two warm-up samples that are not compared. The
gain of each code is the output difference over the input difference, so offsets cancel. The
model leaves out charge injection and the switches' on-resistance, and its summing-node
capacitance is the simulated total less the other terms, so the model's total equals the
circuit's. `make linearity` sweeps all 256 codes on the model at each corner into
doc/linearity.md.

## Block figures

Order in each cell: tt / ss_hot / ss_cold / ff_hot.

| Block | Figure | Value | Deck |
|---|---|---|---|
| opamp_coarse | DC gain, lowest over +-0.2 V per side | 79.6 / 73.0 / 79.1 / 78.2 dB | `benches/blocks/opamp_gain.sp` |
| opamp_coarse | input gm | 1.79 / 1.59 / 1.58 / 2.06 mS | `benches/blocks/opamp_power.sp` |
| opamp_coarse | supply current | 279 / 282 / 210 / 404 uA | `benches/blocks/opamp_power.sp` |
| opamp_coarse | unity-gain frequency, c = 0 loop | 72.5 / 62.9 / 72.1 / 73.4 MHz | `benches/stability.sp` |
| opamp_fine | DC gain, lowest over +-0.2 V per side | 78.0 / 65.5 / 77.9 / 75.9 dB | `benches/blocks/opamp_gain.sp` |
| opamp_fine | input gm | 0.43 / 0.38 / 0.38 / 0.50 mS | `benches/blocks/opamp_power.sp` |
| opamp_fine | supply current | 69 / 69 / 51 / 100 uA | `benches/blocks/opamp_power.sp` |
| bias | supply current | 41 / 41 / 31 / 59 uA | `benches/blocks/opamp_power.sp` |
| bias | VCMI | 0.46 / 0.29 / 0.34 / 0.54 V | `benches/blocks/opamp_power.sp` |
| both op-amps | tail PMOS VSD | 0.27 / 0.29 / 0.21 / 0.39 V | `benches/stability.sp` |
| fine_control | slowest gate edge, 10 to 90%, Ca and bit 5, extracted array as load | 0.75 / 1.09 / 0.98 / 0.58 ns | `benches/blocks/fine_control.sp` |
| fine_control | VDDD current in power-down, clock stopped | 0.004 / 0.004 / 0.001 / 0.12 uA | `benches/blocks/fine_control.sp` |
| clkgen | non-overlap of p1 and p2, least | 1.69 / 1.88 / 1.89 / 1.76 ns | `benches/blocks/clkgen_tran.sp` |
| clkgen | non-overlap of p1 and p2, greatest | 2.37 / 2.75 / 2.78 / 2.40 ns | `benches/blocks/clkgen_tran.sp` |
| clkgen | lead of p1a and p2a | 0.64 / 0.81 / 0.84 / 0.60 ns | `benches/blocks/clkgen_tran.sp` |
| clkgen | slowest edge, 10 to 90% | 0.22 / 0.34 / 0.32 / 0.17 ns | `benches/blocks/clkgen_tran.sp` |
| clkgen | supply current at 2 MHz | 13.1 / 12.1 / 12.1 / 15.1 uA | `benches/blocks/clkgen_tran.sp` |
| clkgen | supply current in power-down, CLK running | 0.016 / 0.014 / 0.004 / 0.34 uA | `benches/blocks/clkgen_tran.sp` |

The op-amps are PMOS-input folded cascodes whose NMOS and PMOS cascodes are gain-boosted,
because sg13_lv_nmos has an intrinsic gain of only 20 to 30 near VDS = 0.2 V (`doc/gmid`).
VCMI tracks the supply and the PMOS threshold so that the op-amp tail keeps at least 0.2 V.

## Fine array layout

![Fine array layout](plots/fine_array_layout.png)

The figures in this section are from the fine array's extraction. Its 510 unit MIMs stand in
15 rows. P fills the left 17 columns and N the right 17, with a column of dummies between the
halves and a ring of dummies around them, both plates of every dummy on VSS. Each half is
common-centroid about its own centre unit, which is bit 0, so a linear gradient cancels in each
side's Cx/Ca. The top plates join through a TopMetal1 strip over each column, which covers both
bottom-plate rims of every unit (the dummy rows stand 0.7 um further out to leave room), and
one TopMetal2 bus for each half. No Cx unit sits in the rows that a TopMetal2 bus crosses, so
every unit of a bit sees the same summing-node metal. The bottom plates run on Metal4 tracks to
Metal3 buses, the Cx tracks beside the strip and the Ca tracks under it. The Ca switches stand
in two rows below the array and the Cx switches in two rows above it, with fingers of 7.2 um
(NMOS) and 14.4 um (PMOS) for Ca and 4.8 um and 9.6 um for the bits at most, so that the
extracted netlist holds few devices (150) and stays quick to simulate. Every
track and bus ends at its last landing.

| Figure | Value | Run |
|---|---|---|
| area | 32386 um2 | `signoff run signoff/fine_array.toml` |
| wiring capacitance, whole cell | 3000 fF | same run |
| summing node to its own Cx and Ca bottom plates, per unit | 0.31 to 0.36 fF | `scripts/parasitics.py` on the same extraction |
| Cx bit against Ca minus nominal b/192, bits 0 to 5 | -0.14% (bit 2, ff_hot) to +0.63% (bit 1, ff_hot), charges at 10 kHz | same run, four corners; unmet, in `signoff/pending` |

The bit-ratio bench holds the summing nodes at VCMI, drives VIP and VIN in opposite directions
in the sampling state and VOP and VON in the hold state, takes the charges as transcapacitances
at 10 kHz and compares (Qsample - Qhold)/(Qsample + Qhold) with b/192. The one- and two-unit bits
read up to 0.63% heavy, about 0.04 fF on one unit, which moves a fine step by less than 0.01 LSB
but misses the row's 0.2%.

## Coarse array layout

![Coarse array layout](plots/coarse_array_layout.png)

The coarse array is the second drawn cell: the 16 unit MIMs of 250 fF with the sample, flip,
short and reset switches. The units stand in a 4 by 4 core at a 15.9 um pitch inside a ring of
dummies whose plates are tied to VSS. On each side the groups of four and two take
point-symmetric pairs about the side's centroid and the one and spare units form the inner
pair, and N is P turned 180 degrees about the array's centre, so that the gradient term that no
placement of 1, 1, 2 and 4 units can cancel on one side cancels in the differential gain. Every
unit has one Metal4 track the full column height, so each unit of a group sees the same wiring.
The switches stand in one row along the bottom edge, with fingers of at most 6 um (NMOS) and
12 um (PMOS), and the summing-node resets above the array. The group bottom-plate nets are
labelled, so the extraction keeps their names (`xca.two_p` and so on).

| Figure | Value | Run |
|---|---|---|
| area | 16170 um2 | `signoff run signoff/coarse_array.toml` in `.ci/run` |
| wiring capacitance, whole cell | 958 fF | same run |
| summing-node parasitic, each side | 34.4 fF, 1.7% of the 2 pF | `scripts/parasitics.py` on `signoff extract signoff/coarse_array.toml coarse_array` (VSS 15.2, four 7.7, two 3.8 and SN 2.8 fF) |
| adjacent coarse gains 2/1, 4/2 and 8/4 minus 2, worst pair | 0.0098% (ff_hot) | `signoff run signoff/coarse_array.toml` in `.ci/run`, four corners |

## DNL budget

The fine-step DNL is held to 0.75 LSB. The terms below are worst-case estimates from the plan's
analysis, except the coarse pair ratio, which is the extracted figure above.

| Term | DNL |
|---|---|
| nominal step at a coarse boundary | +0.08 LSB |
| finite coarse op-amp gain at 66 dB, step from 191 to 192 | 0.20 LSB |
| systematic Cx/Ca error of 0.2% | 0.15 LSB |
| coarse unit mismatch, 3 sigma | 0.14 LSB |
| coarse gain pair ratio, 0.37 LSB per 0.2% (0.0098% extracted, 0.1% allowed) | 0.02 LSB (0.19 LSB at the row's limit) |
| sum | 0.59 LSB |

## Plots

Each plot is redrawn by `build/venv/bin/python3 scripts/plot_results.py` from the CI run folder
`build/signoff/doolga` and from `make linearity`, and says so in its footer.

![Gain against code](plots/gain_code.png)

![DNL](plots/dnl.png)

![Settling at code 255, ss_cold](plots/settling_ss_cold.png)

![Wake-up at code 255, ss_cold](plots/wakeup_ss_cold.png)

![Noise at code 255, ff_hot](plots/noise_ff_hot.png)

The layout pictures are drawn by `klayout -zz -r layout/array_png.py` (see "Fine array layout"
and "Coarse array layout" above).
