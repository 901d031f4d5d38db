"""The trim procedure runs ngspice once a code for one mismatch sample, so a seed must draw alike."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def offset(folder, seed, code):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = f"""* OTA offset in unity feedback, one mismatch sample
.lib {library} tt_mm
.option seed={seed}
.include {ROOT / 'ip' / 'nr_ota.spice'}
.param code={code}
vsup vdd 0 1.3
vreference vref 0 0.6
ibias vdd nbias 1u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota vdd 0 vref vset vset nbias vdd 0 vdd nr_ota
.control
set num_threads=1
op
let offset_uv = 1e6*(v(vset)-0.6)
print offset_uv
.endc
.end
"""
    path = folder / f"seed{seed}_code{code}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    match = re.search(r"^offset_uv = (\S+)$", done.stdout, re.M)
    assert done.returncode == 0 and match, done.stdout[-2000:] + done.stderr[-2000:]
    return float(match.group(1))


def test_one_seed_draws_the_same_offset(tmp_path):
    first = offset(tmp_path, 7, 16)
    again = offset(tmp_path, 7, 21)
    other = offset(tmp_path, 8, 16)
    assert first == again
    assert abs(first - other) > 1.0
