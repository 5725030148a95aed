# Doolga datasheet

Doolga is a fully differential switched-capacitor PGA for IHP SG13G2. It gives 0 to 23.98 dB in
256 dB-linear steps at 2 MS/s from a 1.08 to 1.32 V supply over 0 to 85 C. The whole-circuit
results are in the README. This sheet gives the pins, the operating conditions and the figures
of each block. Every figure here is from the schematic (transistors with estimated wire and
plate loads), with the deck that made it, except those of the fine array layout, which are
extracted, and fine_control's gate edges and the plots, whose runs simulate the extracted
array. The block figures are from `signoff sim` runs at the four corners after the last
change to each block.

## Pins of the analog core

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | clock generator, code latches and switch drivers, equal to VDDA |
| VSS | supply | ground |
| INP, INN | in | differential input, common mode VDDA/2, from a 1 kOhm source per side |
| VCM | in | output common-mode reference, VDDA/2 |
| CLK | in | 2 MHz clock. High is p1 (coarse samples, fine amplifies) |
| PD | in | power-down, active high. The clock stops inside the core |
| PRE | in | CMFB preset, high in power-down and for 4 periods after release |
| G7 to G0 | in | gain word, presented at the CLK rising edge |
| OUTP, OUTN | out | differential output, valid at the end of p1, drives 1 pF per side |

## Timing

The input taken at a CLK falling edge appears at the output at the next falling edge. The word
on G[7:0] at a CLK rising edge applies to the sample taken at the following falling edge.
G[7:6] pass a latch transparent in p1. G[5:0] pass a latch transparent in p1 and then one
transparent in p2, so the word may settle at any time while CLK is high, with setup time
before the falling edge. The `code_change` row tests words that arrive 0.2 ns and 20 ns after
the rising edge.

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

The fine array is the one drawn cell, and the figures in this section are from its extraction.
Its 510 unit MIMs stand in 15 rows. P fills the left 17 columns and N the right 17, with a
column of dummies between the halves and a ring of dummies around them, both plates of every
dummy on VSS. Each half is common-centroid about its own centre unit, which is bit 0, so a
linear gradient cancels in each side's Cx/Ca. The top plates join through a TopMetal1 strip
over each column and one TopMetal2 bus for each half. The bottom plates run on Metal4 tracks
under the columns to Metal3 buses. The Ca switches stand in two rows below the array and the
Cx switches in two rows above it, the P row nearer the array in each pair. The switches have
fingers of 2.4 um (NMOS) and 4.8 um (PMOS) at most, so that the extracted netlist, which holds
each finger as a device, stays quick to simulate in every whole-circuit row.

| Figure | Value | Run |
|---|---|---|
| area | 25241 um2 | `signoff run signoff/fine_array.toml` in `.ci/run` |
| wiring capacitance, whole cell | 3468 fF | same run |
| charge ratio (Ca+Cx)/(Ca-Cx) minus nominal, codes 1, 32, 63 | -0.108% worst (ss_cold, code 63) | same run, four corners |
| summing-node parasitic, share of Ca | 101.4 fF, 8.35% at tt | `signoff sim signoff/doolga.toml blk_fine_array_load --corner tt` |

The summing-node figure holds both summing nodes with one source and counts everything on them
but the 255 units, including 58 fF from each top-plate strip to its Ca bottom plates. The
charge-ratio bench holds the summing nodes with a source, steps the inputs in the sample phase
and the outputs in opposite directions in the hold phase, and compares the two charges with
(192+f)/(192-f).

## Plots

![Code 160 at tt](plots/function_tt.png)

![Settling at code 255, tt](plots/settling_tt.png)

Both plots are generated by `python3 scripts/plot_results.py` from `signoff sim` runs of the
`function` and `settling` benches at tt.
