import math
from pathlib import Path

import numpy as np
import pytest

from northrail import blocks, divider, model, model_bench, trim

FREQUENCY = np.logspace(2, 4, 101)


def parameters(**changes):
    values = dict(
        reference=0.6, ota_offset=0.0, ota_vset=0.95, ota_gain=1e12, ota_gbw=1e18,
        fast_offset={50: 0.0, 500: 0.0}, unit_resistance=1250.0, junction_leakage=0.0,
        switch_resistance=1e3, frequency=FREQUENCY, ota_noise=np.zeros_like(FREQUENCY),
        divider_noise=np.zeros_like(FREQUENCY), fast_noise={50: np.zeros_like(FREQUENCY), 500: np.zeros_like(FREQUENCY)},
        ota_offset_sigma=1e-3, unit_sigma=0.01, fast_offset_sigma=2e-3)
    values.update(changes)
    return model.Parameters(**values)


def ladder_voltages(resistances, vout, drawn):
    """Node voltages of the string by nodal analysis; drawn[b] is the current pulled at b units up."""
    count = len(resistances)
    conductance = np.zeros((count + 1, count + 1))
    currents = np.zeros(count + 1)
    for index, resistance in enumerate(resistances):
        for a, b in ((index, index + 1), (index + 1, index)):
            conductance[a, a] += 1 / resistance
            conductance[a, b] -= 1 / resistance
    for node, current in drawn.items():
        currents[node] -= current
    fixed = {0: 0.0, count: vout}
    free = [node for node in range(count + 1) if node not in fixed]
    rhs = currents[free] - sum(conductance[np.ix_(free, [node])][:, 0] * value for node, value in fixed.items())
    solution = np.linalg.solve(conductance[np.ix_(free, free)], rhs)
    voltages = np.zeros(count + 1)
    voltages[free] = solution
    for node, value in fixed.items():
        voltages[node] = value
    return voltages


@pytest.mark.parametrize("code", range(divider.CODES))
def test_ideal_divider_gives_the_tap_plan(code):
    assert model.output(parameters(), code, 500) == pytest.approx(0.6 * 380 / (256 - code), abs=1e-9)


def test_ota_offset_raises_vout_by_one_over_beta():
    shift = model.output(parameters(ota_offset=1e-3), 16, 50) - model.output(parameters(), 16, 50)
    assert shift == pytest.approx(1e-3 * 380 / 240, rel=1e-9)


def test_fast_offset_is_divided_by_the_slow_loop_gain():
    gain = 100.0
    beta = 240 / 380
    base = model.output(parameters(ota_gain=gain), 16, 500)
    moved = model.output(parameters(ota_gain=gain, fast_offset={50: 0.0, 500: 0.01}), 16, 500)
    assert moved - base == pytest.approx(0.01 / (1 + gain * beta), rel=1e-9)


def test_finite_gain_residue():
    gain = 1000.0
    beta = 240 / 380
    expected = (gain * 0.6 + 0.95) / (1 + gain * beta)
    assert model.output(parameters(ota_gain=gain), 16, 50) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("code", [0, 16, 31])
def test_tap_error_matches_a_nodal_solution_of_the_string(code):
    rng = np.random.default_rng(3)
    units = 1 + rng.normal(0, 0.02, divider.UNITS)
    leak, unit, switch = 3e-12, 1100.0, 600.0
    fitted = parameters(junction_leakage=leak, unit_resistance=unit, switch_resistance=switch)
    vout = 0.95
    drawn = {}
    for other in range(divider.CODES):
        drawn[divider.units_below(other)] = drawn.get(divider.units_below(other), 0.0) + leak
    below = divider.units_below(code)
    drawn[below] += divider.CODES * leak
    voltages = ladder_voltages(units * unit, vout, drawn)
    fb = voltages[below] - divider.CODES * leak * switch
    expected = fb - model.divider_ratio(code, units) * vout
    assert model.tap_error(fitted, code, units) == pytest.approx(expected, rel=1e-6)
    assert expected < 0


def test_leakage_lowers_fb_and_raises_vout():
    leaky = parameters(junction_leakage=3e-12)
    assert model.tap_error(leaky, 16, model.nominal_units()) < 0
    assert model.output(leaky, 16, 50) > model.output(parameters(), 16, 50)


def test_unit_sigma_from_ratio_against_a_monte_carlo_of_the_string():
    rng = np.random.default_rng(11)
    sigma = 0.01
    ratios = [model.divider_ratio(16, 1 + rng.normal(0, sigma, divider.UNITS)) for _ in range(4000)]
    assert model.unit_sigma_from_ratio(np.std(ratios)) == pytest.approx(sigma, rel=0.05)


def test_noise_of_the_slow_path_is_one_over_beta_in_band():
    flat = np.full_like(FREQUENCY, 100e-9)
    fitted = parameters(ota_noise=flat, divider_noise=flat)
    expected = math.sqrt(2) * 100e-9 * 380 / 240 * math.sqrt(10e3 - 100)
    assert model.noise_rms(fitted, 50) == pytest.approx(expected, rel=1e-6)


def test_fast_noise_is_suppressed_by_the_loop():
    gain = 1000.0
    flat = np.full_like(FREQUENCY, 1e-6)
    fitted = parameters(ota_gain=gain, fast_noise={50: flat, 500: flat})
    expected = 1e-6 / (1 + gain * 240 / 380) * math.sqrt(10e3 - 100)
    assert model.noise_rms(fitted, 500) == pytest.approx(expected, rel=1e-6)


def test_ota_pole_lowers_noise_gain_at_the_top_of_the_band():
    flat = np.full_like(FREQUENCY, 100e-9)
    fitted = parameters(ota_gain=1e4, ota_gbw=20e3, ota_noise=flat)
    density = model.noise_density(fitted, 50)
    assert density[0] == pytest.approx(100e-9 * 380 / 240, rel=1e-3)
    assert density[-1] < 0.9 * density[0]


def test_draw_uses_each_sigma():
    rng = np.random.default_rng(5)
    fitted = parameters()
    draws = [model.draw(fitted, rng) for _ in range(3000)]
    assert np.std([d.ota_offset for d in draws]) == pytest.approx(1e-3, rel=0.05)
    assert np.std([d.fast_offset for d in draws]) == pytest.approx(2e-3, rel=0.05)
    assert np.std(draws[0].units) == pytest.approx(0.01, rel=0.15)


def test_parameters_from_block_figures():
    figures = {"ota_offset_v": 2e-6, "ota_vset_v": 0.95, "ota_gain_dc": 4e4, "ota_gbw_hz": 1.4e5,
               "fast_offset_50u_v": 7e-3, "fast_offset_500u_v": 3e-3, "divider_current_a": 2e-6,
               "switch_current_a": 64e-12, "switch_gds_s": 1e-3}
    samples = [{"ota_offset_v": value, "fast_offset_v": 2 * value, "divider_ratio": 0.6 + value}
               for value in (-1e-3, 0.0, 1e-3)]
    flat = np.ones_like(FREQUENCY)
    fitted = model_bench.parameters(figures, FREQUENCY, flat, flat, {50: flat, 500: flat}, samples)
    assert fitted.unit_resistance == pytest.approx(0.95 / 2e-6 / 380)
    assert fitted.junction_leakage == pytest.approx(2e-12)
    assert fitted.switch_resistance == pytest.approx(1e3)
    assert fitted.ota_offset_sigma == pytest.approx(1e-3)
    assert fitted.fast_offset_sigma == pytest.approx(2e-3)
    assert fitted.fast_offset == {50: 7e-3, 500: 3e-3}


def test_missing_or_garbled_values_fail():
    with pytest.raises(blocks.BlockError):
        blocks.values("ota_offset_v = 1e-6\n", ["ota_offset_v", "ota_gain_dc"])
    with pytest.raises(blocks.BlockError):
        blocks.values("ota_gain_dc = 4.3e+04x\n", ["ota_gain_dc"])
    with pytest.raises(blocks.BlockError):
        blocks.values("ota_gain_dc = nan\n", ["ota_gain_dc"])
    assert blocks.values("ota_gain_dc = 4.3e+04\n", ["ota_gain_dc"]) == {"ota_gain_dc": 4.3e4}


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.spectrum(tmp_path / "absent.txt")
    (tmp_path / "short.txt").write_text("100 1e-7\n200 1e-7\n")
    with pytest.raises(blocks.BlockError):
        blocks.spectrum(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("100 1e-7\n" * 20 + "200 abc\n")
    with pytest.raises(blocks.BlockError):
        blocks.spectrum(tmp_path / "garbled.txt")


def test_codes_run_must_hold_every_code_at_both_loads():
    def simulate(code):
        return [divider.nominal_vout(code)] * 2

    outputs = model_bench.transistor_outputs(simulate)
    assert len(outputs) == 2 * divider.CODES
    assert outputs[(31, 500)] == pytest.approx(divider.nominal_vout(31))

    with pytest.raises(blocks.BlockError):
        model_bench.transistor_outputs(lambda code: [0.95])
    with pytest.raises(blocks.BlockError):
        model_bench.transistor_outputs(lambda code: [0.95, 0.0 if code == 5 else 0.95])


def test_mismatch_header_needs_its_switch_and_seed():
    header = "* typical\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = blocks.mismatch_header(header, 1001)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=1001" in text and "seed=1 " not in text
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header("* typical\n.temp 27\n", 1001)


@pytest.mark.parametrize("offset", [-0.012, -0.004, 0.0, 0.007, 0.015])
def test_trim_procedure_on_the_model(offset):
    fitted = parameters(ota_offset=offset * 240 / 380)

    def measure(code):
        return [model.output(fitted, code, load) for load in model.LOADS_UA]

    untrimmed, code, outputs = trim.trim(measure)
    assert untrimmed == pytest.approx(offset, abs=1e-6)
    assert trim.worst_error(outputs) <= divider.lsb(code) / 2 + 1e-6


def test_switch_found_by_nets_in_schematic_and_extraction(tmp_path):
    schematic = Path(__file__).resolve().parent.parent / "ip" / "nr_divider.spice"
    assert blocks.switch_vector(schematic) == f"m.xdivider.xswitch{divider.MID_CODE}.msky130_fd_pr__nfet_01v8_lvt"

    # an extracted cell numbers its devices afresh and may swap drain and source
    extracted = tmp_path / "nr_divider.spice"
    extracted.write_text(".subckt nr_divider vdd vss vout fb trim0 trim1 trim2 trim3 trim4\n"
                         f"X7 fb select{divider.MID_CODE} tap{divider.MID_CODE} vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1\n"
                         "X8 fb select3 tap3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1\n.ends\n")
    assert blocks.switch_vector(extracted) == "m.xdivider.x7.msky130_fd_pr__nfet_01v8_lvt"

    extracted.write_text(".subckt nr_divider vdd vss vout fb trim0 trim1 trim2 trim3 trim4\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.switch_vector(extracted)
