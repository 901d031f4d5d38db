"""Model bench: block parameters at this corner, then the model against the whole regulator."""

import json
import sys
from pathlib import Path

import numpy as np

from . import blocks, divider, model, trim
from .spice import SimulationError, regulator, run, signoff_paths

HEAVY = model.LOADS_UA[-1]


def noise_deck(header, netlist):
    runs = "\n".join(f"""alter iload dc={load}u
noise v(vout) vsup {blocks.NOISE_SWEEP}
wrdata regulator_noise_{load}u.txt noise{1 + 2 * index}.onoise_spectrum""" for index, load in enumerate(model.LOADS_UA))
    return f"""* north-rail output noise at mid-code, reference excluded
{regulator(header, netlist, f"{HEAVY}u", supply_ac=True)}.param code={divider.MID_CODE}

.control
set num_threads=1
{runs}
.endc
.end
"""


def code_outputs(folder, header, netlist, code):
    """vout at the trim loads for one code, in the code's own folder."""
    own = Path(folder) / f"code{code}"
    own.mkdir(exist_ok=True)
    return trim.parse_outputs(run(own, "regulator", trim.deck(code, header, netlist)))


def transistor_outputs(simulate):
    """vout by (code, load), from one regulator run a code.

    Each code runs alone from its own operating point, as in the trim bench. A DC sweep over the
    codes fell back to gmin stepping at most codes and, at the slow corner, stopped 5 to 9 mV off
    the operating point at a few of them, at the default reltol and at 1e-4 alike."""
    outputs = {}
    for code, values in enumerate(blocks.in_parallel(simulate, range(divider.CODES))):
        if len(values) != len(model.LOADS_UA):
            raise blocks.BlockError(f"code {code} gave {len(values)} outputs, not one a load")
        for load, vout in zip(model.LOADS_UA, values):
            if not 0.5 < vout < 1.5:
                raise blocks.BlockError(f"code {code} at {load} uA reads vout {vout}")
            outputs[(code, load)] = vout
    return outputs


def parameters(figures, frequency, ota, divider_noise, fast, samples):
    ota_offsets = np.array([sample["ota_offset_v"] for sample in samples])
    fast_offsets = np.array([sample["fast_offset_v"] for sample in samples])
    ratios = np.array([sample["divider_ratio"] for sample in samples])
    return model.Parameters(
        reference=divider.REFERENCE,
        ota_offset=figures["ota_offset_v"],
        ota_vset=figures["ota_vset_v"],
        ota_gain=figures["ota_gain_dc"],
        ota_gbw=figures["ota_gbw_hz"],
        fast_offset={load: figures[f"fast_offset_{load}u_v"] for load in model.LOADS_UA},
        unit_resistance=blocks.VSET / figures["divider_current_a"] / divider.UNITS,
        junction_leakage=figures["switch_current_a"] / divider.CODES,
        switch_resistance=1 / figures["switch_gds_s"],
        frequency=frequency,
        ota_noise=ota,
        divider_noise=divider_noise,
        fast_noise=fast,
        ota_offset_sigma=float(np.std(ota_offsets, ddof=1)),
        unit_sigma=model.unit_sigma_from_ratio(float(np.std(ratios, ddof=1))),
        fast_offset_sigma=float(np.std(fast_offsets, ddof=1)),
    )


def record(parameters):
    """Parameters as JSON, for make yield and the datasheet."""
    scalars = {name: value for name, value in vars(parameters).items()
               if not isinstance(value, (np.ndarray, dict))}
    scalars["fast_offset"] = {str(load): value for load, value in parameters.fast_offset.items()}
    scalars["frequency"] = parameters.frequency.tolist()
    scalars["ota_noise"] = parameters.ota_noise.tolist()
    scalars["divider_noise"] = parameters.divider_noise.tolist()
    scalars["fast_noise"] = {str(load): value.tolist() for load, value in parameters.fast_noise.items()}
    return scalars


def main():
    try:
        header, netlist, folder = signoff_paths("model")
        folder = Path(folder)
        figures, frequency, ota, divider_noise, fast = blocks.nominal(folder, header, netlist)
        samples = blocks.mismatch(folder, header, netlist)
        fitted = parameters(figures, frequency, ota, divider_noise, fast, samples)

        measured = transistor_outputs(lambda code: code_outputs(folder, header, netlist, code))
        run(folder, "regulator_noise", noise_deck(header, netlist))
        transistor_noise = {}
        for load in model.LOADS_UA:
            grid, density = blocks.spectrum(folder / f"regulator_noise_{load}u.txt")
            if grid.shape != frequency.shape or not np.allclose(grid, frequency):
                raise blocks.BlockError("the regulator's noise grid differs from the blocks'")
            transistor_noise[load] = model.band_rms(grid, density)
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    rows, worst = [], (0.0, None)
    for code in range(divider.CODES):
        for load in model.LOADS_UA:
            predicted = model.output(fitted, code, load)
            difference = predicted - measured[(code, load)]
            rows.append(f"{code},{load},{predicted:.9f},{measured[(code, load)]:.9f}")
            if abs(difference) >= worst[0]:
                worst = (abs(difference), (code, load))
    (folder / "model_codes.csv").write_text("code,load_ua,vout_model_v,vout_transistor_v\n" + "\n".join(rows) + "\n")
    (folder / "parameters.json").write_text(json.dumps(record(fitted), indent=1) + "\n")

    print(f"worst code and load: {worst[1][0]}, {worst[1][1]} uA")
    print(f"error_mv = {1000 * worst[0]:.6g}")
    ratios = []
    for load in model.LOADS_UA:
        predicted = model.noise_rms(fitted, load)
        ratios.append(predicted / transistor_noise[load])
        print(f"noise_{load}u_uvrms = {1e6 * predicted:.6g}")
        print(f"transistor_noise_{load}u_uvrms = {1e6 * transistor_noise[load]:.6g}")
    print(f"noise_ratio = {max(ratios, key=lambda ratio: abs(np.log(ratio))):.6g}")
    print(f"ota_offset_uv = {1e6 * fitted.ota_offset:.6g}")
    print(f"ota_offset_sigma_uv = {1e6 * fitted.ota_offset_sigma:.6g}")
    print(f"unit_sigma_pct = {100 * fitted.unit_sigma:.6g}")
    print(f"fast_offset_sigma_mv = {1000 * fitted.fast_offset_sigma:.6g}")
    print(f"untrimmed_sigma_mv = {1000 * model.output_sigma(fitted):.6g}")
    print(f"ota_gain_db = {20 * np.log10(fitted.ota_gain):.6g}")
    print(f"ota_gbw_khz = {fitted.ota_gbw / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
