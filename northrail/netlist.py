"""Kit transistors of a hierarchical SPICE netlist, by instance path."""

import re
from typing import NamedTuple

KIT_MOSFET = re.compile(r"sky130_fd_pr__([np]fet_01v8(?:_lvt)?)$", re.I)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: [instance lines]} of every .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            found[current].append(line)
    return found


class Mosfet(NamedTuple):
    vector: str
    device: str
    path: str
    cell: str
    gate: str
    channel: frozenset


def instance_target(line):
    words = [word for word in line.split() if "=" not in word]
    return words[0].lower(), words[-1].lower()


def mosfets(text, top, prefix):
    """Every kit MOSFET under the subcircuit top, with its cell and its nets in that cell.

    The channel is the set of drain and source nets, as an extracted netlist may give them in either order."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise ValueError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(cell, path):
        for line in cells[cell]:
            name, target = instance_target(line)
            kit = KIT_MOSFET.search(target)
            if kit:
                device = kit.group(1).lower()
                drain, gate, source = [word.lower() for word in line.split()[1:4]]
                found.append(Mosfet(f"m.{path}.{name}.msky130_fd_pr__{device}", device, f"{path}.{name}",
                                    cell, gate, frozenset((drain, source))))
            elif target.startswith("sky130_fd_pr__"):
                continue
            elif target in cells:
                walk(target, f"{path}.{name}")
            else:
                raise ValueError(f"{path}.{name} instantiates {target}, which is neither a kit MOSFET nor a subcircuit here")

    walk(top.lower(), prefix)
    return found
