"""Bench minutes from run folders with known times."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_minutes  # noqa: E402


def make_run(root, config, bench, corner, seconds, names=("run.sp", "run.log")):
    folder = root / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, stamp in ((names[0], 1000.0), (names[1], 1000.0 + seconds)):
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


def test_counts_command_benches(tmp_path):
    make_run(tmp_path, "doolga", "model", "tt", 300, ("command.log.cmd", "command.log"))
    make_run(tmp_path, "doolga", "model", "ff_hot", 90, ("command.log.cmd", "command.log"))
    make_run(tmp_path, "doolga", "gain", "tt", 45)
    totals = bench_minutes.bench_minutes(tmp_path)
    assert totals[("doolga", "model")] == (2, 390.0)
    assert totals[("doolga", "gain")] == (1, 45.0)


def test_command_without_its_log_is_not_counted(tmp_path):
    folder = tmp_path / "doolga" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("")
    assert bench_minutes.bench_minutes(tmp_path) == {}


def test_empty_or_missing_folder_fails(tmp_path, capsys):
    assert bench_minutes.main(["bench_minutes", str(tmp_path)]) == 1
    assert bench_minutes.main(["bench_minutes", str(tmp_path / "none")]) == 1
