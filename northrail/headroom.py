"""Operating-point report: Vds - Vdsat of every MOSFET and the pass device's drive."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .netlist import mosfets

ROOT = Path(__file__).resolve().parent.parent
GATE_FLOOR = 0.15
LOAD = "500u"
# Switches and logic are judged by their own benches, not by saturation headroom
SWITCHING = ("xdivider.", "xbias.xhold")
IDLE_CURRENT = 1e-9


class ReportError(Exception):
    pass


def deck(header, netlist, probes):
    prints = "\n".join(f"print {probe}" for probe in probes)
    return f"""* north-rail operating point at 500 uA
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'ip' / 'north_rail.spice'}"
.include "{ROOT / 'bench' / 'common.spice'}"

vsup vdd 0 {{vdd}}
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
iload vout 0 {LOAD}

.control
op
print v(vout) v(vdd) v(xdut.xcore.gate)
{prints}
.endc
.end
"""


def parse(text, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not match:
            raise ReportError(f"ngspice printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise ReportError(f"{name} = {match.group(1)} is not a number") from None
    return values


def headroom(vds, vdsat, device):
    """Vds - Vdsat in the device's own sense (a PMOS reads negative Vds and positive Vdsat in BSIM4)."""
    return abs(vds) - abs(vdsat)


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"headroom: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    folder = Path(folder)
    text = Path(netlist).read_text() + (ROOT / "ip" / "north_rail.spice").read_text()
    devices = mosfets(text, "north_rail", "xdut")
    probes = [f"@{vector}[{quantity}]" for vector, _, _ in devices for quantity in ("vds", "vdsat", "id")]
    (folder / "headroom.sp").write_text(deck(header, netlist, probes))
    done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "headroom.log").write_text(done.stdout + done.stderr)
    try:
        if done.returncode != 0 or re.search(r"(?im)^\s*error\b", done.stdout + done.stderr):
            raise ReportError("ngspice failed; see headroom.log")
        values = parse(done.stdout, ["v(vout)", "v(vdd)", "v(xdut.xcore.gate)", *probes])
    except ReportError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    rows, judged = [], []
    for vector, device, path in devices:
        vds, vdsat, current = (values[f"@{vector}[{quantity}]"] for quantity in ("vds", "vdsat", "id"))
        margin = headroom(vds, vdsat, device)
        switching = any(part in path for part in SWITCHING) or abs(current) < IDLE_CURRENT
        rows.append(f"{path:40s} {device:14s} {current * 1e6:10.3f} uA  vds {vds:+.3f}  vdsat {vdsat:.3f}  margin {margin * 1000:7.1f} mV" + "  (switch or idle)" * switching)
        if not switching:
            judged.append((margin, path))
    (folder / "headroom.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    if not judged:
        print("headroom: no device was judged", file=sys.stderr)
        return 1
    worst, where = min(judged)
    gate, supply = values["v(xdut.xcore.gate)"], values["v(vdd)"]
    print(f"worst device: {where}")
    print(f"min_headroom_mv = {worst * 1000:.6g}")
    print(f"pass_vsg = {supply - gate:.6g}")
    print(f"gate_floor_margin = {gate - GATE_FLOOR:.6g}")
    print(f"vout = {values['v(vout)']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
