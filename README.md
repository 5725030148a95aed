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

RESULTS_TABLE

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
ss_hot, ss_cold and ff_hot, and then the project's own tests with pytest.

## Files

| Path | Contents |
|---|---|
| `circuit/` | One block a file, hand-written SPICE. `doolga_core.spice` is the analog top |
| `benches/` | ngspice testbenches, one for each row of the specification |
| `scripts/` | Waveform measurements, the gm/ID table and netlist generators |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design notes and gm/ID tables |
| `tests/` | Tests of the measurement scripts, and the planted faults |
