"""Tests of the crossing record."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402


def test_parse_figures_by_corner():
    text = ("blk_clkgen_tran ff_hot_wcs: nonoverlap_min_ns=1.71, nonoverlap_max_ns=2.9\n"
            "noise tt_bcs temp=85: vin_rms_uv=98.5\n"
            "row noise, met on the schematic: 98.5 uV\n")
    assert crossings.parse_figures(text, "blk_clkgen_tran") == {
        "ff_hot_wcs": {"nonoverlap_min_ns": 1.71, "nonoverlap_max_ns": 2.9}}
    assert crossings.parse_figures(text, "noise") == {"tt_bcs": {"vin_rms_uv": 98.5}}


def test_parse_figures_garbled_value_fails():
    with pytest.raises(ValueError):
        crossings.parse_figures("startup tt_wcs: t_start_us=fast", "startup")


def test_verdict_both_bounds():
    assert crossings.verdict(3.1, (1.5, 3.0)) == "over 3.0"
    assert crossings.verdict(1.4, (1.5, 3.0)) == "under 1.5"
    assert crossings.verdict(2.0, (1.5, 3.0)) == "met"
    assert crossings.verdict(-2.0, (None, 0.5)) == "met"


def test_report_lists_misses_and_missing_figures():
    results = [("clkgen", "blk_clkgen_tran", {"nonoverlap_max_ns": (None, 3.0)}, 0,
                {"ff_hot_wcs": {"nonoverlap_max_ns": 3.11}}, "build/x")]
    text, misses = crossings.report(results)
    assert "3.11 (over 3.0)" in text
    assert any("over 3.0" in miss for miss in misses)
    assert any("missing at tt_wcs" in miss for miss in misses)


def test_report_failed_run_is_a_miss():
    text, misses = crossings.report([("bias", "startup", {}, 1, {}, "build/x")])
    assert "The run failed" in text
    assert misses


def test_parse_figures_keeps_ranges():
    text = "blk_clkgen_tran ff_hot_lowv: gap=1.67e-09..2.34e-09, nonoverlap_min_ns=1.67\n"
    assert crossings.parse_figures(text, "blk_clkgen_tran") == {
        "ff_hot_lowv": {"gap": (1.67e-09, 2.34e-09), "nonoverlap_min_ns": 1.67}}
    text, _ = crossings.report([("clkgen", "blk_clkgen_tran", {}, 0,
                                 {"ff_hot_lowv": {"gap": (1.67e-09, 2.34e-09)}}, "build/x")])
    assert "1.67e-09 to 2.34e-09" in text


def test_parse_figures_garbled_range_fails():
    with pytest.raises(ValueError):
        crossings.parse_figures("blk_clkgen_tran tt_wcs: gap=1e-9..fast", "blk_clkgen_tran")
