#!/usr/bin/env python3
"""Doolga control logic benches in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
BENCHES = (
    ("tb_doolga", ["benches/logic/tb_doolga.sv", "rtl/doolga_ctrl.sv", "model/doolga_model.sv"], "failures"),
    ("tb_reset", ["benches/logic/tb_reset.sv", "rtl/doolga_ctrl.sv"], "reset_unknowns"),
)


def run(top, sources, figure, work):
    """Compile and run one bench, and return its count; any error raises."""
    image = os.path.join(work, f"{top}.vvp")
    log = os.path.join(work, f"{top}.log")
    paths = [os.path.join(ROOT, s) for s in sources]
    paths += [os.path.join(CELLS, "sg13g2_udp.v"), os.path.join(CELLS, "sg13g2_stdcell.v")]
    compile_ = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + paths,
                              capture_output=True, text=True)
    # Icarus says 'sorry' to the cells' edge-sensitive ifnone specify paths, which it ignores.
    messages = [line for line in compile_.stderr.splitlines() if ": sorry: ifnone" not in line]
    if compile_.returncode != 0 or messages:
        sys.stderr.write("\n".join(messages) + "\n")
        raise RuntimeError(f"{top}: iverilog failed")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=work)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{top}: vvp exited with {result.returncode}")
    counts = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
    if len(counts) != 1 or "$finish called" not in result.stdout + result.stderr:
        raise RuntimeError(f"{top}: no single '{figure} = N' line before $finish (log {log})")
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "WRONG")):
            print(line, file=sys.stderr)
    return int(counts[0])


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(work, exist_ok=True)
    try:
        values = [(figure, run(top, sources, figure, work)) for top, sources, figure in BENCHES]
    except (RuntimeError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for figure, value in values:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
