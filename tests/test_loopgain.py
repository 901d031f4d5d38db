import math

import numpy as np
import pytest

from northrail.loopgain import MeasurementError, main, phase_margin, read_return_ratio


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
