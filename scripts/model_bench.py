#!/usr/bin/env python3
"""Doolga model against its blocks and the whole circuit, and its DNL."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import doolga_measure as dm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
AC_HZ = 1e5
BITS = 6
PERIOD = 500e-9
FULL_SCALE = 0.36
TESTED_CODES = (0, 64, 128, 191, 192, 255)
GAIN_POINTS = 9
GAIN_SPACING = 0.1
NEXT_STAGE_FF = 1000.0
SWING_GAIN = 10.0


class BenchError(RuntimeError):
    """A simulation or a result that gives no trustworthy figure."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


# ngspice runs

def write_spiceinit(work):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such model library")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def deck_head(title):
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
    ])


def ngspice(work, name, text, echo_failure=True):
    """Run one deck in batch mode and return the figures it echoes.

    A caller that handles the failure itself passes echo_failure=False, and the
    failed lines stay in the deck's log only.
    """
    deck = os.path.join(work, f"{name}.sp")
    log = os.path.join(work, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    progress(f"ngspice {name}.sp")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT, cwd=work)
    with open(log) as handle:
        output = handle.read()
    failed = [line for line in output.splitlines()
              if re.search(r"\berror\b|timestep too small|singular matrix|no convergence", line, re.I)
              and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        if echo_failure:
            sys.stderr.write("\n".join(failed[-10:] or output.splitlines()[-10:]) + "\n")
        raise BenchError(f"{name}.sp failed (log {log})")
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE):
        try:
            figures[key] = float(value)
        except ValueError:
            raise BenchError(f"{name}.sp: {key} = {value} is not a number") from None
        if not math.isfinite(figures[key]):
            raise BenchError(f"{name}.sp: {key} is not finite")
    return figures


def need(figures, name, source):
    if name not in figures:
        raise BenchError(f"{source}: no figure {name}")
    return figures[name]


def ac_drive(source, label):
    """Control lines that drive one source with 1 V AC and echo both summing nodes' charge.

    Each figure is the summing-node charge per volt on the driven pin, in fF, and a
    driven summing node gives its own total capacitance.
    """
    lines = [f"alter @{source}[acmag] = 1", f"ac lin 1 {AC_HZ} {AC_HZ}"]
    for node in ("sp", "sn"):
        sign = -1 if source == f"v{node}" else 1
        lines.append(f"let value = {sign}*imag(i(v{node}))/omega*1e15")
        lines.append(f'echo "{label}_{node} = $&value"')
    lines.append(f"alter @{source}[acmag] = 0")
    return lines


# fine array

FINE_PINS = ["SAMPLEA", "SAMPLEA_B", "HOLDA", "HOLDA_B"]
for bit in range(BITS):
    FINE_PINS += [f"SAMPLE{bit}", f"SAMPLE{bit}_B", f"HOLD{bit}", f"HOLD{bit}_B", f"SEL{bit}", f"SEL{bit}_B"]


def fine_levels(phase, mask, high):
    """Gate levels of the array: phase 'sample' (p2) or 'hold' (p1), bits in mask selected."""
    on = {"SAMPLEA": phase == "sample", "HOLDA": phase == "hold"}
    for bit in range(BITS):
        selected = bool(mask >> bit & 1)
        on[f"SAMPLE{bit}"] = selected and phase == "sample"
        on[f"HOLD{bit}"] = selected and phase == "hold"
        on[f"SEL{bit}"] = selected
    levels = {}
    for name, state in on.items():
        levels[name] = high if state else 0.0
        levels[f"{name}_B"] = 0.0 if state else high
    return levels


def fine_deck(high, vcmi):
    lines = [deck_head("Doolga model parameters: fine array transcapacitances")]
    lines += [
        "VDDA VDDA 0 {vdd}",
        "VCM VCM 0 {vdd/2}",
        f"VCMI VCMI 0 {vcmi}",
        "VP2A P2A 0 0",
        "VVIP VIP 0 dc {vdd/2} ac 0",
        "VVIN VIN 0 dc {vdd/2} ac 0",
        "VVOP VOP 0 dc {vdd/2} ac 0",
        "VVON VON 0 dc {vdd/2} ac 0",
        f"VSP SP 0 dc {vcmi} ac 0",
        f"VSN SN 0 dc {vcmi} ac 0",
    ]
    start = fine_levels("hold", 0, high)
    lines += [f"VG_{pin} {pin} 0 {start[pin]}" for pin in FINE_PINS]
    lines.append("XFINE VDDA 0 VIP VIN VOP VON VCM VCMI SP SN P2A " + " ".join(FINE_PINS) + " fine_array")

    control = [".control", "set num_threads=1", f"let omega = 2*pi*{AC_HZ}"]
    current = dict(start)

    def state(phase, mask):
        levels = fine_levels(phase, mask, high)
        for pin in FINE_PINS:
            if levels[pin] != current[pin]:
                control.append(f"alter vg_{pin.lower()} dc = {levels[pin]}")
                current[pin] = levels[pin]

    def drive(source, label):
        control.extend(ac_drive(source, label))

    state("hold", 0)
    for source in ("vvop", "vvon", "vsp", "vsn"):
        drive(source, f"hold0_{source[1:]}")
    for bit in range(BITS):
        state("hold", 1 << bit)
        drive("vvon", f"hold{bit + 1}_von")
        drive("vvop", f"hold{bit + 1}_vop")
    state("sample", 0)
    drive("vvip", "sample0_vip")
    drive("vvin", "sample0_vin")
    state("sample", (1 << BITS) - 1)
    drive("vvip", "sample63_vip")
    drive("vvin", "sample63_vin")
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def fine_parameters(figures):
    """Ca, Cx bits and wiring of each side, as the model's charge equations take them.

    Ca is the own output's transcapacitance in hold, so the wiring from the own
    output is in it. The summing-node capacitance is the total less every other
    term, so the model's total equals the simulated one.
    """
    get = lambda name: need(figures, name, "fine_array deck")  # noqa: E731
    params = {}
    for side, node, own, other, own_in, other_in in (("P", "sp", "vop", "von", "vip", "vin"),
                                                     ("N", "sn", "von", "vop", "vin", "vip")):
        ca = get(f"hold0_{own}_{node}")
        params[f"C_FINE_A_{side}"] = ca
        params[f"C_FINE_WIRE_OUT_OWN_{side}"] = 0.0
        params[f"C_FINE_WIRE_OUT_OTHER_{side}"] = get(f"hold0_{other}_{node}")
        bits = []
        for bit in range(BITS):
            value = get(f"hold{bit + 1}_{other}_{node}") - get(f"hold0_{other}_{node}")
            params[f"C_FINE_X{bit}_{side}"] = value
            bits.append(value)
        params[f"C_FINE_WIRE_IN_OWN_{side}"] = get(f"sample0_{own_in}_{node}") - ca
        params[f"C_FINE_WIRE_IN_OTHER_{side}"] = get(f"sample0_{other_in}_{node}")
        mutual = 0.5 * (get("hold0_sp_sn") + get("hold0_sn_sp"))
        total = get(f"hold0_{node}_{node}")
        known = (ca + sum(bits) + params[f"C_FINE_WIRE_IN_OWN_{side}"]
                 + params[f"C_FINE_WIRE_IN_OTHER_{side}"] + params[f"C_FINE_WIRE_OUT_OTHER_{side}"])
        params[f"C_FINE_SUM_{side}"] = total - known - mutual
        params["C_FINE_SUM_PN"] = mutual
        params[f"_sample_load_{side}"] = get(f"sample63_{own_in}_{node}")
    return params


# coarse stage

COARSE_CLOCKS = {"P1": 0, "P1B": 1, "P1A": 0, "P1AB": 1, "P2": 1, "P2B": 0, "P2A": 1, "P2AB": 0}


def coarse_deck(high, vcmi):
    gates = " ".join(f"{kind}_{group}{suffix}" for kind in ("FLIP", "SHORT")
                     for group in ("ONE", "SPARE", "TWO", "FOUR") for suffix in ("", "_B"))
    lines = [deck_head("Doolga model parameters: coarse stage transcapacitances")]
    lines += [
        "VDDA VDDA 0 {vdd}",
        "VDDD VDDD 0 {vddd}",
        "VCM VCM 0 {vdd/2}",
        f"VCMI VCMI 0 {vcmi}",
        "VINP INP 0 dc {vdd/2} ac 0",
        "VINN INN 0 dc {vdd/2} ac 0",
        "VOUTP OUTP 0 dc {vdd/2} ac 0",
        "VOUTN OUTN 0 dc {vdd/2} ac 0",
        f"VSP SP 0 dc {vcmi} ac 0",
        f"VSN SN 0 dc {vcmi} ac 0",
        "VG7 G7 0 0",
        "VG6 G6 0 0",
    ]
    lines += [f"V{name} {name} 0 {high * level}" for name, level in COARSE_CLOCKS.items()]
    lines += [
        f"XCC VDDD 0 G7 G6 P1 P1B P1A P1AB P2 P2B {gates} coarse_control",
        f"XCA VDDA 0 INP INN OUTP OUTN VCMI SP SN P1 P1B P1A {gates} coarse_array",
        "* The code latches are closed in p2, so each storage node is held through 1 kOhm.",
        "VSTORE7 store7 0 0",
        "VSTORE6 store6 0 0",
        "RSTORE7 store7 xcc.xlatch7.store 1k",
        "RSTORE6 store6 xcc.xlatch6.store 1k",
    ]
    control = [".control", "set num_threads=1", f"let omega = 2*pi*{AC_HZ}"]
    for code in (3, 2, 1, 0):
        for bit, source in ((1, "store7"), (0, "store6")):
            level = high if code >> bit & 1 else 0.0
            control.append(f"alter v{source} dc = {level}")
            control.append(f"alter vg{6 + bit} dc = {level}")
        drives = [("voutp", "outp"), ("voutn", "outn")]
        if code == 0:
            drives += [("vsp", "sp"), ("vsn", "sn")]
        for source, label in drives:
            control.extend(ac_drive(source, f"code{code}_{label}"))
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def coarse_parameters(figures):
    """Groups one, spare, two and four of each side from the flipping transcapacitance.

    Code 3 flips group one, code 2 group two, code 1 group four and code 0 all four
    groups, so the spare unit is code 0 less the other three.

    Each flip charge is the own summing node's less the other's. The shorted groups
    float, and the driven output's wiring moves them and both summing nodes with
    them alike, which the differential output of the stage cancels.
    """
    get = lambda name: need(figures, name, "coarse deck")  # noqa: E731
    params = {}
    for side, out, node, other in (("P", "outp", "sp", "sn"), ("N", "outn", "sn", "sp")):
        flip = {code: get(f"code{code}_{out}_{node}") - get(f"code{code}_{out}_{other}") for code in range(4)}
        params[f"C_COARSE_ONE_{side}"] = flip[3]
        params[f"C_COARSE_TWO_{side}"] = flip[2]
        params[f"C_COARSE_FOUR_{side}"] = flip[1]
        params[f"C_COARSE_SPARE_{side}"] = flip[0] - flip[1] - flip[2] - flip[3]
        params[f"C_COARSE_SUM_{side}"] = get(f"code0_{node}_{node}") - flip[0]
    return params


# op-amps

def opamp_deck():
    with open(os.path.join(ROOT, "benches", "model", "opamps.sp")) as handle:
        return handle.read()


def block_deck(name, title):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        body = handle.read().split("\n", 1)[1]
    return deck_head(title) + body


def opamp_parameters(work, figures, settle, load):
    """Nine incremental gains and the offset of each op-amp from the servoed sweep."""
    table = dm.load_table(os.path.join(work, "opamps_dc.dat"), ["vod_coarse", "v(cx)", "vod_fine", "v(fx)"])
    params = {}
    for name, vod_key, vin_key in (("COARSE", "vod_coarse", "v(cx)"), ("FINE", "vod_fine", "v(fx)")):
        vod = np.asarray(table[vod_key])
        vin = np.asarray(table[vin_key])
        order = np.argsort(vod)
        vod, vin = vod[order], vin[order]
        if vod[0] > -0.45 or vod[-1] < 0.45:
            raise BenchError(f"{name.lower()} op-amp: sweep reached only {vod[0]:.3f} to {vod[-1]:.3f} V")
        slope = np.gradient(vin, vod)
        for index in range(GAIN_POINTS):
            point = (index - 4) * GAIN_SPACING
            inverse = float(np.interp(point, vod, slope))
            if inverse <= 0:
                raise BenchError(f"{name.lower()} op-amp: gain not positive at {point:+.1f} V")
            params[f"A_{name}_{index}"] = 1.0 / inverse
        params[f"OFFSET_{name}"] = float(np.interp(0.0, vod, vin))

        # output swing: where the incremental gain has fallen to SWING_GAIN
        gain = 1.0 / np.maximum(slope, 1e-12)
        for label, half in (("UP", vod > 0), ("DOWN", vod < 0)):
            outside = half & (gain < SWING_GAIN)
            if not outside.any():
                raise BenchError(f"{name.lower()} op-amp: gain stays above {SWING_GAIN} over the sweep")
            params[f"SWING_{label}_{name}"] = float(np.min(np.abs(vod[outside]))) / 2
    # A settle of None leaves the outputs settling at once, with no slew limit.
    for name in ("coarse", "fine"):
        if settle is None:
            params[f"TAU_{name.upper()}_NS"] = 0.0
            params[f"SLEW_{name.upper()}"] = 0.0
            continue
        params[f"TAU_{name.upper()}_NS"] = need(settle, f"tau_{name}_ns", "loops deck")
        # slew of the differential output: both outputs' full current into their loads
        current = min(abs(need(figures, f"i_slew_{name}_{side}_ua", "opamps deck")) for side in ("p", "n"))
        params[f"SLEW_{name.upper()}"] = 2.0 * current * 1e-6 / (load[name] * 1e-15) * 1e-6
    return params


# loop time constants

def loop_probe(label, plus, minus, amp_plus, amp_minus, source):
    """Differential loop-break probe between a summing-node pair and its op-amp inputs."""
    return [
        f"VD{label}P {plus} {amp_minus} dc 0 ac {{{source}v}}",
        f"VD{label}N {minus} {amp_plus} dc 0 ac {{-{source}v}}",
        f"ID{label}P 0 {plus} dc 0 ac {{{source}i}}",
        f"ID{label}N 0 {minus} dc 0 ac {{-{source}i}}",
    ]


def loop_servo(label, plus, minus, outp, outn, cmfb):
    """DC servos of the floating summing and CMFB nodes, open above a few hertz."""
    return [
        f"E{label}SP {label}sd 0 vol='v(vcmi) + (v({outp})-v({outn}))/2'",
        f"E{label}SN {label}nd 0 vol='v(vcmi) - (v({outp})-v({outn}))/2'",
        f"L{label}SP {label}sd {plus} 1e12",
        f"L{label}SN {label}nd {minus} 1e12",
        f"E{label}CM {label}cd 0 vol='v(vbn) + (v({outp})+v({outn}))/2 - v(vcm)'",
        f"L{label}CM {label}cd {cmfb} 1e12",
    ]


def loop_measure(label, source, plus, first, second):
    """Control lines of the voltage and current probe runs and the loop gain's crossover."""
    probe = f"vd{source}p"
    lines = []
    for kind in ("v", "i"):
        lines += [f"alter @{kind}d{source}p[acmag]=1", f"alter @{kind}d{source}n[acmag]=-1", "ac dec 30 1meg 1g",
                  f"alter @{kind}d{source}p[acmag]=0", f"alter @{kind}d{source}n[acmag]=0"]
    return lines + [
        f"let t = -1/(1-1/(2*({first}.i({probe})*{second}.v({plus})-{first}.v({plus})*{second}.i({probe}))"
        f"+{first}.v({plus})+{second}.i({probe})))",
        "let tmag = mag(t)",
        "let tph = 180/pi*cph(t)",
        f"meas ac fc_{label} when tmag=1 fall=1",
        f"meas ac ph_{label} find tph when tmag=1 fall=1",
        f"let tau = 1e9/(2*pi*fc_{label})",
        f"let pm = 180 + ph_{label}",
        f'echo "tau_{label}_ns = $&tau"',
        f'echo "pm_{label}_deg = $&pm"',
    ]


def loop_deck(high, solver):
    """Both op-amps in their hold phase on the project's own stages at their largest gain.

    The coarse op-amp holds with one unit flipped (code 3) and the fine array
    sampling its output at code 63. The fine op-amp holds with every Cx bit on the
    opposite output and the next stage's 1 pF sampling its output.
    """
    lines = [deck_head("Doolga model parameters: op-amp loops on their own stages")]
    lines += [
        "* A 1 TOhm shunt on every node gives the shorted groups' floating plates a DC path,",
        "* so the operating point converges by gmin stepping rather than source stepping.",
        f".option rshunt=1e12 {solver}",
        ".param cv=0 ci=0 fv=0 fi=0",
        "VDDA VDDA 0 {vdd}",
        "VDDD VDDD 0 {vddd}",
        "VPD pd 0 0",
        "VPRE pre 0 0",
        "VCMS vcms 0 {vdd/2}",
        "RCM vcms vcm 500",
        "CCM vcm 0 10p",
        "Xbias VDDA 0 pd vbp vbpc vbn vbnc vcmi bias",
        f"VHI hi 0 {high}",
        "VLO lo 0 0",
    ]

    # coarse loop in p2 at code 3, loaded by the fine array sampling at code 63
    gates = " ".join(f"c{kind}_{group}{suffix}" for kind in ("flip", "short")
                     for group in ("one", "spare", "two", "four") for suffix in ("", "_b"))
    lines += [f"VC{name} c{name.lower()} 0 {high * level}" for name, level in COARSE_CLOCKS.items()]
    lines += [
        "RINP vcm cinp 1k",
        "RINN vcm cinn 1k",
        "VG7 cg7 0 0",
        "VG6 cg6 0 0",
        f"XCC VDDD 0 cg7 cg6 cp1 cp1b cp1a cp1ab cp2 cp2b {gates} coarse_control",
        f"XCA VDDA 0 cinp cinn cop con vcmi csp csn cp1 cp1b cp1a {gates} coarse_array",
        "* The code latches are closed in p2, so each storage node is held through 1 kOhm.",
        f"VSTORE7 store7 0 {high}",
        f"VSTORE6 store6 0 {high}",
        "RSTORE7 store7 xcc.xlatch7.store 1k",
        "RSTORE6 store6 xcc.xlatch6.store 1k",
    ]
    lines += loop_probe("C", "csp", "csn", "camp", "camn", "c")
    lines += ["Xopc VDDA 0 camp camn cop con vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_coarse"]
    sample = fine_levels("sample", (1 << BITS) - 1, high)
    lines += [f"VL_{pin} l_{pin.lower()} 0 {sample[pin]}" for pin in FINE_PINS]
    lines += [
        f"VLP2A l_p2a 0 {high}",
        "XLOAD VDDA 0 cop con lvop lvon vcm vcmi lsp lsn l_p2a " + " ".join(f"l_{pin.lower()}" for pin in FINE_PINS)
        + " fine_array",
        "VLVOP lvop vcm 0",
        "VLVON lvon vcm 0",
    ]
    lines += loop_servo("c", "csp", "csn", "cop", "con", "xopc.cmfb")

    # fine loop in p1 at code 63, loaded by the next stage
    hold = fine_levels("hold", (1 << BITS) - 1, high)
    lines += [f"VF_{pin} f_{pin.lower()} 0 {hold[pin]}" for pin in FINE_PINS]
    lines += [
        "VFP2A f_p2a 0 0",
        "XFINE VDDA 0 vcm vcm fop fon vcm vcmi fsp fsn f_p2a " + " ".join(f"f_{pin.lower()}" for pin in FINE_PINS)
        + " fine_array",
    ]
    lines += loop_probe("F", "fsp", "fsn", "famp", "famn", "f")
    lines += [
        "Xopf VDDA 0 famp famn fop fon vcm vbp vbpc vbn vbnc pre lo hi hi lo pd opamp_fine",
        "* next stage as in the bench harness, sampling in p1",
        "XSNP fop hi adp 0 sg13_lv_nmos w=4u l=0.13u",
        "XSPP fop lo adp VDDA sg13_lv_pmos w=8u l=0.13u",
        "XSNN fon hi adn 0 sg13_lv_nmos w=4u l=0.13u",
        "XSPN fon lo adn VDDA sg13_lv_pmos w=8u l=0.13u",
        "XCADP adp 0 cap_cmim w=25.7u l=25.7u",
        "XCADN adn 0 cap_cmim w=25.7u l=25.7u",
    ]
    lines += loop_servo("f", "fsp", "fsn", "fop", "fon", "xopf.cmfb")
    lines += [
        ".nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.75",
        ".nodeset v(vbn)=0.28 v(vbnc)=0.18 v(vbp)={vdd-0.45} v(vbpc)={vdd-0.17} v(vcmi)={vdd/2-0.1}",
        ".nodeset v(cop)={vdd/2} v(con)={vdd/2} v(fop)={vdd/2} v(fon)={vdd/2}",
    ]

    # The time constant is 1/(2 pi fc), which holds while the margin is near 90 degrees.
    # No transient start if the operating point fails, and an operating point that
    # failed (NaN or a node off the supply) stops the deck at once. The four AC runs then
    # switch their probe sources with alter, without a reset, so each starts from that
    # converged point: after alterparam and reset each AC run searched for it anew, which
    # failed on the sparse solver at ss_cold and took 12.7 CPU minutes.
    lines += [".csparam vdd={vdd}"]
    nodes = ("vcm", "vbn", "cop", "con", "fop", "fon")
    ok = " * ".join(f"(v({node}) gt 0) * (v({node}) lt vdd)" for node in nodes)
    control = [
        ".control", "set num_threads=1", "optran 0 1 1 1p 1p 0",
        "op",
        f"let op_ok = {ok} * (abs(v(vcm) - vdd/2) lt 0.01*vdd)",
        "if op_ok eq 0",
        '  echo "loops: no operating point"',
        "  quit 1",
        "end",
    ]
    control += loop_measure("coarse", "c", "csp", "ac1", "ac2")
    control += loop_measure("fine", "f", "fsp", "ac3", "ac4")
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


# transistor run

def gain_sequence(codes):
    sequence = [(code, FULL_SCALE / dm.nominal_gain(code)) for code in codes]
    sequence += [(code, -amp) for code, amp in reversed(sequence)]
    return sequence


# Samples of the first word ahead of the compared ones, which let the output
# settle from the logic's wake-up and preset.
WARM_UP_SAMPLES = 2


def transistor_deck(sequence):
    """Whole circuit through the routed logic, one sample per word after the warm-up samples.

    The logic releases the preset 5.5 periods in, so the first sample is taken at the
    sixth CLK falling edge. Each word is on the GAIN pins a quarter period ahead of the
    CLK rising edge that registers it, half a period before its input is sampled.
    """
    tper = PERIOD
    words = [sequence[0]] * WARM_UP_SAMPLES + list(sequence)
    pin_time = lambda n: (n + 5) * tper + tper / 4  # noqa: E731
    input_time = lambda n: (n + 5) * tper + 1e-9  # noqa: E731
    lines = [deck_head("Doolga model bench: whole circuit over the tested codes")]
    lines += [
        ".include benches/harness_macro.spice",
        f".param tper={tper}",
        "Vclk clk_s 0 pulse(0 {vddd} {tper/2} 1n 1n {tper/2-1n} {tper})",
        ".include benches/next_stage_clock.spice",
        "Vpd pd_s 0 pwl(0 {vddd} 1n {vddd} 2n 0)",
    ]
    for bit in range(7, -1, -1):
        points = [f"0 {{{words[0][0] >> bit & 1}*vddd}}"]
        for n in range(1, len(words)):
            before, after = words[n - 1][0] >> bit & 1, words[n][0] >> bit & 1
            if before != after:
                t = pin_time(n)
                points.append(f"{t:.6e} {{{before}*vddd}} {t + 1e-9:.6e} {{{after}*vddd}}")
        lines.append(f"Vg{bit} g{bit}_s 0 pwl(" + " ".join(points) + ")")
    points = [f"0 {words[0][1]:.9e}"]
    for n in range(1, len(words)):
        t = input_time(n)
        points.append(f"{t:.6e} {words[n - 1][1]:.9e} {t + 1e-9:.6e} {words[n][1]:.9e}")
    lines.append("Vdiff vd 0 pwl(" + " ".join(points) + ")")
    lines += [
        "Bsp src_p 0 V = vdd/2 + 0.5*v(vd)",
        "Bsn src_n 0 V = vdd/2 - 0.5*v(vd)",
        ".control",
        "set num_threads=1",
        "* start from the power-down operating point, and stop if it failed",
        "* ngspice's transient fallback is cut to 1 ps, which leaves the 5 ns VCM filter",
        "* where a failed solution left it.",
        "optran 0 1 1 1p 1p 0",
        "let op_bad = 1",
        "op",
        "let op_bad = (abs(v(vcm) - vdd/2) gt 0.005*vdd) + (v(xdut.pd_core) lt 0.9*vddd)"
        " + (v(xdut.pre_core) lt 0.9*vddd)",
        "if op_bad gt 0",
        "  echo \"model: no power-down operating point\"",
        "  quit 1",
        "end",
        "save v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)",
        f"tran 0.2n {(len(words) + 6) * tper + 20e-9:.6e} 0 10n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.dat v(clk) v(src_p) v(src_n) v(outp) v(outn) v(g7) v(g6) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def transistor_samples(work, sequence):
    table = dm.load_table(os.path.join(work, "wave.dat"), ["time", "v(clk)"])
    level = 0.5 * float(os.environ.get("SIGNOFF_VDDD", table["v(clk)"].max()))
    falls, vin, vout = dm.held_samples(table, level, skip=5)
    words = [sequence[0]] * WARM_UP_SAMPLES + list(sequence)
    if len(vin) < len(words):
        raise BenchError(f"transistor run: {len(vin)} samples for {len(words)} words")
    samples = []
    for n, (code, amp) in enumerate(words):
        if abs(vin[n] - amp) > 1e-3 * abs(amp) + 1e-6:
            raise BenchError(f"transistor run: sample {n} took {vin[n]:.6f} V, expected {amp:.6f} V")
        if n < WARM_UP_SAMPLES:
            progress(f"warm-up sample {n}: code {code}, gain {vout[n] / vin[n]:.6f} "
                     f"against {dm.nominal_gain(code):.6f} nominal")
            continue
        samples.append((code, vin[n], vout[n]))
    return samples


# model runs

def write_params(work, params, vdd):
    names = sorted(name for name in params if not name.startswith("_"))
    with open(os.path.join(work, "model_params.svh"), "w") as handle:
        handle.write("// Generated by scripts/model_bench.py from this run's block simulations\n")
        for name in names:
            handle.write(f"defparam model.{name} = {params[name]:.9g};\n")
    return names


def model_samples(work, params, sequence, vdd):
    write_params(work, params, vdd)
    with open(os.path.join(work, "sequence.txt"), "w") as handle:
        for code, amp in sequence:
            handle.write(f"{code} {amp:.12e}\n")
    image = os.path.join(work, "tb_gain.vvp")
    sources = [os.path.join(ROOT, "benches", "model", "tb_gain.sv"), os.path.join(ROOT, "model", "doolga_model.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-I", work, "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise BenchError("iverilog failed on the model")
    result = subprocess.run(["vvp", "-n", image, f"+vcm={vdd / 2}"], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "ERROR" in result.stdout:
        raise BenchError("the model run failed (model.log)")
    samples = []
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"sample (\d+) code (\d+) in (\S+) out (\S+)", line.strip())
        if match:
            samples.append((int(match.group(2)), float(match.group(3)), float(match.group(4))))
    if len(samples) != len(sequence):
        raise BenchError(f"the model gave {len(samples)} samples for {len(sequence)} words")
    return samples


def gains_by_code(samples):
    """Settled gain of each code from its samples at both input signs."""
    gains = {}
    for code in sorted({code for code, _, _ in samples}):
        up = [(vin, vout) for c, vin, vout in samples if c == code and vin > 0]
        down = [(vin, vout) for c, vin, vout in samples if c == code and vin < 0]
        if not up or not down:
            raise BenchError(f"code {code} lacks one input sign")
        vin_up, vout_up = np.mean(up, axis=0)
        vin_down, vout_down = np.mean(down, axis=0)
        gain = (vout_up - vout_down) / (vin_up - vin_down)
        if not gain > 0:
            raise BenchError(f"code {code}: gain {gain} not positive")
        gains[code] = gain
    return gains


def code_errors(samples):
    """Each transistor sample's gain against nominal, the offset taken out per code."""
    worst = 0.0
    for code in sorted({code for code, _, _ in samples}):
        points = [(vin, vout) for c, vin, vout in samples if c == code]
        offset = np.mean([vout for _, vout in points])
        for vin, vout in points:
            worst = max(worst, abs(20 * math.log10((vout - offset) / vin) - dm.nominal_gain_db(code)))
    return worst


# block runs

def block_parameters(work, vdd, high, timing):
    # The stages' summing nodes are held at the bias block's own VCMI.
    opamps = ngspice(work, "opamps", opamp_deck())
    vcmi = need(opamps, "vcmi", "opamps deck")
    fine = fine_parameters(ngspice(work, "fine_array", fine_deck(high, vcmi)))
    coarse = coarse_parameters(ngspice(work, "coarse_array", coarse_deck(high, vcmi)))
    inputs = {f"C_{name.upper()}_IN": need(opamps, f"cin_{name}_ff", "opamps deck") for name in ("coarse", "fine")}
    settle = None
    if timing:
        # The sparse solver found this deck's operating point at all four corners, and
        # KLU's gmin and source stepping failed at tt, ss_hot and ff_hot. KLU is kept as the
        # second try, as the sparse solver's search is not assured; either converged point
        # is the same circuit's.
        try:
            settle = ngspice(work, "loops", loop_deck(high, "sparse"), echo_failure=False)
        except BenchError:
            progress("loops.sp: no operating point on the sparse solver (see loops.log), trying KLU")
            settle = ngspice(work, "loops_klu", loop_deck(high, "klu"))
    # op-amp loads for the slew rate: the fine array sampling at code 63 on the
    # coarse op-amp, and the next stage with Ca and Cx on the fine op-amp
    load = {
        "coarse": fine["_sample_load_P"],
        "fine": NEXT_STAGE_FF + fine["C_FINE_A_P"] + sum(fine[f"C_FINE_X{bit}_P"] for bit in range(BITS)),
    }
    params = {**fine, **coarse, **inputs, **opamp_parameters(work, opamps, settle, load)}

    # bias start-up after PD
    if timing:
        start = ngspice(work, "startup", block_deck("startup.sp", "Doolga model parameters: bias start-up"))
        params["T_BIAS_NS"] = need(start, "t_start_pd_us", "startup deck") * 1e3
    else:
        params["T_BIAS_NS"] = 0.0
    for name in sorted(params):
        if not name.startswith("_"):
            progress(f"  {name} = {params[name]:.6g}")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "dnl"))
    parser.add_argument("--codes", default=None, help="comma-separated codes for `model` (default the tested six)")
    args = parser.parse_args(argv)

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "PDK_ROOT"):
        if not os.environ.get(name):
            progress(f"{args.bench}: {name} is not set; run through `signoff sim` or `signoff run`")
            return 1
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            progress(f"{args.bench}: {tool} is not installed")
            return 1
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    high = float(os.environ["SIGNOFF_VDDD"])

    try:
        write_spiceinit(work)
        # The DNL takes settled gains long after the release, so it skips the runs that
        # only set the model's timing: loop time constants, slew and bias start-up.
        params = block_parameters(work, vdd, high, timing=args.bench == "model")
        if args.bench == "model":
            codes = [int(code) for code in args.codes.split(",")] if args.codes else list(TESTED_CODES)
            sequence = gain_sequence(codes)
            ngspice(work, "whole_circuit", transistor_deck(sequence))
            measured = transistor_samples(work, sequence)
            modelled = model_samples(work, params, sequence, vdd)
            circuit = gains_by_code(measured)
            model = gains_by_code(modelled)
            errors = {code: 20 * math.log10(model[code] / circuit[code]) for code in circuit}
            for code in sorted(errors):
                progress(f"code {code}: transistors {20 * math.log10(circuit[code]):.5f} dB, "
                         f"model {20 * math.log10(model[code]):.5f} dB, difference {errors[code]:+.5f} dB")
            print(f"err_db = {max(abs(value) for value in errors.values()):.6g}")
            print(f"code_err_db = {code_errors(measured):.6g}")
        else:
            sequence = gain_sequence(range(256))
            model = gains_by_code(model_samples(work, params, sequence, vdd))
            decibels = np.array([20 * math.log10(model[code]) for code in range(256)])
            lsb = (decibels[255] - decibels[0]) / 255
            dnl = np.diff(decibels) / lsb - 1
            with open(os.path.join(work, "linearity.csv"), "w") as handle:
                handle.write("code,gain_db,step_db,dnl_lsb\n")
                for code in range(256):
                    step = decibels[code] - decibels[code - 1] if code else float("nan")
                    handle.write(f"{code},{decibels[code]:.6f},{step:.6f},"
                                 f"{dnl[code - 1] if code else float('nan'):.5f}\n")
            worst = int(np.argmax(np.abs(dnl))) + 1
            progress(f"LSB {lsb:.5f} dB, worst DNL {dnl[worst - 1]:+.4f} LSB at the step to code {worst}")
            print(f"dnl_lsb = {float(np.max(np.abs(dnl))):.6g}")
    except (BenchError, dm.MeasureError, OSError, KeyError) as error:
        progress(f"{args.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
