#!/usr/bin/env python3
"""Doolga control logic through the kit's stock OpenROAD flow."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATFORM = "ihp-sg13g2"
DESIGN = "doolga_ctrl"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"
REPORT_NAMES = ("antennas", "setup_slow", "hold_slow", "setup_fast", "hold_fast")
# OpenSTA reports an unconstrained design with a slack of about 1e30.
NO_PATH_NS = 1e20


class FlowError(RuntimeError):
    """A flow step or report that gives no trustworthy figure."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


def count_drc(path):
    """Violations in the detailed router's DRC report."""
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no DRC report")
    count = 0
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("violation type:"):
                count += 1
            elif count == 0 or not re.match(r"(srcs:|bbox\s*=|congestion)", text):
                raise FlowError(f"{path}:{number}: unexpected line: {text}")
    return count


def read_report(text):
    """Antenna count and worst slacks from the lines that report.tcl prints."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("report "):
            continue
        match = re.fullmatch(r"report (\w+) = (\S+)", line.strip())
        if not match:
            raise FlowError(f"garbled report line: {line}")
        name, value = match.groups()
        if name not in REPORT_NAMES:
            raise FlowError(f"unknown report figure: {name}")
        if name in values:
            raise FlowError(f"{name} reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name}: {value} is not a number") from None
        if not math.isfinite(number):
            raise FlowError(f"{name}: {value} is not finite")
        if name.startswith(("setup", "hold")) and abs(number) >= NO_PATH_NS:
            raise FlowError(f"{name}: no constrained path")
        if name == "antennas" and (number < 0 or number != int(number)):
            raise FlowError(f"antennas: {value} is not a count")
        values[name] = number
    missing = [name for name in REPORT_NAMES if name not in values]
    if missing:
        raise FlowError(f"report lacks {', '.join(missing)}")
    return values


def figures(drc, report):
    """Sign-off figures: violations, and the worst slack at each corner."""
    return {
        "violations": drc + int(report["antennas"]),
        "slack_slow_ns": min(report["setup_slow"], report["hold_slow"]),
        "slack_fast_ns": min(report["setup_fast"], report["hold_fast"]),
    }


def run(command, log_path, env):
    progress(f"running {' '.join(command)} (log {log_path})")
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.readlines()[-20:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} exited with {result.returncode}")
    with open(log_path) as log:
        return log.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    parser.add_argument("--work", default=default_work, help="flow work folder")
    parser.add_argument("--report-only", action="store_true", help="read an earlier run's results")
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        progress("flow: FLOW_HOME does not hold the stock flow")
        return 1
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    platform_dir = os.path.join(flow_home, "platforms", PLATFORM)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")

    env = dict(os.environ)
    env.update({
        "RESULTS_DIR": results,
        "SLOW_LIB": os.path.join(platform_dir, "lib", SLOW_LIB),
        "FAST_LIB": os.path.join(platform_dir, "lib", FAST_LIB),
    })
    try:
        # place and route from a clean work folder
        if not args.report_only:
            for folder in ("results", "logs", "reports", "objects"):
                shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
            run(["make", "-C", flow_home,
                 f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"DOOLGA_ROOT={ROOT}",
                 f"WORK_HOME={work}", "NUM_CORES=1", "finish"],
                os.path.join(work, "flow.log"), dict(os.environ))

        # time the routed design with its parasitics
        text = run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "report.tcl")],
                   os.path.join(work, "report.log"), env)
        report = read_report(text)
        drc = count_drc(os.path.join(reports, "5_route_drc.rpt"))
    except FlowError as error:
        progress(f"flow: {error}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"flow CPU time {usage.ru_utime + usage.ru_stime:.0f} s; "
             f"DRC {drc}, antennas {int(report['antennas'])}; "
             f"slow setup {report['setup_slow']:.3f} hold {report['hold_slow']:.3f} ns; "
             f"fast setup {report['setup_fast']:.3f} hold {report['hold_fast']:.3f} ns")
    for name, value in figures(drc, report).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
