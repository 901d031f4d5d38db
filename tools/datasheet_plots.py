#!/usr/bin/env python3
"""Datasheet plots of north-rail, drawn from fresh signoff runs into doc/datasheet."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from northrail.loopgain import MeasurementError, falling_crossings, gain_margin, read_return_ratio  # noqa: E402

CONFIG = "signoff/north_rail.toml"
CORNERS = ["typical", "slow", "fast"]
COLOURS = {"typical": "#2a6fdb", "slow": "#d7262b", "fast": "#2e9e3e"}
LARGEST_PNG = 100_000
MODEL_HEADER = ["code", "load_ua", "vout_model_v", "vout_transistor_v"]


class DatasheetError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    conditions: tuple
    folder: Path

    def condition(self, name):
        return dict(self.conditions)[name]

    def file(self, name):
        matches = sorted(self.folder.glob(f"spec/{self.bench}/*/{name}"))
        if len(matches) != 1:
            raise DatasheetError(f"{self.bench} at {self.corner} {self.conditions}: expected one {name} in {self.folder}, found {len(matches)}")
        return matches[0]

    def printed(self, name):
        """A figure that the deck printed, from its log."""
        log = self.file("run.log").read_text()
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise DatasheetError(f"{self.bench} at {self.corner}: no {name} in its log")
        return float(found[-1])

    def day(self, data):
        return date.fromtimestamp(self.file(data).stat().st_mtime).isoformat()

    def netlists(self):
        """Which cells the run took from their extraction and which from the schematic."""
        extracted, schematic = [], []
        for path in sorted((self.folder / "netlists").glob("*.spice")):
            cell = path.name.split(".")[0]
            first = path.read_text().split("\n", 1)[0].lower()
            if ".schematic." in path.name or "extracted" not in first:
                schematic.append(cell)
            else:
                extracted.append(cell)
        return extracted, schematic


def load_config():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    if "include" in config:
        limits = tomllib.loads((ROOT / config["include"]).read_text())
        for key in ("bench", "corner", "spec"):
            config[key] = config.get(key, []) + limits.get(key, [])
    return config


def corner_text(config):
    text = {}
    for corner in config["corner"]:
        words = [corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C"]
        if "res" in corner:
            words.append(f"R and C {corner['res']}")
        text[corner["name"]] = ", ".join(words)
    return text


def run_folder(bench, corner, conditions):
    name = "_".join([bench, corner] + [f"{key}_{value}" for key, value in conditions])
    return ROOT / "build" / "datasheet" / name


def simulate(bench, corner, conditions, data, reuse=False):
    """One signoff run of one bench at one corner and one set of conditions."""
    folder = run_folder(bench, corner, conditions)
    run = Run(bench, corner, tuple(conditions), folder)
    if reuse:
        run.file(data)
        return run
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
    for key, value in conditions:
        command += ["--at", f"{key}={value}"]
    print(" ".join(command), flush=True)

    # signoff refuses a folder holding files it did not write, which would leave the last run's data
    # in place, so the folder goes first and our log sits beside it
    shutil.rmtree(folder, ignore_errors=True)

    # signoff sim exits non-zero on a missed row too, so the data file decides whether the run went through
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    folder.with_name(folder.name + ".log").write_text(done.stdout + done.stderr)
    try:
        run.file(data)
    except DatasheetError:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise DatasheetError(f"{' '.join(command)} wrote no {data}\n{tail}") from None
    return run


def read_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise DatasheetError(f"{path} is not columns of numbers") from None
    if data.shape[1] != columns or len(data) < 3 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} is not {columns} columns of numbers")
    return data.T


def joined(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def unit(value, name):
    """A signoff value such as 100p or 500u written with its unit."""
    return f"{value[:-1]} {value[-1]}{name}" if value[-1] in "pnum" else f"{value} {name}"


@dataclass
class Source:
    command: str
    spread: str
    extracted: list
    schematic: list
    days: list

    def day(self):
        return " to ".join(dict.fromkeys([self.days[0], self.days[-1]]))

    def lines(self):
        """Two lines for the foot of a plot."""
        each = ", one run each" if self.spread else ""
        cells = f"{joined(self.extracted)} extracted" if self.extracted else "every cell schematic"
        if self.extracted and self.schematic:
            cells += f", {joined(self.schematic)} schematic"
        return [self.command + each, f"{cells}, run on {self.day()}"]

    def caption(self):
        if self.extracted:
            cells = f"In these runs {joined(self.extracted)} were simulated from their extraction"
            if self.schematic:
                cells += f" and {joined(self.schematic)} from their schematics"
        else:
            cells = "In these runs every cell was simulated from its schematic"
        each = f", one run for each {self.spread}" if self.spread else ""
        return f"Run on {self.day()} with `{self.command}`{each}. {cells}."


def describe(runs, data, order):
    """The command, the netlists and the date of the runs behind one plot."""
    bench = runs[0].bench
    corners = list(dict.fromkeys(run.corner for run in runs))
    command = f"signoff sim {CONFIG} {bench} --corner {'|'.join(corners)} --samples 0"
    for key in dict.fromkeys(key for run in runs for key, _ in run.conditions):
        values = dict.fromkeys(run.condition(key) for run in runs)
        command += f" --at {key}={'|'.join(values)}"
    spread = ["corner"] if len(corners) > 1 else []
    if len({run.conditions for run in runs}) > 1:
        spread.append("value")

    extracted, schematic = runs[0].netlists()
    if any(run.netlists() != (extracted, schematic) for run in runs):
        raise DatasheetError(f"the {bench} runs did not all use the same netlists")
    rank = {cell: index for index, cell in enumerate(order)}
    extracted, schematic = (sorted(cells, key=lambda cell: rank.get(cell, len(rank))) for cells in (extracted, schematic))
    return Source(command, " and ".join(spread), extracted, schematic, sorted({run.day(data) for run in runs}))


def check_size(path):
    size = path.stat().st_size
    if size >= LARGEST_PNG:
        raise DatasheetError(f"{path.relative_to(ROOT)} is {size} bytes, over the {LARGEST_PNG} allowed")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)", flush=True)
    return size


def finish(figure, axes, path, source):
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
        axis.tick_params(labelsize=8)
    # a long command wraps, and the plot gives way to the extra lines
    lines = [part for line in source.lines() for part in textwrap.wrap(line, 150, break_on_hyphens=False)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="#444444", va="bottom")
    figure.tight_layout(rect=(0, 0.03 + 0.02 * len(lines), 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return check_size(path)


def plot_load_step(runs, path, source):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 4.6), sharex="col", gridspec_kw={"height_ratios": [3, 1]})
    windows = [(19.5, 25.5, "50 to 500 uA"), (59.5, 65.5, "500 to 50 uA")]
    for run, colour in zip(runs, ["#2a6fdb", "#d7262b"]):
        time, vout, iload = read_columns(run.file("load_step.txt"), 3)
        time = time * 1e6
        label = (f"{unit(run.condition('cload'), 'F')}, undershoot {run.printed('undershoot_mv'):.1f} mV, "
                 f"overshoot {run.printed('overshoot_mv'):.1f} mV")
        for column, (start, stop, title) in enumerate(windows):
            inside = (time >= start) & (time <= stop)
            axes[0, column].plot(time[inside], vout[inside], color=colour, linewidth=1, label=label)
            axes[1, column].plot(time[inside], iload[inside] * 1e6, color=colour, linewidth=1)
            axes[0, column].set_title(title, fontsize=9)
            axes[1, column].set_xlabel("time (us)")
    axes[0, 0].set_ylabel("vout (V)")
    axes[1, 0].set_ylabel("iload (uA)")
    axes[0, 0].legend(fontsize=7, loc="lower right")
    return finish(figure, axes.flat, path, source)


def hertz(value):
    return f"{value / 1e6:.2g} MHz" if value >= 1e6 else f"{value / 1e3:.0f} kHz"


def plot_loop(runs, path, source):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    lowest = -360
    for run in runs:
        frequency, ratio = read_return_ratio(run.file(f"{run.bench}.txt"))
        readings = falling_crossings(frequency, ratio)
        margin, crossover = readings[0]
        least = gain_margin(frequency, ratio)

        # Each curve is moved by whole turns so that it crosses 0 dB first at its margin above -180 degrees
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        at_crossover = np.interp(np.log10(crossover), np.log10(frequency), phase)
        phase -= 360 * np.round((at_crossover - (margin - 180)) / 360)

        gain = 20 * np.log10(np.abs(ratio))
        lowest = min(lowest, 90 * np.floor(phase[gain > -20].min() / 90))

        colour = COLOURS[run.corner]
        label = f"{run.corner}, {margin:.1f} deg at {hertz(crossover)}"
        if least is not None:
            label += f", {least[0]:.1f} dB at {hertz(least[1])}"
        gain_axis.semilogx(frequency, gain, color=colour, linewidth=1, label=label)
        phase_axis.semilogx(frequency, phase, color=colour, linewidth=1)

        # dots at the falling 0 dB crossings, triangles at the least gain margin
        for _, where in readings:
            phase_axis.plot([where], [np.interp(np.log10(where), np.log10(frequency), phase)], "o", color=colour, markersize=3)
        if least is not None:
            at = np.interp(np.log10(least[1]), np.log10(frequency), phase)
            gain_axis.plot([least[1]], [-least[0]], "v", color=colour, markersize=4)
            phase_axis.plot([least[1]], [360 * np.round((at + 180) / 360) - 180], "v", color=colour, markersize=4)
    gain_axis.axhline(0, color="black", linewidth=0.6)
    phase_axis.axhline(-180, color="black", linewidth=0.6)
    # Phase is shown down to where the gain has fallen 20 dB below unity
    phase_axis.set_ylim(lowest - 45, 135)
    phase_axis.set_yticks(range(int(lowest), 136, 90))
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=7, title="phase margin at crossover, least gain margin", title_fontsize=7)
    return finish(figure, (gain_axis, phase_axis), path, source)


def plot_psr(runs, path, source):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for run in runs:
        frequency, real, imaginary = read_columns(run.file("psr.txt"), 3)
        rejection = -20 * np.log10(np.hypot(real, imaginary))
        style = "-" if run.condition("vdd") == "1.25" else "--"
        label = f"{run.corner}, {run.condition('vdd')} V, {run.printed('psr_db'):.1f} dB at 1 kHz"
        axis.semilogx(frequency, rejection, style, color=COLOURS[run.corner], linewidth=1, label=label)
    axis.plot([1e3], [45], "kv", markersize=5, label="limit, 45 dB at 1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.legend(fontsize=7, ncol=2)
    return finish(figure, [axis], path, source)


def plot_noise(runs, path, source):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for run, style in zip(runs, ["-", "--"]):
        frequency, density = read_columns(run.file("noise.txt"), 2)
        label = f"{unit(run.condition('iload'), 'A')}, {run.printed('noise_uvrms'):.1f} uVrms from 100 Hz to 10 kHz"
        axis.semilogx(frequency, density * 1e9, style, color=COLOURS[run.corner], linewidth=1, label=label)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.legend(fontsize=7)
    return finish(figure, [axis], path, source)


def plot_startup(runs, path, source):
    figure, (supply_axis, vout_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    for run in runs:
        time, vout, vdd = read_columns(run.file("startup.txt"), 3)
        time = time * 1e6
        code = run.condition("code")
        loaded = run.condition("iload") != "0"
        colour = COLOURS[run.corner]
        if loaded:
            supply_axis.plot(time, vdd, color=colour, linewidth=1, label=run.corner)
        load = f"{unit(run.condition('iload'), 'A')} sink" if loaded else "no load"
        label = f"{run.corner}, code {code}, {load}, peak {run.printed('peak_v'):.3f} V"
        vout_axis.plot(time, vout, "-" if loaded else "--", color=colour, linewidth=1, label=label)
    vout_axis.axhline(1.05, color="black", linewidth=0.6, linestyle=":", label="limit, 1.05 V")
    supply_axis.set_ylabel("vdd (V)")
    vout_axis.set_ylabel("vout (V)")
    vout_axis.set_xlabel("time (us)")
    supply_axis.legend(fontsize=7, loc="lower right")
    vout_axis.legend(fontsize=7, loc="lower right", ncol=2)
    return finish(figure, (supply_axis, vout_axis), path, source)


def read_model_codes(path):
    with open(path, newline="") as stream:
        rows = [row for row in csv.reader(stream) if row]
    if not rows or [word.strip() for word in rows[0]] != MODEL_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(MODEL_HEADER)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise DatasheetError(f"{path} has a row that is not four numbers") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path} is not rows of {','.join(MODEL_HEADER)}")
    return data.T


def plot_model(runs, path, source):
    figure, (vout_axis, error_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for run in runs:
        codes, loads, model, transistors = read_model_codes(run.file("model_codes.csv"))
        colour = COLOURS[run.corner]
        for load, style in zip(sorted(set(loads)), ["-", "--", ":", "-."]):
            chosen = loads == load
            vout_axis.plot(codes[chosen], transistors[chosen], "o", color=colour, markersize=2.5)
            vout_axis.plot(codes[chosen], model[chosen], style, color=colour, linewidth=0.8, label=f"{run.corner}, {load:g} uA")
            error_axis.plot(codes[chosen], 1e6 * (model[chosen] - transistors[chosen]), style, color=colour, linewidth=0.8)
    # The difference is far inside the limit, so it is drawn in uV with the limit named
    error_axis.text(0.01, 0.92, "limit +-1500 uV", transform=error_axis.transAxes, fontsize=7, va="top")
    vout_axis.set_ylabel("vout (V)")
    error_axis.set_ylabel("model - transistors (uV)")
    error_axis.set_xlabel("trim code")
    vout_axis.legend(fontsize=7, ncol=2, title="lines model, dots transistors", title_fontsize=7)
    return finish(figure, (vout_axis, error_axis), path, source)


def plot_layout(path):
    """The drawn core through layout/plot.py, with the layout run named in its title."""
    gds = ROOT / "build" / "gds"
    if not (gds / "nr_pass.gds").exists():
        raise DatasheetError("build/gds holds no layout; run make layout first")
    drawn = date.fromtimestamp(min(cell.stat().st_mtime for cell in gds.glob("*.gds"))).isoformat()
    note = f"the five leaves from the GDS that layout/core.py wrote (make layout) on {drawn}"
    subprocess.run([sys.executable, "layout/plot.py", "build/gds", str(path.relative_to(ROOT)), note], cwd=ROOT, check=True)
    check_size(path)
    return drawn


# Every plot: its runs as (bench, corner, conditions), the file each run writes, and the drawing
LOOP_POINT = [("iload", "500u"), ("cload", "100p")]
# Every load parameter is named, or signoff would also run the start-up rows' other loads
STARTUP_POINTS = [[("code", "16"), ("cload", "100p"), ("iload", "500u"), ("iresistor", "0")],
                  [("code", "31"), ("cload", "0p"), ("iload", "0"), ("iresistor", "0")]]
PLOTS = {
    "load_step": ([("load_step", "slow", [("cload", cload)]) for cload in ("0p", "100p")], "load_step.txt", plot_load_step),
    "loop_fast": ([("loop_fast", corner, LOOP_POINT) for corner in CORNERS], "loop_fast.txt", plot_loop),
    "loop_slow": ([("loop_slow", corner, LOOP_POINT) for corner in CORNERS], "loop_slow.txt", plot_loop),
    "psr": ([("psr", corner, [("vdd", vdd)]) for corner in CORNERS for vdd in ("1.25", "1.5")], "psr.txt", plot_psr),
    "noise": ([("noise", "typical", [("iload", iload)]) for iload in ("50u", "500u")], "noise.txt", plot_noise),
    "startup": ([("startup", corner, conditions) for corner in CORNERS for conditions in STARTUP_POINTS],
                "startup.txt", plot_startup),
    "model_codes": ([("model", corner, []) for corner in CORNERS], "model_codes.csv", plot_model),
}


def figures_page(corners, sources, drawn):
    def caption(plot, text):
        return [f"![{plot}]({plot}.png)", "", f"{text} {sources[plot].caption()}"]

    return [
        "Generated by tools/datasheet_plots.py (make datasheet) from fresh signoff runs. Edit the generator, not this file.",
        "",
        "# north-rail datasheet figures",
        "",
        "The plots below show north-rail in its own testbenches, each drawn from fresh `signoff sim`",
        "runs without a mismatch sample. The caption under each plot names its runs and which cells",
        "were simulated from Magic's extraction of build/gds (capacitance only). The corners are",
        f"typical ({corners['typical']}), slow ({corners['slow']}) and fast ({corners['fast']}).",
        "",
        "## Load step",
        "",
        *caption("load_step", "Output at the slow corner, where the undershoot is worst, for a load of 50 to 500 to "
                 "50 uA with 100 ns edges into 0 and 100 pF. The load current is shown in the lower panels."),
        "",
        "## Loop gain",
        "",
        *caption("loop_fast", "Return ratio of the fast loop, broken by a Tian probe between vout and vsense "
                 "with the slow loop closed, at 500 uA and 100 pF at the three corners."),
        "",
        *caption("loop_slow", "Return ratio of the slow loop, broken by a Tian probe between the OTA output and "
                 "vset with the fast loop closed, at 500 uA and 100 pF at the three corners."),
        "",
        "## Supply rejection",
        "",
        *caption("psr", "Rejection from vdd to vout at 500 uA with no load capacitor, at supplies of 1.25 V "
                 "(solid) and 1.5 V (dashed) with each corner's process and temperature."),
        "",
        "## Output noise",
        "",
        *caption("noise", "Output noise density from .noise at the typical corner, 50 and 500 uA, with the "
                 "reference's own noise left out."),
        "",
        "## Start-up",
        "",
        *caption("startup", "Supply and output for a 10 us ramp of the cell at the three corners: code 16 into "
                 "the 500 uA sink with 100 pF (solid), and code 31 with no load and no load capacitor (dashed)."),
        "",
        "## Output against trim code",
        "",
        *caption("model_codes", "Output against trim code from the model (lines) and the transistors (dots) at "
                 "the three corners, with their difference in uV below; the limit is 1.5 mV."),
        "",
        "## Drawn core",
        "",
        "![core_layout](core_layout.png)",
        "",
        "The five drawn leaves side by side, as layout/plot.py draws them from the",
        f"GDS that layout/core.py wrote (make layout) on {drawn}.",
    ]


def main():
    parser = argparse.ArgumentParser(description="Simulate and draw the datasheet plots.")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--reuse", action="store_true", help="draw from the run folders in build/datasheet without simulating")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    config = load_config()
    plots = dict(PLOTS)

    # Three signoff runs at a time, one ngspice job each
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {plot: [pool.submit(simulate, *job, data, reuse=args.reuse) for job in jobs]
                   for plot, (jobs, data, _) in plots.items()}
        runs = {plot: [future.result() for future in batch] for plot, batch in futures.items()}

    sources = {}
    for plot, (_, data, draw) in plots.items():
        sources[plot] = describe(runs[plot], data, config["library"]["cells"])
        draw(runs[plot], out / f"{plot}.png", sources[plot])
    drawn = plot_layout(out / "core_layout.png")

    page = figures_page(corner_text(config), sources, drawn)
    (out / "figures.md").write_text("\n".join(page) + "\n")
    print(f"wrote {(out / 'figures.md').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
