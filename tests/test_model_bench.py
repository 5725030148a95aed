"""Model bench arithmetic on made-up block figures and samples."""

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import doolga_measure as dm  # noqa: E402
import model_bench  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def fine_figures(ca=1213.0, unit=6.32, wire=0.5, total_extra=100.0, mutual=0.2):
    figures = {}
    for node, own, other, own_in, other_in in (("sp", "vop", "von", "vip", "vin"),
                                               ("sn", "von", "vop", "vin", "vip")):
        figures[f"hold0_{own}_{node}"] = ca
        figures[f"hold0_{other}_{node}"] = wire
        for bit in range(6):
            figures[f"hold{bit + 1}_{other}_{node}"] = wire + unit * 2 ** bit
            figures[f"hold{bit + 1}_{own}_{node}"] = ca
        figures[f"sample0_{own_in}_{node}"] = ca + 2 * wire
        figures[f"sample0_{other_in}_{node}"] = wire / 2
        figures[f"sample63_{own_in}_{node}"] = ca + 63 * unit
        figures[f"sample63_{other_in}_{node}"] = wire / 2
        figures[f"hold0_{node}_{node}"] = ca + 63 * unit + total_extra
    figures["hold0_sp_sn"] = mutual
    figures["hold0_sn_sp"] = mutual
    return figures


def test_fine_parameters_keep_the_total():
    figures = fine_figures()
    params = model_bench.fine_parameters(figures)
    assert params["C_FINE_A_P"] == 1213.0
    assert params["C_FINE_X5_N"] == pytest.approx(6.32 * 32)
    assert params["C_FINE_WIRE_IN_OWN_P"] == pytest.approx(1.0)
    assert params["C_FINE_SUM_PN"] == pytest.approx(0.2)
    total = (params["C_FINE_A_P"] + sum(params[f"C_FINE_X{bit}_P"] for bit in range(6))
             + params["C_FINE_WIRE_IN_OWN_P"] + params["C_FINE_WIRE_IN_OTHER_P"]
             + params["C_FINE_WIRE_OUT_OWN_P"] + params["C_FINE_WIRE_OUT_OTHER_P"]
             + params["C_FINE_SUM_P"] + params["C_FINE_SUM_PN"])
    assert total == pytest.approx(figures["hold0_sp_sp"])


def test_fine_parameters_need_every_figure():
    figures = fine_figures()
    del figures["hold4_von_sp"]
    with pytest.raises(model_bench.BenchError, match="hold4_von_sp"):
        model_bench.fine_parameters(figures)


def test_coarse_groups_from_codes():
    figures = {}
    groups = {"one": 250.0, "spare": 251.0, "two": 500.0, "four": 1000.0}
    flips = {3: ["one"], 2: ["two"], 1: ["four"], 0: ["one", "spare", "two", "four"]}
    for code, names in flips.items():
        for out, node, other in (("outp", "sp", "sn"), ("outn", "sn", "sp")):
            floating = 20.0 if code else 0.2
            figures[f"code{code}_{out}_{node}"] = sum(groups[name] for name in names) + floating
            figures[f"code{code}_{out}_{other}"] = floating
    figures["code0_sp_sp"] = sum(groups.values()) + 20.0
    figures["code0_sn_sn"] = sum(groups.values()) + 21.0
    params = model_bench.coarse_parameters(figures)
    assert params["C_COARSE_SPARE_P"] == pytest.approx(251.0)
    assert params["C_COARSE_FOUR_N"] == pytest.approx(1000.0)
    assert params["C_COARSE_SUM_N"] == pytest.approx(21.0)


def test_gain_sequence_has_both_signs():
    sequence = model_bench.gain_sequence([0, 255])
    assert [code for code, _ in sequence] == [0, 255, 255, 0]
    assert sequence[1][1] == pytest.approx(0.36 / dm.nominal_gain(255))
    assert sequence[2][1] == -sequence[1][1]


def test_gains_by_code_removes_offset():
    samples = [(64, 0.1, 0.2 + 0.01), (64, -0.1, -0.2 + 0.01)]
    assert model_bench.gains_by_code(samples)[64] == pytest.approx(2.0)
    with pytest.raises(model_bench.BenchError, match="lacks one input sign"):
        model_bench.gains_by_code(samples[:1])


def test_code_errors_worst_sample():
    gain = dm.nominal_gain(192) * 10 ** (0.1 / 20)
    samples = [(192, 0.02, 0.02 * gain), (192, -0.02, -0.02 * gain)]
    assert model_bench.code_errors(samples) == pytest.approx(0.1, abs=1e-9)


def test_transistor_deck_words_and_inputs():
    sequence = model_bench.gain_sequence([191, 192])
    deck = model_bench_deck(sequence)
    assert "Vg6 g6_s 0 pwl(0 {0*vddd}" in deck
    assert deck.count("Vdiff vd 0 pwl(") == 1
    assert ".include benches/harness_macro.spice" in deck
    assert "quit 1" in deck


def model_bench_deck(sequence):
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    old = {key: os.environ.get(key) for key in env}
    os.environ.update(env)
    try:
        return model_bench.transistor_deck(sequence)
    finally:
        for key, value in old.items():
            if value is None:
                os.environ.pop(key)
            else:
                os.environ[key] = value


def test_model_gives_nominal_gain_with_ideal_parts(tmp_path):
    params = {f"A_{stage}_{k}": 1e9 for stage in ("COARSE", "FINE") for k in range(9)}
    params.update({"TAU_COARSE_NS": 0.0, "TAU_FINE_NS": 0.0, "C_COARSE_SUM_P": 0.0, "C_COARSE_SUM_N": 0.0,
                   "C_FINE_SUM_P": 0.0, "C_FINE_SUM_N": 0.0, "C_FINE_A_P": 192.0, "C_FINE_A_N": 192.0})
    for side in "PN":
        params.update({f"C_COARSE_ONE_{side}": 1.0, f"C_COARSE_SPARE_{side}": 1.0,
                       f"C_COARSE_TWO_{side}": 2.0, f"C_COARSE_FOUR_{side}": 4.0})
        params.update({f"C_FINE_X{bit}_{side}": float(2 ** bit) for bit in range(6)})
    codes = [0, 63, 64, 191, 192, 255]
    sequence = model_bench.gain_sequence(codes)
    samples = model_bench.model_samples(str(tmp_path), params, sequence, 1.2)
    gains = model_bench.gains_by_code(samples)
    for code in codes:
        assert 20 * math.log10(gains[code]) == pytest.approx(dm.nominal_gain_db(code), abs=1e-4)


def test_model_bench_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main(["model"]) != 0


def test_logic_bench_counts(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_bench.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout
    assert "reset_unknowns = 0" in result.stdout
