"""Operating-point report: Vds - Vdsat of every MOSFET and the pass device's drive."""

import sys
from pathlib import Path

from .netlist import mosfets
from .spice import ROOT, SimulationError, printed, regulator, run, signoff_paths
GATE_FLOOR = 0.15
LOAD = "500u"
# Switches, and devices in triode by design, are not judged by saturation headroom. They are found by
# their nets, since an extracted cell numbers its devices afresh.
SWITCHING_CELLS = ("nr_divider",)
IN_TRIODE = {
    # hold switches of the start-up, and the OTA's pull-down switch
    ("nr_bias", "ready", frozenset(("gate", "vdd"))),
    ("nr_bias", "hold", frozenset(("vset", "vref"))),
    ("nr_bias", "ready", frozenset(("vset", "vref"))),
    ("nr_ota", "pull_on", frozenset(("vset", "pull"))),
    # under-voltage comparator's output device, at the rail while the cell is in range
    ("nr_bias", "cmp_mirror", frozenset(("cmp", "vdd"))),
    # spike-path offset sources, which carry more than their detectors at rest
    ("nr_fast", "pref", frozenset(("kick_up_d", "vdd"))),
    ("nr_fast", "rep_d", frozenset(("kick_dn_d", "vss"))),
    # pass-device copy, held at the limiter's current above light load
    ("nr_fast", "gate", frozenset(("replica", "vdd"))),
}
IDLE_CURRENT = 1e-9


class ReportError(SimulationError):
    pass


def deck(header, netlist, probes):
    prints = "\n".join(f"print {probe}" for probe in probes)
    return f"""* north-rail operating point at 500 uA
{regulator(header, netlist, LOAD)}
.control
set num_threads=1
op
print v(vout) v(vdd) v(xdut.xcore.gate)
{prints}
.endc
.end
"""


def parse(text, names):
    return printed(text, names, ReportError)


def headroom(vds, vdsat):
    """Vds - Vdsat in the device's own sense (a PMOS reads negative Vds and positive Vdsat in BSIM4)."""
    return abs(vds) - abs(vdsat)


def excluded(device):
    return device.cell in SWITCHING_CELLS or (device.cell, device.gate, device.channel) in IN_TRIODE


def main():
    try:
        header, netlist, folder = signoff_paths("headroom")
        folder = Path(folder)
        text = Path(netlist).read_text() + (ROOT / "ip" / "north_rail.spice").read_text()
        devices = mosfets(text, "north_rail", "xdut")
        probes = [f"@{device.vector}[{quantity}]" for device in devices for quantity in ("vds", "vdsat", "id")]
        output = run(folder, "headroom", deck(header, netlist, probes), timeout=600)
        values = parse(output, ["v(vout)", "v(vdd)", "v(xdut.xcore.gate)", *probes])
    except SimulationError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    rows, judged = [], []
    for device in devices:
        vds, vdsat, current = (values[f"@{device.vector}[{quantity}]"] for quantity in ("vds", "vdsat", "id"))
        margin = headroom(vds, vdsat)
        switching = excluded(device) or abs(current) < IDLE_CURRENT
        rows.append(f"{device.path:40s} {device.device:14s} {current * 1e6:10.3f} uA  vds {vds:+.3f}  vdsat {vdsat:.3f}  "
                    f"margin {margin * 1000:7.1f} mV" + "  (switch, idle or triode by design)" * switching)
        if not switching:
            judged.append((margin, device.path))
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
