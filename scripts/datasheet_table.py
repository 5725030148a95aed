#!/usr/bin/env python3
"""Datasheet table of the specification rows."""

import argparse
import csv
import fnmatch
import glob
import json
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Command benches simulate no netlist that tells their source.
COMMAND_SOURCES = {
    "model": "model against transistors",
    "dnl": "model",
    "logic": "RTL and model in Icarus",
    "flow": "routed logic",
}


class TableError(Exception):
    """A run folder or configuration that can't give a table."""


def progress(text):
    print(f"datasheet_table: {text}", file=sys.stderr, flush=True)


def read_toml(root, path, seen=()):
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise TableError(f"{path}: no such configuration")
    if path in seen:
        raise TableError(f"{path}: included twice")
    try:
        with open(full, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        below = read_toml(root, other, (*seen, path))
        for key in ("spec", "bench"):
            data[key] = below.get(key, []) + data.get(key, [])
    return data


def configurations(root):
    found = []
    for path in sorted(glob.glob(os.path.join(root, "signoff", "*.toml"))):
        if path.endswith(".limits.toml"):
            continue
        relative = os.path.relpath(path, root)
        data = read_toml(root, relative)
        found.append({
            "name": data.get("name", os.path.basename(path)[:-5]),
            "path": relative,
            "rows": {row["name"]: row for row in data.get("spec", [])},
            "benches": {bench["name"]: bench for bench in data.get("bench", [])},
        })
    if not found:
        raise TableError(f"no configuration in {os.path.join(root, 'signoff')}")
    return found


def read_pending(root):
    path = os.path.join(root, "signoff", "pending")
    rows = []
    if not os.path.isfile(path):
        return rows
    with open(path) as handle:
        for line in handle:
            key, _, reason = line.strip().partition(" ")
            if key:
                rows.append((key, reason.strip()))
    return rows


def pending_reason(pending, config, check, item):
    for key, reason in pending:
        parts = key.split(":")
        if not fnmatch.fnmatch(config, parts[0]) or len(parts) == 1:
            continue
        if parts[1] == "*" or (parts[1] == check and (len(parts) == 2 or fnmatch.fnmatch(item, parts[2]))):
            return reason
    return None


def margin(row, value):
    """Distance inside the row's limits, negative outside."""
    bounds = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    if not bounds:
        raise TableError(f"row {row['name']} has neither min nor max")
    return min(bounds)


def worst(row, values):
    return min(values, key=lambda pair: margin(row, pair[0]))


def read_values(folder, rows):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        if name not in rows:
            raise TableError(f"{path}:{number}: row {name} is in no configuration")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text} is not finite")
        if unit != rows[name].get("unit", ""):
            raise TableError(f"{path}:{number}: unit {unit!r}, the row has {rows[name].get('unit', '')!r}")
        if not where.strip():
            raise TableError(f"{path}:{number}: no corner")
        found.setdefault(name, []).append((value, where.strip()))
    progress(f"{path}: {len(lines) - 1} values")
    return found


def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no report; run signoff run first")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise TableError(f"{path}: not a report")
    for key, kind in (("verdict", str), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise TableError(f"{path}: no {key}")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("items"), list) or "status" not in check:
            raise TableError(f"{path}: check {name} has no status or items")
        for item in check["items"]:
            if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
                raise TableError(f"{path}: check {name} has an item without name, status or text")
    if "spec" not in report["checks"]:
        raise TableError(f"{path}: the run has no spec check")
    return report


def source(folders, bench, entry, about):
    """What a bench simulated, from the netlists of its runs."""
    if "deck" not in entry:
        if bench not in COMMAND_SOURCES:
            raise TableError(f"command bench {bench}: no source is known for it; add it to COMMAND_SOURCES")
        return COMMAND_SOURCES[bench]
    netlists = [path for folder in folders for path in glob.glob(os.path.join(folder, "spec", bench, "*", "cells.spice"))]
    if not netlists:
        raise TableError(f"bench {bench}: no run of it in {', '.join(folders)}")
    extracted, cells = set(), False
    for path in netlists:
        with open(path) as handle:
            text = handle.read()
        extracted |= set(re.findall(r"(?m)^\* (\w+), extracted by Magic", text))
        cells = cells or bool(re.search(r"(?im)^\.subckt ", text))
    if not cells:
        raise TableError(f"bench {bench}: its runs simulated no cell")
    drawn = extracted & {"fine_array", "coarse_array"}
    words = {0: "schematic", 1: "extracted array", 2: "extracted arrays"}[len(drawn)]
    return words + ", estimate" if "estimate" in about else words


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within ±{number(high)}{unit}"
        return f"{number(low)} to {number(high)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    return f"at least {number(low)}{unit}"


def where_text(where):
    """'ss_cold code=192 sample 2' reads 'ss_cold, code 192, sample 2'."""
    head, comma, statistic = where.partition(", ")
    words = head.split()
    parts, index = [], 0
    while index < len(words):
        word = words[index]
        name, equals, value = word.partition("=")
        if equals and name and value:
            value = re.sub(r"^(-?\d+)\.0+$", r"\1", value)
            parts.append({"temp": f"{value} C", "vdd": f"{value} V"}.get(name, f"{name} {value}"))
        elif word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 1
        else:
            parts.append(word)
        index += 1
    return ", ".join(parts + [statistic] * bool(comma))


def cell(text):
    return text.replace("|", "\\|").replace("\n", " ")


def row_line(config, row, folders, values, item, pending):
    """One table line; item is the report's spec item, or None in a signoff sim table."""
    bench = row["figure"].rpartition(".")[0]
    if bench not in config["benches"]:
        raise TableError(f"row {row['name']}: no [[bench]] {bench} in {config['path']}")
    about = row.get("about", "")
    reason = pending_reason(pending, config["name"], "spec", row["name"])
    head = f"| `{row['name']}` | {cell(about)} | {cell(limit_text(row))} |"

    # rows with no figure
    if row["name"] not in values:
        if reason is not None:
            status = f"not measured, open: {reason}"
        elif item is not None and item["status"] != "pass":
            status = f"failed: {item['text']}"
        elif folders.sim:
            status = "not run in these folders"
        else:
            raise TableError(f"row {row['name']}: no value in values.csv and no pending row")
        progress(f"{config['name']} {row['name']}: {status}")
        source_text = COMMAND_SOURCES.get(bench, "")
        return f"{head} | | {cell(source_text)} | {cell(status)} |"

    # worst figure and its status
    value, where = worst(row, values[row["name"]])
    met = margin(row, value) >= 0
    status = "met" if met else "missed"
    if row.get("stretch"):
        status = f"stretch, {status}"
    elif item is not None and item["status"] != "pass" and met:
        status = f"failed: {item['text']}"
    if reason is not None and not row.get("stretch"):
        status += f", open: {reason}"
    unit = f" {row['unit']}" if row.get("unit") else ""
    source_text = source(folders.of(bench), bench, config["benches"][bench], about)
    progress(f"{config['name']} {row['name']}: {number(value)}{unit} at {where}, {status}")
    return f"{head} {number(value)}{unit} | {cell(where_text(where))} | {source_text} | {cell(status)} |"


def check_lines(config, report, pending):
    lines = []
    for check, result in report["checks"].items():
        items = result["items"]
        passed = sum(item["status"] == "pass" for item in items)
        others = []
        for item in items:
            if item["status"] == "pass":
                continue
            reason = pending_reason(pending, config["name"], check, item["name"])
            others.append(f"{item['name']} ({'open' if reason is not None else item['status']})")
        lines.append(f"| {config['name']} | {check} | {result['status']} | {passed} of {len(items)} | {cell(', '.join(others))} |")
    return lines


class Folders:
    """Run folders, by configuration for signoff run or all together for signoff sim."""

    def __init__(self, sim, named):
        self.sim = sim
        self.named = named

    def of(self, bench):
        return [folder for folder in self.named if os.path.isdir(os.path.join(folder, "spec", bench))] or self.named


def table_header(heads, sim):
    if sim:
        said = (f"Figures from `signoff sim` runs in {', '.join(f'`{head}`' for head in heads)}. "
                "They are not a sign-off, and a row that no folder holds is marked as not run.")
    else:
        said = f"Figures from {' and '.join(heads)}."
    return [
        BEGIN,
        "<!-- Generated by python3 scripts/datasheet_table.py from a run's spec/values.csv and report.json; rerun it rather than editing. -->",
        "",
        said,
        "",
        "| Row | Description | Limit | Worst | Where | Source | Status |",
        "|---|---|---|---|---|---|---|",
    ]


def generate(root, build=None, sim_folders=None):
    configs = configurations(root)
    pending = read_pending(root)
    body, checks, heads = [], [], []

    # signoff sim folders hold rows of any configuration
    if sim_folders:
        every = {}
        for config in configs:
            for name, row in config["rows"].items():
                if name in every:
                    raise TableError(f"row {name} is in two configurations")
                every[name] = row
        values = {}
        for folder in sim_folders:
            for name, found in read_values(folder, every).items():
                values.setdefault(name, []).extend(found)
        sim_folders = [os.path.normpath(folder) for folder in sim_folders]
        folders = Folders(True, sim_folders)
        for config in configs:
            for row in config["rows"].values():
                body.append(row_line(config, row, folders, values, None, pending))
        return "\n".join(table_header(sim_folders, True) + body + [END])

    # signoff run folders, one for each configuration
    for config in configs:
        folder = os.path.normpath(os.path.join(build, config["name"]))
        report = read_report(folder)
        values = read_values(folder, config["rows"])
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        folders = Folders(False, [folder])
        release = ", release" if report.get("release") else ""
        heads.append(f"`signoff run {config['path']}` (signoff {report.get('version', '?')}{release}, "
                     f"SIGNOFF {report['verdict']}) in `{folder}`")
        for row in config["rows"].values():
            item = items.get(row["name"]) or items.get(f"{row['name']}/schematic")
            body.append(row_line(config, row, folders, values, item, pending))
        checks += check_lines(config, report, pending)
    lines = table_header(heads, False) + body + [
        "",
        "| Configuration | Check | Status | Items passed | Not passed |",
        "|---|---|---|---|---|",
        *checks,
    ]
    return "\n".join(lines + [END])


def rewrite(path, table):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{path}: needs one {BEGIN} line followed by one {END} line")
    start, end = text.index(BEGIN), text.index(END) + len(END)
    with open(path, "w") as handle:
        handle.write(text[:start] + table + text[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="the project's checkout")
    parser.add_argument("--build", help="signoff run folders, one for each configuration (default ROOT/build/signoff)")
    parser.add_argument("--sim", nargs="+", metavar="DIR", help="signoff sim --out folders in place of a signoff run")
    parser.add_argument("--datasheet", help="default ROOT/doc/datasheet.md")
    args = parser.parse_args(argv)
    build = args.build or os.path.join(args.root, "build", "signoff")
    datasheet = args.datasheet or os.path.join(args.root, "doc", "datasheet.md")
    try:
        rewrite(datasheet, generate(args.root, build, args.sim))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    progress(f"wrote the table in {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
