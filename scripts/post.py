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


def word_changes(table, start, end):
    """True if any bit of G[7:0] crosses mid-supply between start and end."""
    level = clock_level(table)
    time = table["time"]
    for bit in range(8):
        name = f"v(g{bit})"
        if name not in table:
            raise dm.MeasureError(f"no column {name}")
        edges = np.concatenate([dm.crossings(time, table[name], level, rising)
                                for rising in (True, False)])
        if np.any((edges > start) & (edges < end)):
            return True
    return False


def bench_gain_step(table, skip):
    level = clock_level(table)
    time = table["time"]
    falls, vin, vout = dm.held_samples(table, level, skip)
    reads = dm.crossings(time, table["v(clk)"], level, rising=False)[skip + 1:][:falls.size] - 1e-9
    rises = dm.crossings(time, table["v(clk)"], level, rising=True)
    code = codes_at(table, falls)

    # drop samples whose word moves between the latching rise and the read
    # The core latches the word from the CLK rise before the sampling edge, and a
    # change while the output is held kicks that output, so such a sample counts
    # for neither code.
    steady = np.ones(falls.size, dtype=bool)
    for index, (fall, read) in enumerate(zip(falls, reads)):
        earlier = rises[rises < fall]
        latch = earlier[-1] if earlier.size else time[0]
        if word_changes(table, latch, read):
            steady[index] = False
            progress(f"sample at {fall * 1e9:.1f} ns: word changes before its output is read, left out")

    values = sorted(set(code[steady]))
    if len(values) != 2 or values[1] - values[0] != 1:
        raise dm.MeasureError(f"expected two adjacent codes, got {values}")
    gains = []
    for value in values:
        chosen = steady & (code == value)
        slope, _ = dm.least_squares_gain(vin[chosen], vout[chosen])
        gains.append(20 * math.log10(slope))
        progress(f"code {value}: {chosen.sum()} samples, {gains[-1]:.4f} dB")
    figure("gain_low_db", gains[0])
    figure("gain_high_db", gains[1])
    figure("step_db", gains[1] - gains[0])


def stretched_pulses(table, high):
    """CLK pulses at the given level that last at least twice as long as the shortest."""
    level = clock_level(table)
    time, clock = table["time"], table["v(clk)"]
    rises = dm.crossings(time, clock, level, rising=True)
    falls = dm.crossings(time, clock, level, rising=False)
    starts, ends = (rises, falls) if high else (falls, rises)
    pulses = [(start, ends[ends > start][0]) for start in starts if np.any(ends > start)]
    if not pulses:
        raise dm.MeasureError("no complete CLK pulse")
    lengths = np.array([end - start for start, end in pulses])
    stretched = [pulse for pulse, length in zip(pulses, lengths) if length >= 2 * lengths.min()]
    if not stretched:
        raise dm.MeasureError(f"no stretched CLK {'high' if high else 'low'} pulse")
    return stretched


def hold_settling(time, signal, holds, band, name, full_step):
    """Settling time of each held step by sign, one positive and one negative."""
    times = {}
    for start, end in holds:
        final = dm.sample(time, signal, end - 1e-9)[0]
        if abs(final) < 0.8 * full_step:
            raise dm.MeasureError(f"{name} hold from {start * 1e9:.1f} ns ends at {final:.4f} V, "
                                  f"below 80% of the {full_step:.4f} V step")
        sign = "pos" if final > 0 else "neg"
        if sign in times:
            raise dm.MeasureError(f"two {name} holds end {'above' if final > 0 else 'below'} zero")
        times[sign] = dm.settling_time(time, signal, start, end - 1e-9, band)
        progress(f"{name} hold from {start * 1e9:.1f} ns, final {final:.4f} V, "
                 f"settled in {times[sign] * 1e9:.1f} ns")
    if set(times) != {"pos", "neg"}:
        raise dm.MeasureError(f"{name} holds cover one sign only")
    return times


def bench_settling(table, skip):
    time = table["time"]
    band = SETTLE_FRACTION * FULL_SCALE_PP
    fine_gain = dm.nominal_gain(255) / 8

    # fine stage holds in CLK high, coarse stage in CLK low
    fine_out = table["v(outp)"] - table["v(outn)"]
    fine = hold_settling(time, fine_out, stretched_pulses(table, high=True), band, "fine",
                         FULL_SCALE_PP / 2)
    coarse_out = table["v(xdut.cop)"] - table["v(xdut.con)"]
    coarse = hold_settling(time, coarse_out, stretched_pulses(table, high=False), band / fine_gain,
                           "coarse", FULL_SCALE_PP / 2 / fine_gain)

    for sign in ("pos", "neg"):
        figure(f"t_fine_{sign}_ns", fine[sign] * 1e9)
        figure(f"t_coarse_{sign}_ns", coarse[sign] * 1e9)
    figure("t_fine_ns", max(fine.values()) * 1e9)
    figure("t_coarse_ns", max(coarse.values()) * 1e9)
    figure("t_settle_ns", max(*fine.values(), *coarse.values()) * 1e9)


def bench_wakeup(table, skip):
    level = clock_level(table)
    time = table["time"]
    releases = dm.crossings(time, table["v(pd)"], level, rising=False)
    if releases.size != 1:
        raise dm.MeasureError(f"expected one PD release, found {releases.size}")
    release = releases[0]
    falls = dm.crossings(time, table["v(clk)"], level, rising=False)
    reads = falls[falls > release] - 1e-9
    vout = dm.sample(time, table["v(outp)"] - table["v(outn)"], reads)
    wake = dm.wake_time(reads, vout, release, WAKE_TOLERANCE)
    final = vout[-1]
    progress(f"{reads.size} samples after release, final {final:.5f} V, "
             f"last two {abs(vout[-1] - vout[-2]) / abs(final) * 100:.4f}% apart")

    # READY rises once after the release and stays high
    ready = table["v(ready)"]
    if dm.sample(time, ready, release)[0] > level:
        raise dm.MeasureError("READY high at the PD release")
    rises = dm.crossings(time, ready, level, rising=True)
    rises = rises[rises > release]
    ready_falls = dm.crossings(time, ready, level, rising=False)
    ready_falls = ready_falls[ready_falls > release]
    if rises.size != 1 or ready_falls.size:
        raise dm.MeasureError(f"READY rose {rises.size} times and fell {ready_falls.size} times "
                              "after the release, expected one rise")
    after = reads > rises[0]
    if not np.any(after):
        raise dm.MeasureError("no output sample after READY rises")
    error = dm.worst_error(vout[after], final)
    progress(f"READY {(rises[0] - release) * 1e6:.3f} us after release, "
             f"{after.sum()} samples after it, worst {error * 100:.4f}%")
    figure("t_wake_us", wake * 1e6)
    figure("t_ready_us", (rises[0] - release) * 1e6)
    figure("ready_err_pct", error * 100)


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
