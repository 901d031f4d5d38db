"""Shared pieces of the command benches: the regulator deck and one ngspice run."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|Timestep too small")


class SimulationError(Exception):
    pass


def signoff_paths(tool):
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SimulationError(f"{tool}: {missing} is not set; run this bench through signoff") from None


def regulator(header, netlist, load, supply_ac=False):
    """The whole regulator from the cell netlist, with the benches' reference and trim pins."""
    return f""".include "{header}"
.include "{netlist}"
.include "{ROOT / 'ip' / 'north_rail.spice'}"
.include "{ROOT / 'bench' / 'common.spice'}"

vsup vdd 0 {{vdd}}{" ac 1" if supply_ac else ""}
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vout north_rail
iload vout 0 {load}
"""


def run(folder, name, text, timeout=1200):
    """Write the deck, run ngspice on it and keep its log; any error fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed; see {name}.log")
    return done.stdout


def printed(text, names, error=SimulationError):
    """name = number lines of an ngspice log; a missing, garbled or infinite one fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not matches:
            raise error(f"ngspice printed no {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise error(f"{name} = {matches[-1]} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{name} = {value}")
        found[name] = value
    return found
