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


def pipeline_wave(gain, vin_levels, codes, latency=1, switch=0.0, kicks=None):
    """Square CLK, input held per period, output delayed one period.

    The word of sample k appears on G switch seconds after the CLK rise that
    opens period k (earlier for a negative switch), and kicks scales the held
    output of the samples that it names.
    """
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
    for index, factor in (kicks or {}).items():
        vout[(out_index == index) & (period_index > index)] *= factor
    word_index = np.clip(((time - switch) // PERIOD).astype(int), 0, count)
    code = np.array([codes[min(k, count - 1)] for k in word_index])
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


def test_post_gain_step_leaves_out_kicked_sample(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    levels = [0.02, -0.015, 0.015, 0.015, -0.02, 0.01]
    codes = [191, 191, 191, 192, 192, 192]
    expected = dm.nominal_gain_db(192) - dm.nominal_gain_db(191)

    # word changes 0.5 ns after a rise, inside the hold of the last 191 sample
    wave = pipeline_wave(dm.nominal_gain, levels, codes, switch=0.5e-9, kicks={2: 1.085})
    status, figures = run_post(tmp_path, "gain_step", wave, capsys)
    assert status == 0
    assert figures["step_db"] == pytest.approx(expected, abs=1e-4)

    # word changes 20 ns after a fall, once the last 191 output is read
    codes = [191, 191, 191, 191, 192, 192]
    wave = pipeline_wave(dm.nominal_gain, levels, codes, switch=-PERIOD / 2 + 20e-9, kicks={3: 0.9})
    status, figures = run_post(tmp_path, "gain_step", wave, capsys)
    assert status == 0
    assert figures["step_db"] == pytest.approx(expected, abs=1e-4)
    assert figures["gain_low_db"] == pytest.approx(dm.nominal_gain_db(191), abs=1e-4)


def test_post_gain_step_needs_two_clean_samples_a_code(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    levels = [0.02, -0.015, 0.015, -0.02, 0.01]
    codes = [191, 191, 192, 192, 192]
    wave = pipeline_wave(dm.nominal_gain, levels, codes, switch=0.5e-9)
    status, _ = run_post(tmp_path, "gain_step", wave, capsys)
    assert status != 0


def test_post_gain_step_rejects_codes_apart(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    levels = [0.02, -0.02, 0.01, 0.02, -0.02, 0.01]
    for codes in ([191, 191, 191, 193, 193, 193], [191] * 6):
        status, _ = run_post(tmp_path, "gain_step", pipeline_wave(dm.nominal_gain, levels, codes), capsys)
        assert status != 0


def test_post_gain_step_catches_a_fall(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    levels = [0.02, -0.02, 0.01, 0.02, -0.02, 0.01]
    codes = [191, 191, 191, 192, 192, 192]
    gain = lambda code: dm.nominal_gain(code) * (10 ** (-0.15 / 20) if code == 192 else 1)
    status, figures = run_post(tmp_path, "gain_step", pipeline_wave(gain, levels, codes), capsys)
    assert status == 0
    expected = dm.nominal_gain_db(192) - dm.nominal_gain_db(191) - 0.15
    assert expected < 0
    assert figures["step_db"] == pytest.approx(expected, abs=1e-4)


def test_post_gain_step_missing_word_bit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    wave = pipeline_wave(dm.nominal_gain, [0.02, -0.02, 0.01, 0.02, -0.02, 0.01], [191] * 3 + [192] * 3)
    del wave["v(g6)"]
    status, _ = run_post(tmp_path, "gain_step", wave, capsys)
    assert status != 0


# THD from the held output


def sine_levels(count, cycles, second, third, amplitude=0.05):
    phase = 2 * np.pi * cycles * np.arange(count) / 32
    return amplitude * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))


def test_post_thd_of_known_record(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    gain = lambda code: 4.0
    for second, third in ((2e-3, 1e-3), (1e-3, 2e-3)):
        levels = sine_levels(36, 3, second, third)
        status, figures = run_post(tmp_path, "thd", pipeline_wave(gain, levels, [128] * 36), capsys)
        assert status == 0
        assert figures["thd_dbc"] == pytest.approx(10 * math.log10(1e-6 + 4e-6), abs=0.01)
        assert figures["amplitude_vpp"] == pytest.approx(4.0 * np.ptp(levels[-32:]), rel=1e-6)


def test_post_thd_reads_the_output_not_the_input(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    gain = lambda code: 1.0
    wave = pipeline_wave(gain, sine_levels(36, 3, 0.0, 0.01), [128] * 36)
    clean = pipeline_wave(gain, sine_levels(36, 3, 0.0, 0.0), [128] * 36)
    wave["v(src_p)"], wave["v(src_n)"] = clean["v(src_p)"], clean["v(src_n)"]
    status, figures = run_post(tmp_path, "thd", wave, capsys)
    assert status == 0
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_post_thd_rejects_short_or_incoherent_records(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    gain = lambda code: 1.0
    status, _ = run_post(tmp_path, "thd", pipeline_wave(gain, sine_levels(20, 3, 0, 0), [128] * 20), capsys)
    assert status != 0
    wave = pipeline_wave(gain, sine_levels(36, 3, 0, 0), [128] * 36)
    status, _ = run_post(tmp_path, "thd", wave, capsys, extra=["--cycles", "4"])
    assert status != 0


# wake-up and READY

RELEASE = 1.2505e-6
READY_AT = RELEASE + 4.5e-6


def wake_wave(settled_at=4.3e-6, stop=9.02e-6, final=0.36, error=-0.5, shape=None, ready_at=READY_AT):
    """CLK and PD as in the wakeup deck, output off by error until settled_at.

    shape, a function of time, gives the relative output error in place of the step.
    """
    time = np.arange(0, stop, 5e-9)
    clock = np.where(((time - PERIOD / 2) % PERIOD < PERIOD / 2) & (time >= PERIOD / 2), VDDD, 0.0)
    pd = np.where(time < RELEASE, VDDD, 0.0)
    relative = shape(time) if shape else np.where(time < settled_at, error, 0.0)
    vout = final * (1 + relative)
    ready = np.where(time >= ready_at, VDDD, 0.0) if ready_at is not None else np.zeros_like(time)
    return {"time": time, "v(clk)": clock, "v(pd)": pd, "v(outp)": 0.6 + vout / 2,
            "v(outn)": 0.6 - vout / 2, "v(ready)": ready}


def read_times(stop=9.02e-6):
    """Output reads of the wakeup deck, 1 ns before each CLK fall after the release."""
    falls = np.arange(1, int(stop / PERIOD) + 1) * PERIOD
    return falls[falls > RELEASE] - 1e-9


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


def test_wake_time_band_edges():
    times = np.arange(1, 13) * 0.5e-6
    for sign in (1, -1):
        for error, expected in ((0.9e-3, times[0]), (1.1e-3, times[6]), (0.5e-3, times[0]), (2e-3, times[6])):
            samples = np.full(12, -0.3)
            samples[:6] *= 1 + sign * error
            assert dm.wake_time(times, samples, 0.0, 1e-3) == pytest.approx(expected)


def test_wake_time_rejects_a_slow_tail():
    # 0.5% at 4.75 us after the release, decaying with a time constant of 5 us
    reads = read_times(7.02e-6)
    samples = 0.36 * (1 + 5e-3 * np.exp(-(reads - RELEASE - 4.75e-6) / 5e-6))
    with pytest.raises(dm.MeasureError):
        dm.wake_time(reads, samples, RELEASE, 1e-3)


def test_wake_time_last_samples_within_a_tenth_of_the_band():
    times = np.arange(1, 13) * 0.5e-6
    for spread, settles in ((0.9e-4, True), (1.1e-4, False), (-0.9e-4, True), (-1.1e-4, False)):
        samples = np.full(12, 0.3)
        samples[:3] = 0.2
        samples[-2] = 0.3 * (1 + spread)
        if settles:
            assert dm.wake_time(times, samples, 0.0, 1e-3) == pytest.approx(times[3])
        else:
            with pytest.raises(dm.MeasureError):
                dm.wake_time(times, samples, 0.0, 1e-3)


def test_worst_error_picks_the_largest_either_side():
    for samples in ([0.3006, 0.2997, 0.3], [0.2997, 0.3006, 0.3], [0.2994, 0.3003, 0.3], [0.3003, 0.2994, 0.3]):
        assert dm.worst_error(samples, 0.3) == pytest.approx(2e-3, rel=1e-6)
    assert dm.worst_error([-0.3003, -0.3], -0.3) == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(dm.MeasureError):
        dm.worst_error([], 0.3)
    with pytest.raises(dm.MeasureError):
        dm.worst_error([0.1], 0.0)


def test_post_wakeup_counts_from_release(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    for settled_at, expected in ((4.3e-6, 4.5e-6 - 1e-9 - RELEASE), (2.2e-6, 2.5e-6 - 1e-9 - RELEASE)):
        status, figures = run_post(tmp_path, "wakeup", wake_wave(settled_at), capsys)
        assert status == 0
        assert figures["t_wake_us"] == pytest.approx(expected * 1e6, abs=0.01)


def test_post_wakeup_band_edges(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    first = read_times()[0] - RELEASE
    late = 4.5e-6 - 1e-9 - RELEASE
    for error, expected in ((5e-4, first), (-9e-4, first), (1.1e-3, late), (-2e-3, late)):
        status, figures = run_post(tmp_path, "wakeup", wake_wave(4.3e-6, error=error), capsys)
        assert status == 0
        assert figures["t_wake_us"] == pytest.approx(expected * 1e6, abs=0.01)


def test_post_wakeup_slow_tail_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    tail = lambda time: 5e-3 * np.exp(-(time - RELEASE - 4.75e-6) / 5e-6)
    status, _ = run_post(tmp_path, "wakeup", wake_wave(stop=7.02e-6, shape=tail), capsys)
    assert status != 0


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


def ready_shape(errors, before=0.05):
    """Relative error before READY, then the given errors on successive reads."""
    reads = read_times()
    after = reads[reads > READY_AT]

    def shape(time):
        relative = np.where(time < READY_AT, before, 0.0)
        for read, error in zip(after, errors):
            relative = np.where((time > read - 0.25e-6) & (time <= read + 0.25e-6), error, relative)
        return relative

    return shape


def test_post_wakeup_ready_error_after_ready_only(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    for final in (0.36, -0.36):
        for errors in ((8e-4, -3e-4), (-3e-4, 8e-4), (3e-3, 0.0)):
            wave = wake_wave(final=final, shape=ready_shape(errors))
            status, figures = run_post(tmp_path, "wakeup", wave, capsys)
            assert status == 0
            assert figures["ready_err_pct"] == pytest.approx(max(abs(e) for e in errors) * 100, rel=1e-4)
            assert figures["t_ready_us"] == pytest.approx(4.5, abs=0.01)


def test_post_wakeup_ready_counts_the_first_read_after_it(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    # READY half a period earlier takes in the read at 4.25 us, which is 0.2% off
    settle = lambda time: np.where(time < RELEASE + 4.3e-6, 2e-3, 0.0)
    for ready_at, expected in ((READY_AT, 0.0), (READY_AT - 0.5e-6, 0.2)):
        wave = wake_wave(shape=settle, ready_at=ready_at)
        status, figures = run_post(tmp_path, "wakeup", wave, capsys)
        assert status == 0
        assert figures["ready_err_pct"] == pytest.approx(expected, abs=1e-6)


def test_post_wakeup_ready_faults_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    time = wake_wave()["time"]
    never = wake_wave(ready_at=None)
    early = wake_wave()
    early["v(ready)"] = np.where(time > 1.0e-6, VDDD, 0.0)
    pulse = wake_wave()
    pulse["v(ready)"] = np.where((time > 2e-6) & (time < 2.1e-6) | (time > READY_AT), VDDD, 0.0)
    drop = wake_wave()
    drop["v(ready)"] = np.where((time > READY_AT) & (time < 8e-6), VDDD, 0.0)
    late = wake_wave(ready_at=8.999e-6)
    missing = wake_wave()
    del missing["v(ready)"]
    for wave in (never, early, pulse, drop, late, missing):
        status, _ = run_post(tmp_path, "wakeup", wave, capsys)
        assert status != 0


# settling of both signs

FINE_GAIN = dm.nominal_gain(255) / 8
BAND = post.SETTLE_FRACTION * post.FULL_SCALE_PP
CLOCK_RISES = [0.25e-6, 0.75e-6, 1.25e-6, 1.75e-6, 3.0e-6, 5.0e-6]
CLOCK_FALLS = [0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6, 4.0e-6, 6.0e-6]


def exponential(tau):
    return lambda elapsed: 1 - np.exp(-elapsed / tau)


def overshoot(offset, until=100e-9):
    """Jump to the final value plus offset (relative to the step), then to the final value."""
    return lambda elapsed: np.where(elapsed < until, 1 + offset, 1.0)


def settling_wave(shapes, first="pos", step=0.4):
    """CLK of the settling deck: coarse and fine holds of one sign, then the other.

    shapes maps (stage, sign) to the response from the start of that hold.
    """
    time = np.arange(0, 6.01e-6, 0.25e-9)
    clock = np.zeros_like(time)
    for rise, fall in zip(CLOCK_RISES, CLOCK_FALLS):
        clock += np.clip((time - rise) / 1e-9, 0, 1) - np.clip((time - fall) / 1e-9, 0, 1)
    clock *= VDDD
    fine = np.zeros_like(time)
    coarse = np.zeros_like(time)
    signs = (first, "neg" if first == "pos" else "pos")
    holds = {"coarse": [(2.0e-6, 3.0e-6), (4.0e-6, 5.0e-6)], "fine": [(3.0e-6, 4.0e-6), (5.0e-6, 6.0e-6)]}
    for stage, output, size in (("fine", fine, step), ("coarse", coarse, step / FINE_GAIN)):
        for (start, end), sign in zip(holds[stage], signs):
            start += 0.5e-9
            inside = (time >= start) & (time < end)
            value = (1 if sign == "pos" else -1) * size
            output[inside] = value * shapes[(stage, sign)](time[inside] - start)
    return {"time": time, "v(clk)": clock, "v(outp)": 0.6 + fine / 2, "v(outn)": 0.6 - fine / 2,
            "v(xdut.cop)": 0.6 + coarse / 2, "v(xdut.con)": 0.6 - coarse / 2}


def test_stretched_pulses_pick_the_holds(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    table = settling_wave({key: exponential(20e-9) for key in
                           (("fine", "pos"), ("fine", "neg"), ("coarse", "pos"), ("coarse", "neg"))})
    high = post.stretched_pulses(table, high=True)
    low = post.stretched_pulses(table, high=False)
    assert np.allclose(high, [(3.0005e-6, 4.0005e-6), (5.0005e-6, 6.0005e-6)], atol=1e-11)
    assert np.allclose(low, [(2.0005e-6, 3.0005e-6), (4.0005e-6, 5.0005e-6)], atol=1e-11)
    table["v(clk)"] = np.where((table["time"] % PERIOD) < PERIOD / 2, VDDD, 0.0)
    with pytest.raises(dm.MeasureError):
        post.stretched_pulses(table, high=True)


TAUS = {("fine", "pos"): 20e-9, ("fine", "neg"): 26e-9, ("coarse", "pos"): 23e-9, ("coarse", "neg"): 17e-9}


@pytest.mark.parametrize("first", ["pos", "neg"])
@pytest.mark.parametrize("swap_stages", [False, True])
@pytest.mark.parametrize("swap_signs", [False, True])
def test_post_settling_of_exponentials(tmp_path, capsys, monkeypatch, first, swap_stages, swap_signs):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    taus = dict(TAUS)
    if swap_stages:
        taus = {(("coarse" if stage == "fine" else "fine"), sign): tau for (stage, sign), tau in taus.items()}
    if swap_signs:
        taus = {(stage, ("neg" if sign == "pos" else "pos")): tau for (stage, sign), tau in taus.items()}
    wave = settling_wave({key: exponential(tau) for key, tau in taus.items()}, first=first)
    status, figures = run_post(tmp_path, "settling", wave, capsys)
    assert status == 0

    # 0.4 V step into a 0.4 mV band, the same ratio for the coarse output
    expected = {key: tau * math.log(0.4 / BAND) * 1e9 for key, tau in taus.items()}
    for (stage, sign), value in expected.items():
        assert figures[f"t_{stage}_{sign}_ns"] == pytest.approx(value, rel=1e-3)
    assert figures["t_fine_ns"] == pytest.approx(max(expected[("fine", s)] for s in ("pos", "neg")), rel=1e-3)
    assert figures["t_coarse_ns"] == pytest.approx(max(expected[("coarse", s)] for s in ("pos", "neg")), rel=1e-3)
    assert figures["t_settle_ns"] == pytest.approx(max(expected.values()), rel=1e-3)


@pytest.mark.parametrize("stage", ["fine", "coarse"])
@pytest.mark.parametrize("sign", ["pos", "neg"])
def test_post_settling_band_edges(tmp_path, capsys, monkeypatch, stage, sign):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    # 0.05% of 0.8 Vpp is a tenth of a percent of the 0.4 V step, on either output
    for offset, expected in ((0.9e-3, 0.0), (-0.9e-3, 0.0), (1.1e-3, 100.0), (-1.1e-3, 100.0)):
        shapes = {key: exponential(5e-9) for key in TAUS}
        shapes[(stage, sign)] = overshoot(offset)
        status, figures = run_post(tmp_path, "settling", settling_wave(shapes), capsys)
        assert status == 0
        assert figures[f"t_{stage}_{sign}_ns"] == pytest.approx(expected, abs=0.3)


def test_post_settling_bad_waves_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    shapes = {key: exponential(tau) for key, tau in TAUS.items()}

    # one sign only, as with a single stretched sample
    one_sign = settling_wave(shapes)
    time = one_sign["time"]
    for name in ("v(outp)", "v(outn)", "v(xdut.cop)", "v(xdut.con)"):
        one_sign[name] = np.where(time < 4.0e-6, one_sign[name], 1.2 - one_sign[name])
    small = settling_wave(shapes, step=0.2)
    unstretched = settling_wave(shapes)
    unstretched["v(clk)"] = np.where((time % PERIOD) < PERIOD / 2, VDDD, 0.0)
    missing = settling_wave(shapes)
    del missing["v(xdut.con)"]
    for wave in (one_sign, small, unstretched, missing):
        status, _ = run_post(tmp_path, "settling", wave, capsys)
        assert status != 0

    # a hold still moving at its end reads nearly the whole hold
    unsettled = settling_wave({**shapes, ("fine", "neg"): exponential(300e-9)})
    status, figures = run_post(tmp_path, "settling", unsettled, capsys)
    assert status == 0
    assert figures["t_settle_ns"] > 900
