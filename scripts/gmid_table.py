#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos."""

import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

LENGTHS_UM = (0.13, 0.15, 0.3, 0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 10.0
VDS = 0.3
DELTA_VDS = 0.02
VGS_STEP = 0.005
VGS_MAX = 1.2
ROW_STRIDE = 4
MIN_CURRENT = 1e-12

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
COMMAND = "python3 scripts/gmid_table.py"


def small_signal(vgs, current, current_high, current_low, delta_vds, cgg):
    """Return gm/ID, gds/ID and ft from a VGS sweep at three drain voltages.

    current is the drain current at the nominal |VDS|, current_high and
    current_low at |VDS| +- delta_vds / 2, cgg the total gate capacitance.
    """
    # Check the sweep
    arrays = [np.asarray(a, dtype=float) for a in (vgs, current, current_high, current_low, cgg)]
    vgs, current, current_high, current_low, cgg = arrays
    if vgs.ndim != 1 or vgs.size < 3:
        raise ValueError("need a 1-D sweep of at least 3 points")
    if any(a.shape != vgs.shape for a in arrays):
        raise ValueError("sweep columns differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("sweep holds a non-finite value")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("VGS must rise strictly")
    if np.any(current <= 0) or np.any(cgg <= 0):
        raise ValueError("current and gate capacitance must be positive")
    if not delta_vds > 0:
        raise ValueError("delta_vds must be positive")

    # Differentiate in VGS and VDS
    gm = np.gradient(current, vgs)
    gds = (current_high - current_low) / delta_vds
    gm_id = gm / current
    gds_id = gds / current
    ft = gm / (2 * math.pi * cgg)
    return gm_id, gds_id, ft


def read_sweep(path, columns):
    """Read an ngspice wrdata file with a header row and return its columns."""
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 4:
        raise ValueError(f"{path}: too few rows")
    body = lines[1:]
    if any(len(row) != columns for row in body):
        raise ValueError(f"{path}: expected {columns} columns on every row")
    try:
        data = np.array([[float(x) for x in row] for row in body])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return data.T


def deck(device, length_um, pdk_root):
    sign = -1 if device.endswith("pmos") else 1
    instance = f"n.xm1.n{device}"
    caps = " ".join(f"@{instance}[{name}]" for name in ("cgg", "cgsol", "cgdol"))
    sweeps = []
    for tag, vds in (("mid", VDS), ("high", VDS + DELTA_VDS / 2), ("low", VDS - DELTA_VDS / 2)):
        sweeps.append(f"alter vd dc={sign * vds:.4f}")
        sweeps.append(f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}")
        vectors = f"abs(i(vd)) {caps} @{instance}[vth]" if tag == "mid" else "abs(i(vd))"
        sweeps.append(f"wrdata {tag}.txt {vectors}")
    return "\n".join([
        f"{device} l={length_um}u",
        f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f"XM1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u ng=1",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        *sweeps,
        ".endc",
        ".end",
        "",
    ])


def spiceinit(pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1"] + [f"osdi {os.path.join(osdi, name)}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def characterize(device, length_um, pdk_root, workdir):
    # Write the deck and the OSDI loader
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(pdk_root))
    with open(os.path.join(workdir, "sweep.sp"), "w") as handle:
        handle.write(deck(device, length_um, pdk_root))
    for name in ("mid.txt", "high.txt", "low.txt"):
        path = os.path.join(workdir, name)
        if os.path.exists(path):
            os.remove(path)
    # Run ngspice
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"ngspice failed for {device} l={length_um}u")

    # Read the three sweeps
    vgs, current, cgg, cgsol, cgdol, vth = read_sweep(os.path.join(workdir, "mid.txt"), 6)
    _, current_high = read_sweep(os.path.join(workdir, "high.txt"), 2)
    _, current_low = read_sweep(os.path.join(workdir, "low.txt"), 2)
    vgs = np.abs(vgs)

    # Drop the cut-off tail, where the relative derivative is noise
    keep = current > MIN_CURRENT * WIDTH_UM
    gm_id, gds_id, ft = small_signal(vgs[keep], current[keep], current_high[keep],
                                     current_low[keep], DELTA_VDS,
                                     (cgg + cgsol + cgdol)[keep])
    # Keep every fourth point
    rows = []
    for i, index in enumerate(np.flatnonzero(keep)):
        if index % ROW_STRIDE:
            continue
        rows.append((length_um, vgs[index], current[index] / WIDTH_UM * 1e6, gm_id[i],
                     gds_id[i], gm_id[i] / gds_id[i], ft[i] / 1e9, abs(vth[index])))
    return rows


def write_table(path, device, rows):
    with open(path, "w") as handle:
        handle.write(f"# generated by '{COMMAND}', do not edit: {device}, mos_tt, 27 C, "
                     f"|VDS| {VDS} V, W {WIDTH_UM:g} um, bulk on source\n")
        handle.write("l_um,vgs_v,id_ua_per_um,gm_id,gds_id,gm_gds,ft_ghz,vth_v\n")
        for row in rows:
            handle.write("{:.2f},{:.3f},{:.5g},{:.4g},{:.4g},{:.4g},{:.4g},{:.4f}\n".format(*row))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/gmid", help="output folder")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    os.makedirs(args.out, exist_ok=True)

    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        rows = []
        with tempfile.TemporaryDirectory() as workdir:
            for length_um in LENGTHS_UM:
                print(f"sweeping {device} l={length_um} um", flush=True)
                rows.extend(characterize(device, length_um, pdk_root, workdir))
        path = os.path.join(args.out, f"{device}.csv")
        write_table(path, device, rows)
        print(f"wrote {path} ({len(rows)} rows)", flush=True)


if __name__ == "__main__":
    main()
