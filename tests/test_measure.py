"""Measurement checks on waveforms with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import doolga_measure as dm  # noqa: E402
import post  # noqa: E402

PERIOD = 500e-9
VDDD = 1.2


def test_nominal_gain_table():
    expected = {0: 0.000, 64: 6.021, 128: 12.041, 160: 14.964, 255: 23.981}
    for code, gain_db in expected.items():
        assert dm.nominal_gain_db(code) == pytest.approx(gain_db, abs=5e-4)


def test_nominal_gain_rejects_bad_code():
    for code in (-1, 256, 12.5):
        with pytest.raises(dm.MeasureError):
            dm.nominal_gain(code)


def test_least_squares_gain_known_line():
    vin = np.array([-0.05, 0.02, 0.04, -0.01])
    slope, offset = dm.least_squares_gain(vin, 5.6 * vin + 0.003)
    assert slope == pytest.approx(5.6, rel=1e-9)
    assert offset == pytest.approx(0.003, abs=1e-12)


def test_gain_error_sign_and_size():
    vin = np.linspace(-0.05, 0.05, 8)
    target = dm.nominal_gain(160)
    high = dm.gain_error_db(vin, vin * target * 10 ** (0.1 / 20), 160)
    low = dm.gain_error_db(vin, vin * target * 10 ** (-0.3 / 20), 160)
    assert high == pytest.approx(0.1, abs=1e-9)
    assert low == pytest.approx(-0.3, abs=1e-9)


def test_least_squares_gain_needs_varied_input():
    with pytest.raises(dm.MeasureError):
        dm.least_squares_gain([0.01, 0.01, 0.01], [0.1, 0.1, 0.1])
    with pytest.raises(dm.MeasureError):
        dm.least_squares_gain([0.01], [0.1])


def test_gain_error_rejects_inverted_output():
    vin = np.linspace(-0.05, 0.05, 4)
    with pytest.raises(dm.MeasureError):
        dm.gain_error_db(vin, -3 * vin, 64)


def test_settling_time_of_exponential():
    time = np.linspace(0, 400e-9, 40001)
    start = 100e-9
    tau = 20e-9
    step = 0.4
    signal = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    band = 4e-4
    expected = tau * math.log(step / band)
    measured = dm.settling_time(time, signal, start, 400e-9, band)
    assert measured == pytest.approx(expected, rel=2e-3)


def test_settling_time_ignores_before_start_and_sees_late_glitch():
    time = np.linspace(0, 100e-9, 10001)
    signal = np.ones_like(time)
    signal[(time > 60e-9) & (time < 61e-9)] = 1.5
    assert dm.settling_time(time, signal, 10e-9, 100e-9, 0.01) == pytest.approx(51e-9, abs=0.05e-9)
    assert dm.settling_time(time, signal, 70e-9, 100e-9, 0.01) == 0.0


def test_settling_time_window_checks():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(dm.MeasureError):
        dm.settling_time(time, time, 0.5e-6, 2e-6, 1e-3)
    with pytest.raises(dm.MeasureError):
        dm.settling_time(time, time, 0.1e-6, 0.9e-6, 0.0)


def test_wake_time_takes_last_excursion():
    times = np.arange(1, 13) * 0.5e-6
    samples = np.full(12, 0.3)
    samples[4] = 0.31
    samples[1] = 0.2
    wake = dm.wake_time(times, samples, 0.25e-6, 1e-3)
    assert wake == pytest.approx(times[5] - 0.25e-6)


def test_wake_time_unsettled_fails():
    times = np.arange(1, 6) * 1e-6
    with pytest.raises(dm.MeasureError):
        dm.wake_time(times, [0.1, 0.2, 0.3, 0.4, 0.5], 0.0, 1e-3)


def test_thd_of_known_distortion():
    count, cycles = 32, 3
    phase = 2 * np.pi * cycles * np.arange(count) / count
    samples = np.sin(phase) + 1e-3 * np.sin(3 * phase) + 2e-3 * np.sin(2 * phase)
    expected = 10 * math.log10(1e-6 + 4e-6)
    assert dm.thd_dbc(samples, cycles) == pytest.approx(expected, abs=0.01)


def test_thd_folds_high_harmonics():
    count, cycles = 32, 7
    phase = 2 * np.pi * cycles * np.arange(count) / count
    samples = np.sin(phase) + 1e-2 * np.sin(3 * phase)
    assert dm.thd_dbc(samples, cycles) == pytest.approx(-40.0, abs=0.01)


def test_thd_rejects_incoherent_record():
    with pytest.raises(dm.MeasureError):
        dm.thd_dbc(np.zeros(32), 4)


def test_average_of_square_wave():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.where(time < 0.25e-6, 4.0, 0.0)
    assert dm.average(time, signal, 0, 1e-6) == pytest.approx(1.0, abs=5e-3)


def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    signal = np.sin(2 * np.pi * time / 2)
    up = dm.crossings(time, signal, 0.5, rising=True)
    down = dm.crossings(time, signal, 0.5, rising=False)
    assert up[0] == pytest.approx(1 / 6, abs=1e-3)
    assert down[0] == pytest.approx(5 / 6, abs=1e-3)


def write_wave(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def pipeline_wave(gain, vin_levels, codes, latency=1):
    """Square CLK, input held per period, output delayed one period."""
    points = []
    count = len(vin_levels)
    for period in range(count + 1):
        base = period * PERIOD
        for offset in np.linspace(0, PERIOD, 101)[:-1]:
            points.append(base + offset)
    time = np.array(points)
    period_index = np.minimum((time // PERIOD).astype(int), count)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDDD, 0.0)
    vin = np.array([vin_levels[min(k, count - 1)] for k in period_index])
    out_index = np.clip(period_index - latency, 0, count - 1)
    out_gain = np.array([gain(codes[k]) for k in out_index])
    vout = np.array([vin_levels[k] for k in out_index]) * out_gain
    code = np.array([codes[min(k, count - 1)] for k in period_index])
    columns = {"time": time, "v(clk)": clock, "v(src_p)": 0.6 + vin / 2, "v(src_n)": 0.6 - vin / 2,
               "v(outp)": 0.6 + vout / 2, "v(outn)": 0.6 - vout / 2}
    for bit in range(8):
        columns[f"v(g{bit})"] = np.where((code >> bit) & 1, VDDD, 0.0)
    return columns


def run_post(tmp_path, bench, columns, capsys, extra=()):
    write_wave(tmp_path / "wave.dat", columns)
    status = post.main([bench, "--dir", str(tmp_path), "--skip", "0", *extra])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def test_post_function_reads_pipeline(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    levels = [0.03, -0.05, 0.01, 0.06, -0.02, 0.04, -0.06, 0.0]
    gain = lambda code: dm.nominal_gain(code) * 10 ** (0.05 / 20)
    status, figures = run_post(tmp_path, "function", pipeline_wave(gain, levels, [160] * 8), capsys)
    assert status == 0
    assert figures["gain_err_db"] == pytest.approx(0.05, abs=2e-3)


def test_post_function_catches_wrong_latency(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    levels = [0.03, -0.05, 0.01, 0.06, -0.02, 0.04, -0.06, 0.0]
    wave = pipeline_wave(dm.nominal_gain, levels, [160] * 8, latency=2)
    status, figures = run_post(tmp_path, "function", wave, capsys)
    assert status != 0 or abs(figures["gain_err_db"]) > 1


def test_post_gain_step_orders_codes(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    levels = [0.02, -0.02, 0.01, 0.02, -0.02, 0.01]
    codes = [191, 191, 191, 192, 192, 192]
    status, figures = run_post(tmp_path, "gain_step", pipeline_wave(dm.nominal_gain, levels, codes), capsys)
    assert status == 0
    expected = dm.nominal_gain_db(192) - dm.nominal_gain_db(191)
    assert figures["step_db"] == pytest.approx(expected, abs=2e-3)
    reversed_codes = [192, 192, 192, 191, 191, 191]
    status, figures = run_post(tmp_path, "gain_step", pipeline_wave(dm.nominal_gain, levels, reversed_codes), capsys)
    assert figures["step_db"] == pytest.approx(expected, abs=2e-3)


def test_post_missing_file_fails(tmp_path):
    assert post.main(["function", "--dir", str(tmp_path)]) != 0


def test_post_garbled_file_fails(tmp_path):
    (tmp_path / "wave.dat").write_text("time v(clk)\n0 0\n1e-9 abc\n")
    assert post.main(["function", "--dir", str(tmp_path)]) != 0
    (tmp_path / "wave.dat").write_text("time v(clk)\n0 0 7\n")
    assert post.main(["function", "--dir", str(tmp_path)]) != 0


def test_post_missing_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    columns = pipeline_wave(dm.nominal_gain, [0.01, -0.01, 0.02], [64] * 3)
    del columns["v(outn)"]
    write_wave(tmp_path / "wave.dat", columns)
    assert post.main(["function", "--dir", str(tmp_path), "--skip", "0"]) != 0



RELEASE = 1.2505e-6


def wake_wave(settled_at, stop=9.02e-6, final=0.36):
    """CLK and PD as in the wakeup deck, output wrong until settled_at."""
    time = np.arange(0, stop, 5e-9)
    clock = np.where(((time - PERIOD / 2) % PERIOD < PERIOD / 2) & (time >= PERIOD / 2), VDDD, 0.0)
    pd = np.where(time < RELEASE, VDDD, 0.0)
    vout = np.where(time < settled_at, 0.5 * final, final)
    return {"time": time, "v(clk)": clock, "v(pd)": pd, "v(outp)": 0.6 + vout / 2, "v(outn)": 0.6 - vout / 2}


def test_post_wakeup_counts_from_release(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    for settled_at, expected in ((4.3e-6, 4.5e-6 - 1e-9 - RELEASE), (2.2e-6, 2.5e-6 - 1e-9 - RELEASE)):
        status, figures = run_post(tmp_path, "wakeup", wake_wave(settled_at), capsys)
        assert status == 0
        assert figures["t_wake_us"] == pytest.approx(expected * 1e6, abs=0.01)


def test_post_wakeup_unsettled_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    write_wave(tmp_path / "wave.dat", wake_wave(8.8e-6))
    assert post.main(["wakeup", "--dir", str(tmp_path)]) != 0


def test_post_wakeup_needs_one_release(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    wave = wake_wave(2.2e-6)
    wave["v(pd)"] = np.full_like(wave["time"], VDDD)
    write_wave(tmp_path / "wave.dat", wave)
    assert post.main(["wakeup", "--dir", str(tmp_path)]) != 0
