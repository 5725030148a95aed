"""Doolga waveform measurements."""

import math
import os

import numpy as np

CODES = 256
UNITS_CA = 192


class MeasureError(ValueError):
    """A waveform that can't give the figure asked for."""


def nominal_gain(code):
    if not 0 <= int(code) < CODES or int(code) != code:
        raise MeasureError(f"code {code} outside 0..255")
    coarse, fine = divmod(int(code), 64)
    return 2 ** coarse * (UNITS_CA + fine) / (UNITS_CA - fine)


def nominal_gain_db(code):
    return 20 * math.log10(nominal_gain(code))


def load_table(path, names=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if not header or len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    table = {name.lower(): data[:, column] for column, name in enumerate(header)}
    for name in names:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}")
    if np.any(np.diff(table[header[0].lower()]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def sample(time, signal, at):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample time outside the simulated interval")
    return np.interp(at, time, signal)


def held_samples(table, clock_level, skip, before=1e-9):
    """Input and output pairs of the pipeline.

    The coarse stage takes the input at a CLK falling edge, and the
    output is read just before the next falling edge, one period later.
    """
    time = table["time"]
    falls = crossings(time, table["v(clk)"], clock_level, rising=False)
    falls = falls[skip:]
    if falls.size < 2:
        raise MeasureError("fewer than two CLK falling edges after the skipped ones")
    vin = sample(time, table["v(src_p)"] - table["v(src_n)"], falls - before)
    vout = sample(time, table["v(outp)"] - table["v(outn)"], falls - before)
    return falls[:-1], vin[:-1], vout[1:]


def least_squares_gain(vin, vout):
    """Slope and offset of vout against vin."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.size != vout.size or vin.size < 2:
        raise MeasureError("need two or more input and output pairs")
    if np.ptp(vin) <= 1e-6 * max(np.max(np.abs(vin)), 1e-12):
        raise MeasureError("input does not vary, so no gain can be fitted")
    slope, offset = np.polyfit(vin, vout, 1)
    return slope, offset


def gain_error_db(vin, vout, code):
    slope, _ = least_squares_gain(vin, vout)
    if slope <= 0:
        raise MeasureError(f"gain {slope:.4g} is not positive")
    return 20 * math.log10(slope) - nominal_gain_db(code)


def settling_time(time, signal, start, end, band):
    """Time from start until signal stays within band of its value at end."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("settling window outside the simulated interval")
    if band <= 0:
        raise MeasureError("settling band must be positive")
    final = sample(time, signal, end)[0]
    window = (time >= start) & (time <= end)
    t, y = time[window], signal[window]
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise MeasureError("signal never enters the band before the window ends")
    # interpolate the entry into the band
    y0, y1 = y[last] - final, y[last + 1] - final
    edge = band if y0 > 0 else -band
    fraction = (edge - y0) / (y1 - y0) if y1 != y0 else 0.0
    return t[last] + fraction * (t[last + 1] - t[last]) - start


def wake_time(times, samples, release, tolerance, steady_count=2):
    """Time from release until every later sample is within tolerance of the last.

    The last sample stands for the final value only if the last steady_count
    samples agree within a tenth of the band, so a slow tail fails.
    """
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.size < 3 or times.size != samples.size:
        raise MeasureError("need three or more samples")
    if steady_count < 2 or times.size < steady_count + 1:
        raise MeasureError(f"need more than {steady_count} samples to check the final value")
    final = samples[-1]
    if final == 0:
        raise MeasureError("final output is zero, so no relative band exists")
    drift = np.ptp(samples[-steady_count:]) / abs(final)
    if drift > 0.1 * tolerance:
        raise MeasureError(f"last {steady_count} samples spread by {drift * 100:.4g}% of final, "
                           f"more than a tenth of the {tolerance * 100:.4g}% band")
    bad = np.nonzero(np.abs(samples - final) > tolerance * abs(final))[0]
    settled = times[bad[-1] + 1] if bad.size else times[0]
    if bad.size and bad[-1] + 1 >= times.size - 1:
        raise MeasureError("output not settled before the last sample")
    return max(settled - release, 0.0)


def worst_error(samples, final):
    """Largest |sample - final| relative to |final|."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0:
        raise MeasureError("no samples")
    if final == 0:
        raise MeasureError("final output is zero, so no relative error exists")
    return float(np.max(np.abs(samples - final)) / abs(final))


def average(time, signal, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("averaging window outside the simulated interval")
    grid = np.linspace(start, end, 20001)
    return np.trapezoid(np.interp(grid, time, signal), grid) / (end - start)


def thd_dbc(samples, cycles, harmonics=9):
    """THD of a coherently sampled sine, harmonics folded into the band."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or not 0 < cycles < count / 2:
        raise MeasureError("need eight or more samples and a tone below Nyquist")
    if math.gcd(int(cycles), count) != 1:
        raise MeasureError("cycles and sample count must be coprime")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = 0.0
    for order in range(2, harmonics + 1):
        folded = (order * cycles) % count
        if folded > count // 2:
            folded = count - folded
        power += spectrum[folded]
    return 10 * math.log10(max(power, 1e-30) / fundamental)
