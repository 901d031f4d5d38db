"""Production trim: measure at mid-code, compute the code, verify one step."""

import re
import sys

from . import divider
from .spice import SimulationError, regulator, run, signoff_paths

TARGET = 0.95
MID_CODE = 16
LOADS_UA = (50, 500)


class TrimError(SimulationError):
    pass


def clamp(code):
    return max(0, min(divider.CODES - 1, code))


def first_code(error, lsb):
    """Code that removes an error measured at mid-code."""
    return clamp(MID_CODE - round(error / lsb))


def mean(values):
    return sum(values) / len(values)


def worst_error(outputs):
    """Largest distance from the target over the trim loads, volts."""
    return max(abs(value - TARGET) for value in outputs)


def trim(measure, lsb=divider.lsb):
    """Run the procedure on measure(code) -> output voltages at the trim loads.

    Returns the untrimmed error at mid-code (signed, volts), the final code and the final voltages.
    """
    untrimmed = mean(measure(MID_CODE)) - TARGET
    code = first_code(untrimmed, lsb(MID_CODE))
    outputs = measure(code)
    error = mean(outputs) - TARGET
    if abs(error) > lsb(code) / 2:
        neighbour = clamp(code - 1 if error > 0 else code + 1)
        if neighbour != code:
            other = measure(neighbour)
            if abs(mean(other) - TARGET) < abs(error):
                code, outputs = neighbour, other
    return untrimmed, code, outputs


VALUE = re.compile(r"^\s*(vout_\d+u)\s*=\s*(\S+)\s*$", re.M)


def parse_outputs(text):
    """Output voltages at the trim loads from an ngspice log; anything missing or garbled fails."""
    found = {name: value for name, value in VALUE.findall(text)}
    outputs = []
    for load in LOADS_UA:
        word = found.get(f"vout_{load}u")
        if word is None:
            raise TrimError(f"ngspice printed no vout_{load}u")
        try:
            value = float(word)
        except ValueError:
            raise TrimError(f"vout_{load}u = {word} is not a number") from None
        if not 0 < value < 2:
            raise TrimError(f"vout_{load}u = {value} is not an output voltage of this regulator")
        outputs.append(value)
    return outputs


def deck(code, header, netlist):
    """The same netlist for every code, so one mismatch sample is drawn alike in every run."""
    sweep = f"{LOADS_UA[0]}u {LOADS_UA[-1]}u {LOADS_UA[-1] - LOADS_UA[0]}u"
    prints = " ".join(f"vout_{load}u" for load in LOADS_UA)
    lets = "\n".join(f"let vout_{load}u = v(vout)[{index}]" for index, load in enumerate(LOADS_UA))
    return f"""* north-rail trim run
{regulator(header, netlist, f"{LOADS_UA[0]}u")}.param code={code}

.control
set num_threads=1
dc iload {sweep}
{lets}
print {prints}
.endc
.end
"""


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.runs = 0

    def __call__(self, code):
        self.runs += 1
        return parse_outputs(run(self.folder, f"trim_code{code}", deck(code, self.header, self.netlist)))


def main():
    try:
        header, netlist, folder = signoff_paths("trim")
        simulator = Simulator(folder, header, netlist)
        untrimmed, code, outputs = trim(simulator)
    except SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_mv = {1000 * untrimmed:.6g}")
    print(f"code = {code}")
    print(f"error_mv = {1000 * worst_error(outputs):.6g}")
    print(f"runs = {simulator.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
