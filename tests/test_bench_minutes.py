"""Bench minutes from run folders with known times."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_minutes  # noqa: E402


def make_run(root, config, bench, corner, seconds):
    folder = root / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", 1000.0), ("run.log", 1000.0 + seconds)):
        path = folder / name
        path.write_text("")
        os.utime(path, (stamp, stamp))


def test_sums_runs_per_bench(tmp_path):
    make_run(tmp_path, "doolga", "gain", "tt", 120)
    make_run(tmp_path, "doolga", "gain", "ss_hot", 60)
    make_run(tmp_path, "doolga", "pd", "tt", 30)
    totals = bench_minutes.bench_minutes(tmp_path)
    assert totals[("doolga", "gain")] == (2, 180.0)
    assert totals[("doolga", "pd")] == (1, 30.0)


def test_empty_or_missing_folder_fails(tmp_path, capsys):
    assert bench_minutes.main(["bench_minutes", str(tmp_path)]) == 1
    assert bench_minutes.main(["bench_minutes", str(tmp_path / "none")]) == 1
