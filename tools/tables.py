#!/usr/bin/env python3
"""gm/ID tables of the kit's devices at the project's corners, swept in ngspice."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = {"typical": ("tt", 27), "slow": ("ss", 0), "fast": ("ff", 70)}
WIDTH = 5.0
DEVICES = [
    ("nfet_01v8", 0.15), ("nfet_01v8", 0.5), ("nfet_01v8", 1.0), ("nfet_01v8", 2.0),
    ("nfet_01v8_lvt", 0.5), ("nfet_01v8_lvt", 1.0), ("nfet_01v8_lvt", 2.0),
    ("pfet_01v8", 0.15), ("pfet_01v8", 1.0),
    ("pfet_01v8_lvt", 0.35), ("pfet_01v8_lvt", 1.0), ("pfet_01v8_lvt", 2.0),
]
VDS = (0.2, 0.5)
STEP = 0.005

# Device table of the plan: (device, L, current density uA/um) at the slow corner, Vds 0.2 V
PLAN_ROWS = [("pfet_01v8", 0.15), ("pfet_01v8", 1.0), ("pfet_01v8_lvt", 0.35), ("nfet_01v8", 0.5), ("nfet_01v8_lvt", 0.5)]
DENSITIES = (0.1, 1.0)


def key(device, length, vds):
    return f"{device}_l{length:g}_vds{vds:g}"


def deck(process, temp, output):
    lines = [f"* device sweep {process} {temp} C",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temp}", "vg g 0 0"]
    area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
    for index, (device, length) in enumerate(DEVICES):
        for vds in VDS:
            sign = -1 if device.startswith("p") else 1
            drain = f"d{index}_{int(vds * 1000)}"
            gate = "g" if sign > 0 else "gn"
            lines.append(f"v{drain} {drain} 0 {sign * vds}")
            lines.append(f"x{drain} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    lines.append("egn gn 0 g 0 -1")
    probes = " ".join(f"i(vd{index}_{int(vds * 1000)})" for index in range(len(DEVICES)) for vds in VDS)
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"dc vg 0 1.5 {STEP}",
              f"wrdata {output} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, folder):
    process, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sweep_{corner}.sp"
    output = folder / f"sweep_{corner}.txt"
    output.unlink(missing_ok=True)
    path.write_text(deck(process, temp, output.name))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or not output.exists():
        sys.exit(f"tables: ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    data = np.loadtxt(output)
    columns = len(DEVICES) * len(VDS)
    if data.ndim != 2 or data.shape[1] != columns + 1:
        sys.exit(f"tables: {output} has {data.shape} columns, expected {columns + 1}")
    vgs = data[:, 0]
    table = {"vgs": vgs}
    for index, (device, length) in enumerate(DEVICES):
        for offset, vds in enumerate(VDS):
            current = np.abs(data[:, 1 + index * len(VDS) + offset])
            density = current / WIDTH * 1e6
            table[key(device, length, vds) + "_density"] = density
            table[key(device, length, vds) + "_gm_id"] = np.gradient(np.log(np.maximum(current, 1e-18)), vgs)
    np.savez(folder / f"{corner}.npz", **table)
    return table


def vgs_at(table, device, length, density, vds=0.2):
    """Gate drive at which the device carries this current density (uA/um)."""
    curve = table[key(device, length, vds) + "_density"]
    if density > curve.max():
        return float("inf")
    return float(np.interp(np.log(density), np.log(np.maximum(curve, 1e-12)), table["vgs"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    folder = Path(args.out)
    tables = {corner: sweep(corner, folder) for corner in CORNERS}

    lines = ["| Device | L (um) | " + " | ".join(f"at {density:g} uA/um" for density in DENSITIES) + " |", "|---|---|---|---|"]
    for device, length in PLAN_ROWS:
        cells = []
        for density in DENSITIES:
            value = vgs_at(tables["slow"], device, length, density)
            cells.append("above 1.5 V" if value == float("inf") else f"{value:.2f} V")
        lines.append(f"| {device} | {length:g} | " + " | ".join(cells) + " |")
    text = "Gate drive at the slow corner (ss, 0 C, Vds 0.2 V)\n\n" + "\n".join(lines) + "\n"
    (folder / "slow_table.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
