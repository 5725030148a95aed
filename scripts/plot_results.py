#!/usr/bin/env python3
"""Datasheet plots from a sign-off run and the model's linearity run."""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import doolga_measure as dm  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
PRESET_PERIODS = 4


def progress(text):
    print(text, file=sys.stderr, flush=True)


def finish(figure, note, out):
    figure.text(0.01, 0.01, note, fontsize=5, color="gray")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    progress(f"wrote {out}")


def read_linearity(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    codes = np.array([int(row["code"]) for row in rows])
    gain = np.array([float(row["gain_db"]) for row in rows])
    dnl = np.array([float(row["dnl_lsb"]) for row in rows])
    return codes, gain, dnl


def transistor_points(path):
    """Transistor gains that the model bench logs for its tested codes."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    with open(path) as handle:
        found = re.findall(r"^code (\d+): transistors (\S+) dB, model (\S+) dB", handle.read(), re.MULTILINE)
    if not found:
        raise ValueError(f"{path}: no transistor gains")
    return [(int(code), float(circuit), float(model)) for code, circuit, model in found]


def plot_gain(linearity, model_log, note, out):
    codes, gain, _ = read_linearity(linearity)
    points = transistor_points(model_log)
    nominal = np.array([dm.nominal_gain_db(code) for code in codes])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(codes, gain, lw=1, label="model, every code")
    top.plot([p[0] for p in points], [p[1] for p in points], "o", ms=5, mfc="none", label="transistors")
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(codes, gain - nominal, lw=1, label="model")
    bottom.plot([p[0] for p in points], [p[1] - dm.nominal_gain_db(p[0]) for p in points], "o", ms=5,
                mfc="none", label="transistors")
    bottom.set_xlabel("code")
    bottom.set_ylabel("gain - nominal (dB)")
    bottom.grid(alpha=0.3)
    top.set_title("Gain against code, tt, fine array extracted")
    finish(figure, note, out)


def plot_dnl(linearity_folder, samples_folder, note, out):
    figure, axes = plt.subplots(figsize=(7, 3.4), dpi=100)
    if samples_folder:
        paths = sorted(glob.glob(os.path.join(samples_folder, "spec", "dnl", "*_sample_*", "linearity.csv")))
        for index, path in enumerate(paths):
            codes, _, dnl = read_linearity(path)
            axes.plot(codes[1:], dnl[1:], color="gray", lw=0.4, alpha=0.5,
                      label=f"{len(paths)} mismatch samples, 4 corners" if index == 0 else None)
    for corner in CORNERS:
        codes, _, dnl = read_linearity(os.path.join(linearity_folder, "spec", "dnl", corner, "linearity.csv"))
        axes.plot(codes[1:], dnl[1:], lw=0.8, label=f"{corner}, nominal")
    axes.axhline(0.75, color="r", lw=0.6, ls=":")
    axes.axhline(-0.75, color="r", lw=0.6, ls=":", label="limit")
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title("Fine-step DNL of the model")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    finish(figure, note, out)


def plot_settling(path, corner, note, out):
    table = dm.load_table(path, ["time", "v(clk)", "v(outp)", "v(outn)", "v(xdut.cop)", "v(xdut.con)"])
    time = table["time"]
    fine = table["v(outp)"] - table["v(outn)"]
    coarse = (table["v(xdut.cop)"] - table["v(xdut.con)"]) * dm.nominal_gain(255) / 8
    level = 0.5 * table["v(clk)"].max()
    rises = dm.crossings(time, table["v(clk)"], level, rising=True)
    falls = dm.crossings(time, table["v(clk)"], level, rising=False)

    # stretched holds: coarse in the long CLK lows, fine in the long highs
    low = [(fall, rises[rises > fall][0]) for fall in falls if np.any(rises > fall)]
    high = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    holds = []
    for pulses, signal, name in ((low, coarse, "coarse output x fine gain"), (high, fine, "OUTP - OUTN")):
        shortest = min(end - start for start, end in pulses)
        holds += [(start, signal, name) for start, end in pulses if end - start >= 2 * shortest]
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for start, signal, name in holds:
        window = (time >= start) & (time <= start + 400e-9)
        final = signal[window][-1]
        error = np.abs(signal[window] - final)
        label = f"{name}, {'+' if final > 0 else '-'}0.4 V"
        axes.semilogy((time[window] - start) * 1e9, np.maximum(error, 1e-7), lw=0.8, label=label)
    axes.axhline(4e-4, color="k", lw=0.6, ls="--", label="0.05% of 0.8 V")
    axes.axvline(240, color="r", lw=0.6, ls=":", label="240 ns")
    axes.set_xlabel("time from the CLK edge that starts the hold (ns)")
    axes.set_ylabel("|error| (V)")
    axes.set_title(f"Settling at code 255, {corner}, fine array extracted")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    finish(figure, note, out)


def plot_wakeup(path, corner, note, out):
    table = dm.load_table(path, ["time", "v(clk)", "v(pd)", "v(outp)", "v(outn)"])
    time = table["time"]
    level = 0.5 * table["v(clk)"].max()
    releases = dm.crossings(time, table["v(pd)"], level, rising=False)
    if releases.size == 0:
        raise ValueError(f"{path}: PD is never released")
    release = releases[-1]
    falls = dm.crossings(time, table["v(clk)"], level, rising=False)
    vout = dm.sample(time, table["v(outp)"] - table["v(outn)"], falls - 1e-9)
    after = falls > release
    final = vout[-1]
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot((time - release) * 1e6, table["v(outp)"] - table["v(outn)"], lw=0.6, label="OUTP - OUTN")
    axes.plot((falls[after] - 1e-9 - release) * 1e6, vout[after], "o", ms=4, label="next-stage samples")
    axes.axhspan(final - 1e-3 * abs(final), final + 1e-3 * abs(final), color="g", alpha=0.3, label="0.1% of final")
    axes.axvline(5.0, color="r", lw=0.6, ls=":", label="5 us")
    axes.set_xlim(-0.5, (time[-1] - release) * 1e6)
    axes.set_xlabel("time from the PD release (us)")
    axes.set_ylabel("differential output (V)")
    axes.set_title(f"Wake-up at code 255, {corner}, fine array extracted")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    finish(figure, note, out)


def noise_terms(log):
    """Noise terms that the noise deck echoes in its run log."""
    if not os.path.isfile(log):
        raise FileNotFoundError(f"{log}: no such file")
    with open(log) as handle:
        found = dict(re.findall(r"^(\w+) = (\S+)$", handle.read(), re.MULTILINE))
    names = ("ktc_coarse_uv", "ktc_fine_uv", "coarse_hold_uv", "fine_hold_uv", "vin_rms_uv")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return [float(found[name]) for name in names]


def plot_noise(log, corner, note, out):
    terms = noise_terms(log)
    labels = ["coarse kT/C", "fine kT/C", "coarse op-amp", "fine op-amp", "total"]
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    bars = axes.bar(labels, terms, color=["C0", "C0", "C1", "C1", "C2"])
    axes.bar_label(bars, fmt="%.1f", fontsize=7)
    axes.axhline(120, color="r", lw=0.6, ls=":", label="120 uV")
    axes.set_ylabel("input-referred noise (uV rms)")
    axes.set_title(f"Noise at code 255, {corner}, fine array extracted (estimate)")
    axes.legend(fontsize=7)
    finish(figure, note, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/doolga", help="signoff run (or sim --out) folder")
    parser.add_argument("--linearity", default="build/linearity", help="folder of `make linearity`")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    run = os.path.join(args.run, "spec")
    source = f"signoff run folder {args.run}"
    try:
        plot_gain(os.path.join(args.linearity, "spec", "dnl", "tt", "linearity.csv"),
                  os.path.join(run, "model", "tt", "command.log"),
                  f"scripts/plot_results.py: model from `make linearity`, transistors from the model bench in {source}",
                  os.path.join(args.out, "gain_code.png"))
        plot_dnl(args.linearity, args.run,
                 f"scripts/plot_results.py: `make linearity` (nominal) and the dnl bench in {source} (mismatch)",
                 os.path.join(args.out, "dnl.png"))
        plot_settling(os.path.join(run, "settling", "ss_cold", "wave.dat"), "ss_cold",
                      f"scripts/plot_results.py: settling bench at ss_cold in {source}",
                      os.path.join(args.out, "settling_ss_cold.png"))
        plot_wakeup(os.path.join(run, "wakeup", "ss_cold", "wave.dat"), "ss_cold",
                    f"scripts/plot_results.py: wakeup bench at ss_cold in {source}",
                    os.path.join(args.out, "wakeup_ss_cold.png"))
        plot_noise(os.path.join(run, "noise", "ff_hot_temp_85", "run.log"), "ff_hot",
                   f"scripts/plot_results.py: noise bench at ff_hot in {source}",
                   os.path.join(args.out, "noise_ff_hot.png"))
    except (OSError, ValueError, KeyError, dm.MeasureError) as error:
        progress(f"plot_results: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
