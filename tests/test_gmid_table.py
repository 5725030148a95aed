"""Tests of the gm/ID table arithmetic."""

import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("gmid_table", os.path.join(ROOT, "scripts", "gmid_table.py"))
gmid_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gmid_table)

THERMAL_VOLTAGE = 0.025852
SLOPE_FACTOR = 1.3
VDS = 0.3
DELTA_VDS = 0.02
LAMBDA = 0.5


def sweep(current_of_vgs, vgs):
    """Drain currents at VDS and VDS +- DELTA_VDS/2 with channel-length modulation."""
    base = current_of_vgs(vgs)
    high = base * (1 + LAMBDA * (VDS + DELTA_VDS / 2))
    low = base * (1 + LAMBDA * (VDS - DELTA_VDS / 2))
    return base * (1 + LAMBDA * VDS), high, low


def test_exponential_gm_id():
    vgs = np.arange(0.1, 0.3, 0.005)
    current, high, low = sweep(lambda v: 1e-9 * np.exp(v / (SLOPE_FACTOR * THERMAL_VOLTAGE)), vgs)
    gm_id, _, _ = gmid_table.small_signal(vgs, current, high, low, DELTA_VDS, np.full_like(vgs, 1e-15))
    expected = 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    assert np.allclose(gm_id[1:-1], expected, rtol=0.01)


def test_square_law_gm_id():
    vth = 0.35
    vgs = np.arange(0.5, 1.0, 0.005)
    current, high, low = sweep(lambda v: 2e-4 * (v - vth) ** 2, vgs)
    gm_id, _, _ = gmid_table.small_signal(vgs, current, high, low, DELTA_VDS, np.full_like(vgs, 1e-15))
    assert np.allclose(gm_id[1:-1], 2 / (vgs[1:-1] - vth), rtol=0.01)


def test_output_conductance():
    vgs = np.arange(0.5, 1.0, 0.01)
    current, high, low = sweep(lambda v: 2e-4 * (v - 0.35) ** 2, vgs)
    _, gds_id, _ = gmid_table.small_signal(vgs, current, high, low, DELTA_VDS, np.full_like(vgs, 1e-15))
    assert np.allclose(gds_id, LAMBDA / (1 + LAMBDA * VDS), rtol=1e-6)


def test_transit_frequency():
    vgs = np.arange(0.5, 1.0, 0.01)
    current, high, low = sweep(lambda v: 1e-4 * (v - 0.4), vgs)
    cgg = np.full_like(vgs, 10e-15)
    _, _, ft = gmid_table.small_signal(vgs, current, high, low, DELTA_VDS, cgg)
    gm = 1e-4 * (1 + LAMBDA * VDS)
    assert np.allclose(ft, gm / (2 * math.pi * 10e-15), rtol=1e-6)


def test_falling_sweep_is_refused():
    vgs = np.arange(0.5, 1.0, 0.01)[::-1]
    current, high, low = sweep(lambda v: 2e-4 * (v - 0.35) ** 2, vgs)
    with pytest.raises(ValueError):
        gmid_table.small_signal(vgs, current, high, low, DELTA_VDS, np.full_like(vgs, 1e-15))


@pytest.mark.parametrize("damage", ["nan", "short", "negative", "empty"])
def test_damaged_sweep_is_refused(damage):
    vgs = np.arange(0.5, 1.0, 0.01)
    current, high, low = sweep(lambda v: 2e-4 * (v - 0.35) ** 2, vgs)
    cgg = np.full_like(vgs, 1e-15)
    if damage == "nan":
        current[3] = np.nan
    elif damage == "short":
        high = high[:-1]
    elif damage == "negative":
        current[0] = -current[0]
    else:
        vgs = current = high = low = cgg = np.array([])
    with pytest.raises(ValueError):
        gmid_table.small_signal(vgs, current, high, low, DELTA_VDS, cgg)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid_table.read_sweep(str(tmp_path / "absent.txt"), 2)


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("v-sweep i(vd)\n0.0 1e-9\n0.1 1e-8\n0.2 ## \n0.3 1e-6\n")
    with pytest.raises(ValueError):
        gmid_table.read_sweep(str(path), 2)


def test_wrong_columns_are_refused(tmp_path):
    path = tmp_path / "columns.txt"
    path.write_text("v-sweep i(vd)\n0.0 1e-9\n0.1 1e-8 3\n0.2 1e-7\n0.3 1e-6\n")
    with pytest.raises(ValueError):
        gmid_table.read_sweep(str(path), 2)


def test_good_file_is_read(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("v-sweep i(vd)\n0.0 1e-9\n0.1 1e-8\n0.2 1e-7\n0.3 1e-6\n")
    vgs, current = gmid_table.read_sweep(str(path), 2)
    assert vgs[2] == pytest.approx(0.2)
    assert current[3] == pytest.approx(1e-6)
