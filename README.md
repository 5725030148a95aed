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
          +->| coarse_stage    |->| fine_array       |-->| next     |  OUTP/OUTN
INN --1k--+  | 8 units / side  |  | Ca 192u, Cx 63u  |   | stage    |
             | opamp_coarse    |  | opamp_fine       |   | 1 pF     |
             +-------^---------+  +--------^---------+   +----------+
                     | p1 p1a p2 p2a        | G[5:0]
CLK --> clkgen ------+----------------------+
PD  --> bias (beta multiplier, start-up, VCMI, cascode bias), clkgen gate
PRE --> CMFB preset in both op-amps
G[7:6] --> coarse_stage (latched in p1), G[5:0] --> fine_array (latched in p1, then p2)
```

CLK high is phase p1 and CLK low is phase p2. The coarse stage samples the input in p1 and
amplifies in p2. The fine stage samples the coarse output in p2 and amplifies in p1, so the
output is valid at the end of p1, one clock period after the input was taken.

Nominal gain is G(code) = 20 log10(2^c (192+f)/(192-f)) dB with c = code div 64 and
f = code mod 64.

## Results

Every figure below is from the schematic (transistors with estimated wire and plate loads), from
one `signoff run signoff/doolga.toml` over the four locked corners (tt 1.2 V 27 C; ss_hot
1.08 V 85 C; ss_cold 1.08 V 0 C; ff_hot 1.32 V 85 C) made before the fine array was drawn. The
worst corner is given. Every whole-circuit row now simulates the extracted fine array, whose
own figures are in `doc/datasheet.md`. On it, `function` at tt gives -0.011 dB and `gain` at
code 255 and ss_cold gives -0.030 dB (`signoff sim`, extracted array).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain error at codes 0, 64, 128, 255 | within 0.2 dB | -0.030 dB | ss_hot, code 255 |
| Gain step across each coarse boundary | at least 0 dB | 0.091 dB | ss_cold, 191 to 192 |
| Whole circuit at code 160, gain error | within 0.2 dB | -0.016 dB | ss_hot |
| Settling to 0.05% of 0.8 Vpp, code 255 | at most 240 ns | 230 ns | ss_cold (coarse stage) |
| Input-referred noise, code 255, 85 C (estimate) | at most 120 uV | 114 uV | ff_hot |
| Active power at 2 MS/s | at most 800 uW | 401 uW | tt |
| Power-down current from VDDA, VDDD and VCM, clock running | at most 2 uA | 2.10 uA (pending) | ff_hot, code 255 |
| Wake-up to 0.1% after PD release | at most 5 us | 2.75 us | every corner |
| THD at 0.8 Vpp, code 255 (stretch) | at most -66 dBc | -105 dBc | tt |
| Coarse op-amp phase margin, differential | at least 60 deg | 67.0 deg | tt |
| Fine op-amp phase margin, differential | at least 60 deg | 75.5 deg | ff_hot |
| Coarse op-amp common-mode phase margin, both phases | at least 45 deg | 71.5 deg | ss_cold |
| Fine op-amp common-mode phase margin, both phases | at least 45 deg | 65.6 deg | ss_cold |
| Bias start-up from supply ramp or PD release | at most 2 us | 0.84 us | ss_hot |
| Bias reference current after start-up | at least 2 uA | 7.6 uA | ss_cold |
| Word changed every sample (project row) | within 0.2 dB | 0.029 dB | ss_hot |
| Wake-up with the outputs held at either rail (project row) | at most 5 us | 2.75 us | ss_cold |
| Fine-step DNL with mismatch (model) | within 0.75 LSB | not built | |
| Model against transistors | within 0.05 dB | not built | |
| Control logic bench, reset and flow | | not built | |

The wake-up figure is read once a period, so it has a resolution of 0.5 us. The noise figure is
an estimate: ngspice has no periodic noise analysis, so the deck adds the sampled kT/C of both
input capacitor sets to the integrated `.noise` output of each op-amp in its hold phase, held
in that phase with DC gate levels.

The power-down figure is the larger of codes 255 and 0, and counts VDDA, VDDD and the current
into the VCM pin. Its row and the rail wake-up row are from `signoff sim` runs of the `pd` and
`wakeup` benches (schematic), made after the clock generator and the coarse stage were changed.
At ff_hot the pins draw 0.36, 0.79 and 0.96 uA. The VCM share flows through the op-amps'
preset switches, which are still closed in power-down, so the row stands in `signoff/pending`.

## Use

You need the `signoff` command (the project's sign-off tool, installed on the design machines),
ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with NumPy and pytest.
Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
failures that all stand in `signoff/pending`.

Simulate the whole circuit at the typical corner and print its table:

```
make typical
```

Run every check, which is the test command that CI runs:

```
make check
```

`make check` runs `signoff run` on each configuration in `signoff/`, over the corners tt,
ss_hot, ss_cold and ff_hot, and then the project's own tests with pytest. It takes about 20
minutes on 8 cores, and `.ci/run` prints the CPU minutes of each bench.

Each block also has decks of its own under `benches/blocks/`, listed in `signoff/doolga.toml`
with names that start with `blk_`. No row uses them, so `signoff run` skips them. Run one at
one corner with, for example:

```
signoff sim signoff/doolga.toml blk_opamp_gain --corner ss_hot
```

`make gmid` rewrites the gm/ID tables in `doc/gmid/` from the kit's models.

The fine array is the one drawn cell. `make layout` writes `build/gds/fine_array.gds`:
`layout/pcells.py` makes the kit's MOS, tap and MIM PCells in KLayout, and `layout/fine_array.py`
places and wires them with gdstk, which `.ci/run` installs into `build/venv`. `make check` builds
the GDS first. `signoff run signoff/fine_array.toml` checks its DRC, LVS, extraction and charge
ratio, and `signoff extract signoff/fine_array.toml fine_array` runs the match alone in seconds.
`klayout -zz -r layout/fine_array_png.py` redraws `doc/plots/fine_array_layout.png`.

## Files

| Path | Contents |
|---|---|
| `circuit/` | One block a file, hand-written SPICE. `doolga_core.spice` is the analog top |
| `benches/` | ngspice testbenches, one for each row of the specification |
| `scripts/` | Waveform measurements and the gm/ID table |
| `layout/` | Layout scripts of the fine array |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes and gm/ID tables |
| `tests/` | Tests of the measurement scripts, and the planted faults |
