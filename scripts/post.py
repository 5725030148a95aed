#!/usr/bin/env python3
"""Doolga bench figures from a whole-circuit transient."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import doolga_measure as dm  # noqa: E402

SETTLE_FRACTION = 5e-4
FULL_SCALE_PP = 0.8
WAKE_TOLERANCE = 1e-3
GAIN_LIMIT_DB = 0.2


def progress(text):
    print(text, file=sys.stderr, flush=True)


def clock_level(table):
    return 0.5 * float(os.environ.get("SIGNOFF_VDDD", table["v(clk)"].max()))


def codes_at(table, times):
    """Gain word on G[7:0] just before each given time."""
    level = clock_level(table)
    code = np.zeros(len(times), dtype=int)
    for bit in range(8):
        name = f"v(g{bit})"
        if name not in table:
            raise dm.MeasureError(f"no column {name}")
        value = dm.sample(table["time"], table[name], times)
        code += (value > level).astype(int) << bit
    return code


def figure(name, value):
    if not math.isfinite(value):
        raise dm.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def bench_gain(table, skip):
    falls, vin, vout = dm.held_samples(table, clock_level(table), skip)
    code = codes_at(table, falls)
    if np.any(code != code[0]):
        raise dm.MeasureError(f"code changes within the run: {sorted(set(code))}")
    slope, offset = dm.least_squares_gain(vin, vout)
    progress(f"code {code[0]}: {len(vin)} samples, gain {slope:.5f}, offset {offset * 1e3:.3f} mV")
    error = dm.gain_error_db(vin, vout, code[0])
    figure("gain_db", 20 * math.log10(slope))
    figure("nominal_db", dm.nominal_gain_db(code[0]))
    figure("offset_mv", offset * 1e3)
    return error


def bench_function(table, skip):
    figure("gain_err_db", bench_gain(table, skip))


def bench_gain_error(table, skip):
    figure("err_db", bench_gain(table, skip))


def bench_gain_step(table, skip):
    falls, vin, vout = dm.held_samples(table, clock_level(table), skip)
    code = codes_at(table, falls)
    values = sorted(set(code))
    if len(values) != 2 or values[1] - values[0] != 1:
        raise dm.MeasureError(f"expected two adjacent codes, got {values}")
    gains = []
    for value in values:
        chosen = code == value
        slope, _ = dm.least_squares_gain(vin[chosen], vout[chosen])
        gains.append(20 * math.log10(slope))
        progress(f"code {value}: {chosen.sum()} samples, {gains[-1]:.4f} dB")
    figure("gain_low_db", gains[0])
    figure("gain_high_db", gains[1])
    figure("step_db", gains[1] - gains[0])


def longest_pulse(table, high):
    level = clock_level(table)
    time, clock = table["time"], table["v(clk)"]
    rises = dm.crossings(time, clock, level, rising=True)
    falls = dm.crossings(time, clock, level, rising=False)
    starts, ends = (rises, falls) if high else (falls, rises)
    pulses = [(start, ends[ends > start][0]) for start in starts if np.any(ends > start)]
    if not pulses:
        raise dm.MeasureError("no complete CLK pulse")
    return max(pulses, key=lambda pulse: pulse[1] - pulse[0])


def bench_settling(table, skip):
    time = table["time"]
    band = SETTLE_FRACTION * FULL_SCALE_PP
    rise, fall = longest_pulse(table, high=True)
    fine_out = table["v(outp)"] - table["v(outn)"]
    fine = dm.settling_time(time, fine_out, rise, fall - 1e-9, band)
    final = dm.sample(time, fine_out, fall - 1e-9)[0]
    progress(f"fine hold from {rise * 1e9:.1f} ns, final {final:.4f} V, settled in {fine * 1e9:.1f} ns")

    start, end = longest_pulse(table, high=False)
    coarse_out = table["v(xdut.cop)"] - table["v(xdut.con)"]
    fine_gain = dm.nominal_gain(255) / 8
    coarse = dm.settling_time(time, coarse_out, start, end - 1e-9, band / fine_gain)
    progress(f"coarse hold from {start * 1e9:.1f} ns, settled in {coarse * 1e9:.1f} ns")
    figure("t_fine_ns", fine * 1e9)
    figure("t_coarse_ns", coarse * 1e9)
    figure("t_settle_ns", max(fine, coarse) * 1e9)


def bench_wakeup(table, skip):
    level = clock_level(table)
    time = table["time"]
    releases = dm.crossings(time, table["v(pd)"], level, rising=False)
    if releases.size != 1:
        raise dm.MeasureError(f"expected one PD release, found {releases.size}")
    falls = dm.crossings(time, table["v(clk)"], level, rising=False)
    falls = falls[falls > releases[0]]
    vout = dm.sample(time, table["v(outp)"] - table["v(outn)"], falls - 1e-9)
    wake = dm.wake_time(falls - 1e-9, vout, releases[0], WAKE_TOLERANCE)
    progress(f"{falls.size} samples after release, final {vout[-1]:.4f} V")
    figure("t_wake_us", wake * 1e6)


def bench_thd(table, skip, cycles):
    _, _, vout = dm.held_samples(table, clock_level(table), skip)
    count = 32
    if vout.size < count:
        raise dm.MeasureError(f"{vout.size} output samples, need {count}")
    samples = vout[-count:]
    progress(f"{count} samples, {cycles} cycles, peak {np.max(np.abs(samples)):.4f} V")
    figure("amplitude_vpp", float(np.ptp(samples)))
    figure("thd_dbc", dm.thd_dbc(samples, cycles))


BENCHES = {
    "function": bench_function,
    "gain": bench_gain_error,
    "gain_step": bench_gain_step,
    "settling": bench_settling,
    "wakeup": bench_wakeup,
    "thd": None,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="wave.dat")
    parser.add_argument("--skip", type=int, default=2, help="CLK falling edges to skip")
    parser.add_argument("--cycles", type=int, default=3, help="sine cycles in the THD record")
    args = parser.parse_args(argv)
    path = os.path.join(args.dir, args.file)
    progress(f"reading {path}")
    try:
        table = dm.load_table(path, ["time", "v(clk)"])
        if args.bench == "thd":
            bench_thd(table, args.skip, args.cycles)
        else:
            BENCHES[args.bench](table, args.skip)
    except dm.MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"post {args.bench}: no column {error} in {path}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
