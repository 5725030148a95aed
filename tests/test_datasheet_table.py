"""Datasheet results table from a recorded run of a small demo configuration."""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(os.path.join(CASE, "project"), root)
    return root


def table_of(root):
    text = (root / "doc" / "datasheet.md").read_text()
    begin, end = text.index(datasheet_table.BEGIN), text.index(datasheet_table.END)
    return text[:begin], text[begin:end], text[end:]


def test_table_written_between_markers(project):
    status = datasheet_table.main(["--root", str(project), "--build", os.path.join(CASE, "reports")])
    assert status == 0
    before, table, after = table_of(project)
    assert before.startswith("# Demo datasheet")
    assert "Text after the table." in after
    assert "| `settling` | settling at code 255 | at most 240 ns | 196.8 ns | ss_cold | extracted array | met |" in table
    assert "| `bias_running` |" in table and "| schematic |" in table
    assert "not measured, open: the model and its dnl bench are not built yet" in table
    assert "| demo | spec | open | 5 of 6 | dnl (open) |" in table


def test_missing_report_fails(project, tmp_path):
    assert datasheet_table.main(["--root", str(project), "--build", str(tmp_path / "nothing")]) != 0
