"""Block testbenches of the model: the OTA, the fast loop with its pass device, and the divider."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import divider
from .model import LOADS_UA
from .netlist import mosfets
from .spice import SimulationError, printed, run

VSET = 0.95
LEVEL_SHIFT = VSET - divider.REFERENCE
FAST_INPUT_CAP = "300f"
NOISE_SWEEP = "dec 50 100 10k"
MISMATCH_SEEDS = range(1001, 1033)
# The model bench is the long pole of CI, so its independent runs share four cores, each in its own folder
WORKERS = 4


class BlockError(SimulationError):
    pass


def code_pins(code):
    """Trim pins tied to the rails for a fixed code; they are static inputs."""
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5))


def circuits():
    return f"""vsup vdd 0 {{vdd}}

* OTA, vset returned to fb through a level shift
* The return passes a low-pass near 0.2 nHz, so the loop sets the operating point and is open in AC.
vreference_ota vref_ota_source 0 {divider.REFERENCE}
rreference_ota vref_ota_source vref_ota 1k noisy=0
xbias_ota vdd 0 vref_ota fb_ota nbias_ota vdd vset_ota run_ota start_ota pull_ota nr_bias
xota vdd 0 vref_ota fb_ota vset_ota nbias_ota run_ota start_ota pull_ota nr_ota
* input of the fast stage, estimated
cinput_ota vset_ota 0 {FAST_INPUT_CAP}
eservo servo 0 vset_ota 0 1
rservo servo held 1 noisy=0
cservo held 0 1e9
vinject fb_ota held dc {-LEVEL_SHIFT} ac 1

* fast loop and pass device, vset held, divider at mid-code as part of the load
vreference_fast vref_fast_source 0 {divider.REFERENCE}
rreference_fast vref_fast_source vref_fast 1k noisy=0
xbias_fast vdd 0 vref_fast fb_fast nbias_fast gate_fast vset_fast run_fast start_fast pull_fast nr_bias
vset_fast vset_fast 0 {VSET} ac 1
xfast vdd 0 vset_fast vout_fast vout_fast gate_fast nbias_fast pull_fast nr_fast
xpass vdd gate_fast vout_fast nr_pass
xdivider_fast vdd 0 vout_fast fb_fast {code_pins(divider.MID_CODE)} nr_divider
cwire_fast fb_fast 0 15f
iload_fast vout_fast 0 {LOADS_UA[-1]}u

* divider at mid-code from a held output
vout_divider vout_divider 0 {VSET} ac 1
xdivider vdd 0 vout_divider fb_divider {code_pins(divider.MID_CODE)} nr_divider
cwire_divider fb_divider 0 15f
"""


def switch_vector(netlist):
    """The mid-code tap switch of xdivider, found by its nets, since an extracted cell numbers its devices afresh."""
    found = [device for device in mosfets(Path(netlist).read_text(), "nr_divider", "xdivider")
             if device.gate == f"select{divider.MID_CODE}" and "fb" in device.channel]
    if len(found) != 1:
        raise BlockError(f"nr_divider has {len(found)} switches from select{divider.MID_CODE} to fb, not one")
    return found[0].vector


def nominal_deck(header, netlist):
    light, heavy = LOADS_UA
    switch = switch_vector(netlist)
    # each noise analysis leaves a spectrum plot and a total plot: noise1 and noise2, then noise3
    noise_fast = "\n".join(f"""alter iload_fast dc={load}u
noise v(vout_fast) vset_fast {NOISE_SWEEP}
wrdata fast_noise_{load}u.txt noise{5 + 2 * index}.inoise_spectrum""" for index, load in enumerate(LOADS_UA))
    return f"""* north-rail model blocks
.include "{header}"
.include "{netlist}"

{circuits()}
.control
set num_threads=1
op
let ota_offset_v = v(fb_ota)-v(vref_ota)
print ota_offset_v
let ota_vset_v = v(vset_ota)
print ota_vset_v
let divider_current_a = -i(vout_divider)
print divider_current_a
let switch_current_a = @{switch}[id]
print switch_current_a
let switch_gds_s = @{switch}[gds]
print switch_gds_s

dc iload_fast {light}u {heavy}u {heavy - light}u
let fast_offset_{light}u_v = v(vout_fast)[0]-v(vset_fast)[0]
let fast_offset_{heavy}u_v = v(vout_fast)[1]-v(vset_fast)[1]
print fast_offset_{light}u_v fast_offset_{heavy}u_v

ac dec 20 0.01 100meg
let ota_gain = mag(v(vset_ota)/(v(vref_ota)-v(fb_ota)))
let ota_gain_dc = ota_gain[0]
print ota_gain_dc
meas ac ota_gbw_hz when ota_gain=1 fall=1
print ota_gbw_hz
setplot const

noise v(vset_ota) vinject {NOISE_SWEEP}
wrdata ota_noise.txt noise1.inoise_spectrum
noise v(fb_divider) vout_divider {NOISE_SWEEP}
wrdata divider_noise.txt noise3.onoise_spectrum
{noise_fast}
.endc
.end
"""


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch switched on and our own seed."""
    text, switches = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+", ".param MC_MM_SWITCH=1", header_text)
    text, seeds = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise BlockError("the corner's header has no single MC_MM_SWITCH and seed line to set")
    return text


def mismatch_deck(header, netlist, part):
    """One mismatch sample of the OTA block, or of the fast-loop and divider blocks.

    Together in one deck the operating point of the slow corner took about 50 s a sample, because
    gmin stepping failed on the larger matrix; apart each half takes a few seconds."""
    supply, rest = circuits().split("* OTA,", 1)
    ota, others = rest.split("* fast loop and pass device", 1)
    if part == "ota":
        blocks = supply + "* OTA," + ota
        prints = ["let ota_offset_v = v(fb_ota)-v(vref_ota)", "print ota_offset_v"]
    else:
        blocks = supply + "* fast loop and pass device" + others
        prints = ["let fast_offset_v = v(vout_fast)-v(vset_fast)", "print fast_offset_v",
                  "let divider_ratio = v(fb_divider)/v(vout_divider)", "print divider_ratio"]
    newline = "\n"
    return f"""* north-rail model blocks, one mismatch sample
.include "{header}"
.include "{netlist}"

{blocks}
.control
set num_threads=1
op
{newline.join(prints)}
.endc
.end
"""


def values(text, names):
    return printed(text, names, BlockError)


def spectrum(path):
    """Frequency and density columns that wrdata wrote; fails on a missing, short or garbled file."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise BlockError(f"{path.name} is not two columns of numbers") from None
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise BlockError(f"{path.name} holds no usable spectrum")
    return data[:, 0], data[:, 1]


def nominal(folder, header, netlist):
    """Systematic parameters and noise densities of the blocks at this corner."""
    folder = Path(folder)
    loads = LOADS_UA
    names = ["ota_offset_v", "ota_vset_v", "divider_current_a", "switch_current_a", "switch_gds_s",
             "ota_gain_dc", "ota_gbw_hz"] + [f"fast_offset_{load}u_v" for load in loads]
    figures = values(run(folder, "blocks", nominal_deck(header, netlist)), names)
    frequency, ota = spectrum(folder / "ota_noise.txt")
    grids = [spectrum(folder / "divider_noise.txt")] + [spectrum(folder / f"fast_noise_{load}u.txt") for load in loads]
    for other, _ in grids:
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise BlockError("the noise runs are not on one frequency grid")
    return figures, frequency, ota, grids[0][1], {load: grid[1] for load, grid in zip(loads, grids[1:])}


def in_parallel(task, items):
    """task over items on WORKERS ngspice runs at a time, results in the order of items."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(task, items))


def mismatch(folder, header, netlist):
    """OTA offset, fast offset and divider ratio of every fixed-seed mismatch sample."""
    header_text = Path(header).read_text()

    def sample(seed):
        own = Path(folder) / f"seed{seed}"
        own.mkdir(exist_ok=True)
        sample_header = own / "header.spice"
        sample_header.write_text(mismatch_header(header_text, seed))
        ota = values(run(own, "blocks_ota", mismatch_deck(sample_header, netlist, "ota")), ["ota_offset_v"])
        fast = values(run(own, "blocks_fast", mismatch_deck(sample_header, netlist, "fast")),
                      ["fast_offset_v", "divider_ratio"])
        return {**ota, **fast}

    return in_parallel(sample, MISMATCH_SEEDS)
