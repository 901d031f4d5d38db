import math
import re

import numpy as np
import pytest

from northrail.loopgain import MeasurementError, falling_crossings, gain_margin, main, phase_margin, read_return_ratio


def integrator_with_pole(frequency, unity, pole):
    s = 2j * np.pi * frequency
    return (2 * np.pi * unity / s) / (1 + s / (2 * np.pi * pole))


def band_pass_loop(frequency, gain, low, high, pole):
    """Rises through 0 dB near low/gain, flat at gain, falls through 0 dB near the high corner."""
    s = 2j * np.pi * frequency
    return gain * (s / (2 * np.pi * low)) / (1 + s / (2 * np.pi * low)) / (1 + s / (2 * np.pi * high)) / (1 + s / (2 * np.pi * pole))


def write(path, frequency, ratio):
    rows = [" frequency t t"] + [f" {f:.8e} {r.real:.8e} {r.imag:.8e}" for f, r in zip(frequency, ratio)]
    path.write_text("\n".join(rows) + "\n")


FREQUENCY = np.logspace(0, 9, 901)


def test_known_margin_of_integrator_with_pole_at_unity():
    # |T| = 1 where x^2 (1 + x^2) = 1, x = w/wu, so the margin is 90 - atan(x) degrees
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    margin, crossover = phase_margin(FREQUENCY, integrator_with_pole(FREQUENCY, 1e6, 1e6))
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.2)
    assert crossover == pytest.approx(x * 1e6, rel=0.01)


def test_rising_crossing_is_passed_over():
    ratio = band_pass_loop(FREQUENCY, 100.0, 1e3, 2e4, 3e6)
    gain = 20 * np.log10(np.abs(ratio))
    assert gain[0] < 0 and gain.max() > 0
    dense = np.logspace(4, 8, 400001)
    exact = band_pass_loop(dense, 100.0, 1e3, 2e4, 3e6)
    index = np.nonzero(np.abs(exact) < 1)[0][0]
    margin, crossover = phase_margin(FREQUENCY, ratio)
    assert crossover == pytest.approx(dense[index], rel=0.01)
    assert margin == pytest.approx(180 + math.degrees(np.angle(exact[index])), abs=0.3)
    assert 20 < margin < 90


def profile(frequency, points):
    """Values linear in log frequency between (frequency, value) points."""
    where, values = zip(*points)
    return np.interp(np.log10(frequency), np.log10(where), values)


def synthetic(frequency, rising_phase, falling_phase):
    # 0 dB is crossed rising at 100 Hz and falling at 1 MHz
    gain = profile(frequency, [(1, -40), (100, 0), (1e4, 40), (1e5, 40), (1e6, 0), (1e9, -60)])
    phase = profile(frequency, [(1, 90), (100, rising_phase), (1e4, 0), (1e5, -20), (1e6, falling_phase), (1e9, -270)])
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("rising_phase, falling_phase", [(-150, -110), (-110, -150), (60, -130), (-130, 60)])
def test_rising_crossing_never_counts_in_both_orders(rising_phase, falling_phase):
    frequency = np.logspace(0, 9, 91)
    margin, crossover = phase_margin(frequency, synthetic(frequency, rising_phase, falling_phase))
    assert crossover == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx((180 + falling_phase + 180) % 360 - 180, abs=1e-6)


def two_falling(frequency, first_phase, second_phase):
    # 0 dB is crossed falling at 100 kHz, rising near 2.5 MHz and falling again at 3.16 MHz
    gain = profile(frequency, [(1, 80), (1e5, 0), (10 ** 5.7, -8), (10 ** 6.4, 0.2), (10 ** 6.5, 0), (1e9, -100)])
    phase = profile(frequency, [(1, 0), (1e5, first_phase), (10 ** 5.7, -180), (10 ** 6.5, second_phase), (1e9, -600)])
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, second_phase, margin, crossover", [(-115, -420, 65, 1e5), (-160, -390, 20, 1e5), (-100, -500, 40, 10 ** 6.5)])
def test_worst_falling_crossing_is_reported(first_phase, second_phase, margin, crossover):
    frequency = np.logspace(0, 9, 901)
    found, where = phase_margin(frequency, two_falling(frequency, first_phase, second_phase))
    assert found == pytest.approx(margin, abs=1e-6)
    assert where == pytest.approx(crossover, rel=1e-6)


def test_factor_of_two_in_crossover_is_seen():
    _, one = phase_margin(FREQUENCY, integrator_with_pole(FREQUENCY, 1e6, 1e8))
    _, two = phase_margin(FREQUENCY, integrator_with_pole(FREQUENCY, 2e6, 1e8))
    assert two / one == pytest.approx(2, rel=0.02)


def test_positive_feedback_has_no_margin():
    margin, _ = phase_margin(FREQUENCY, -integrator_with_pole(FREQUENCY, 1e6, 1e8))
    assert margin == pytest.approx(-90, abs=1)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, 0.5 * np.ones_like(FREQUENCY, dtype=complex))


def test_file_round_trip(tmp_path):
    path = tmp_path / "loop.txt"
    ratio = integrator_with_pole(FREQUENCY, 1e6, 1e6)
    write(path, FREQUENCY, ratio)
    frequency, read = read_return_ratio(path)
    assert np.allclose(read, ratio, rtol=1e-6)
    assert main([str(path)]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) != 0
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "frequency t t\n", "1 2 3\n2 nan 1\n3 1 1\n4 1 1\n", "1 2\n2 3\n3 4\n", "1 2 3\n1 2 3\n1 2 3\n", "1 a 3\n2 1 1\n3 1 1\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_return_ratio(path)


def printed(capsys, tmp_path, frequency, ratio):
    path = tmp_path / "loop.txt"
    write(path, frequency, ratio)
    assert main([str(path)]) == 0
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def resonant_loop(frequency, unity, allpass, resonance, q):
    """Integrator, two all-pass sections and a resonant pole pair.

    The all-pass sections stand in for the phase lag of the other poles without changing the gain,
    so every crossing and the -180 degree point have closed forms.
    """
    s = 2j * np.pi * frequency
    lag = (1 - s / (2 * np.pi * allpass)) / (1 + s / (2 * np.pi * allpass))
    return (2 * np.pi * unity / s) * lag ** 2 / (1 + s / (2 * np.pi * resonance * q) + (s / (2 * np.pi * resonance)) ** 2)


def resonance_degrees(frequency, resonance, q):
    return -np.degrees(np.arctan2(frequency / (resonance * q), 1 - (frequency / resonance) ** 2))


def test_resonant_loop_against_closed_form(capsys, tmp_path):
    unity, resonance, q, phase_point = 150e3, 1.5e6, 15, 450e3

    # all-pass corner that puts the phase at exactly -180 degrees at phase_point
    allpass = phase_point / math.tan(math.radians((90 + resonance_degrees(phase_point, resonance, q)) / 4))

    # |T| = 1 where x ((1 - x)^2 + x / q^2) = (unity / resonance)^2, x = (f / resonance)^2
    roots = np.roots([1, 1 / q ** 2 - 2, 1, -(unity / resonance) ** 2])
    crossing = np.sort(resonance * np.sqrt(roots.real))
    assert np.all(np.abs(roots.imag) < 1e-12) and len(crossing) == 3
    phase = -90 - 4 * np.degrees(np.arctan(crossing / allpass)) + resonance_degrees(crossing, resonance, q)
    margin = (180 + phase + 180) % 360 - 180
    below = -20 * np.log10(unity / phase_point / abs(1 - (phase_point / resonance) ** 2 + 1j * phase_point / (resonance * q)))

    frequency = np.logspace(1, 8, 7001)
    found = printed(capsys, tmp_path, frequency, resonant_loop(frequency, unity, allpass, resonance, q))
    assert found["crossings"] == 2
    assert found["ugf_hz"] == pytest.approx(crossing[0], rel=1e-4)
    assert found["ugf_last_hz"] == pytest.approx(crossing[2], rel=1e-4)
    assert found["pm_first_deg"] == pytest.approx(margin[0], abs=0.05)
    assert found["pm_deg"] == pytest.approx(min(margin[0], margin[2]), abs=0.05)
    assert found["gm_db"] == pytest.approx(below, abs=0.01)
    assert found["gm_hz"] == pytest.approx(phase_point, rel=1e-4)

    # the peak rises through 0 dB with the phase near -340 degrees, which is no margin of its own
    assert margin[1] < 0 and found["pm_deg"] > 50
    assert 8 < below < 9.5 and crossing[0] < phase_point < crossing[1]


def twin_peak(frequency, first, second, third):
    # 0 dB is crossed falling at 100 kHz, 10^6.1 and 10^6.4 Hz, and rising between them
    gain = profile(frequency, [(1, 100), (1e5, 0), (10 ** 5.6, -8), (1e6, 5), (10 ** 6.1, 0), (10 ** 6.2, -3),
                               (10 ** 6.3, 4), (10 ** 6.4, 0), (1e9, -120)])
    phase = profile(frequency, [(1, 0), (1e5, first), (10 ** 6.1, second), (10 ** 6.4, third), (1e9, -900)])
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, first, worst", [((-104, -420, -477.5), 76, 62.5), ((-130, -400, -440), 50, 50),
                                                  ((-110, -530, -460), 70, 10)])
def test_first_last_and_worst_crossing(capsys, tmp_path, phases, first, worst):
    found = printed(capsys, tmp_path, FREQUENCY, twin_peak(FREQUENCY, *phases))
    assert found["crossings"] == 3
    assert found["ugf_hz"] == pytest.approx(1e5, rel=1e-5)
    assert found["ugf_last_hz"] == pytest.approx(10 ** 6.4, rel=1e-5)
    assert found["pm_first_deg"] == pytest.approx(first, abs=1e-3)
    assert found["pm_deg"] == pytest.approx(worst, abs=1e-3)


def test_crossings_come_lowest_first():
    readings = falling_crossings(FREQUENCY, twin_peak(FREQUENCY, -104, -420, -477.5))
    assert [where for _, where in readings] == pytest.approx([1e5, 10 ** 6.1, 10 ** 6.4], rel=1e-6)
    assert [margin for margin, _ in readings] == pytest.approx([76, 120, 62.5], abs=1e-6)


def two_phase_points(frequency, first_below, second_below):
    # the phase passes -180 degrees at 10^5.5 Hz and -540 degrees at 10^6.6 Hz, both below 0 dB
    gain = profile(frequency, [(1, 100), (1e5, 0), (10 ** 5.5, -first_below), (1e6, 6), (10 ** 6.3, 0),
                               (10 ** 6.6, -second_below), (1e9, -120)])
    phase = profile(frequency, [(1, 0), (1e5, -120), (10 ** 5.5, -180), (10 ** 6.3, -480), (10 ** 6.6, -540), (1e9, -700)])
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_below, second_below, least, where", [(8, 12, 8, 10 ** 5.5), (12, 8, 8, 10 ** 6.6),
                                                                     (8.1, 20, 8.1, 10 ** 5.5)])
def test_least_gain_margin_in_both_orders(first_below, second_below, least, where):
    below, found = gain_margin(FREQUENCY, two_phase_points(FREQUENCY, first_below, second_below))
    assert below == pytest.approx(least, abs=1e-6)
    assert found == pytest.approx(where, rel=1e-6)


def test_phase_points_above_0_db_are_left_out():
    # the phase dips through -180 degrees and back while the gain is 40 to 60 dB, then reaches
    # -180 degrees again at 1 MHz, 30 dB below 0 dB
    gain = profile(FREQUENCY, [(1, 100), (1e3, 60), (1e5, 0), (1e9, -120)])
    phase = profile(FREQUENCY, [(1, 0), (10 ** 2.5, -200), (10 ** 3.5, -120), (1e5, -130), (1e6, -180), (1e9, -270)])
    below, where = gain_margin(FREQUENCY, 10 ** (gain / 20) * np.exp(1j * np.radians(phase)))
    assert below == pytest.approx(30, abs=1e-6)
    assert where == pytest.approx(1e6, rel=1e-6)


def test_rising_phase_point_counts():
    # the phase falls through -180 degrees 10 dB down and rises back through it 4 dB down
    gain = profile(FREQUENCY, [(1, 100), (1e5, 0), (10 ** 5.5, -10), (1e6, -4), (1e9, -120)])
    phase = profile(FREQUENCY, [(1, 0), (1e5, -120), (10 ** 5.5, -180), (10 ** 5.75, -200), (1e6, -180), (1e9, -170)])
    below, where = gain_margin(FREQUENCY, 10 ** (gain / 20) * np.exp(1j * np.radians(phase)))
    assert below == pytest.approx(4, abs=1e-6)
    assert where == pytest.approx(1e6, rel=1e-6)


def test_no_phase_point_prints_no_gain_margin(capsys, tmp_path):
    found = printed(capsys, tmp_path, FREQUENCY, integrator_with_pole(FREQUENCY, 1e6, 1e6))
    assert gain_margin(FREQUENCY, integrator_with_pole(FREQUENCY, 1e6, 1e6)) is None
    assert "gm_db" not in found and "gm_hz" not in found
    assert found["crossings"] == 1
    assert found["pm_deg"] == found["pm_first_deg"]
    assert found["ugf_hz"] == found["ugf_last_hz"]


def test_factor_of_two_in_gain_margin_is_seen():
    frequency = np.logspace(1, 8, 7001)
    one, _ = gain_margin(frequency, resonant_loop(frequency, 150e3, 1.1e6, 1.5e6, 15))
    two, _ = gain_margin(frequency, 2 * resonant_loop(frequency, 150e3, 1.1e6, 1.5e6, 15))
    assert one - two == pytest.approx(20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("text", ["", "frequency t t\n", "1 2\n2 3\n3 4\n", "1 a 3\n2 1 1\n3 1 1\n",
                                  "1 2 3\n3 1 1\n2 1 1\n", "1 0.5 0\n2 0.5 0\n3 0.5 0\n"])
def test_main_fails_on_bad_input(tmp_path, capsys, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("error: ")
