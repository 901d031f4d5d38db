"""Phase and gain margins of a return ratio written by a loop bench."""

import argparse
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_return_ratio(path):
    """Frequency and complex return ratio from an ngspice wrdata file (frequency, real, imaginary)."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if rows and not _is_number(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 3:
        raise MeasurementError(f"{path} holds {len(rows)} data rows, too few for a loop gain")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasurementError(f"{path} has a line that is not three numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} is not rows of frequency, real and imaginary parts")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path} has frequencies that do not rise")
    return frequency, data[:, 1] + 1j * data[:, 2]


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def falling_crossings(frequency, ratio):
    """Phase margin and frequency at each falling 0 dB crossing of the return ratio, in frequency order.

    With the other loop closed, the fast loop's ratio rises through 0 dB at low frequency before it
    falls through it near the real crossover, so rising crossings are passed over. Negative feedback
    has phase 0 at low frequency in this convention, and the margin is 180 degrees plus the phase
    at the crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.unwrap(np.angle(ratio))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    falling = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if len(falling) == 0:
        raise MeasurementError("the return ratio never falls through 0 dB")
    readings = []
    for index in falling:
        share = gain[index] / (gain[index] - gain[index + 1])
        logs = np.log10(frequency[index:index + 2])
        crossover = 10 ** (logs[0] + share * (logs[1] - logs[0]))
        phase_deg = np.degrees(phase[index] + share * (phase[index + 1] - phase[index]))
        # Wrapped into (-180, 180], so a loop that is positive feedback at the crossover reads negative
        readings.append(((180.0 + phase_deg + 180.0) % 360.0 - 180.0, crossover))
    return readings


def phase_margin(frequency, ratio):
    """Smallest margin over the falling 0 dB crossings of the return ratio, and its frequency.

    The slow loop's ratio falls through 0 dB at its crossover and can rise and fall through it again
    after a resonance near 1 to 2 MHz, so every falling crossing counts and the worst one is reported.
    """
    return min(falling_crossings(frequency, ratio))


def gain_margin(frequency, ratio):
    """Least gain margin over the -180 degree points of the return ratio, and its frequency, or None.

    A -180 degree point is wherever the unwrapped phase passes through -180 + k*360 degrees, falling
    or rising, with the phase near 0 at low frequency. Its margin is the gain below 0 dB there. Points
    where the gain is 0 dB or more are left out, so a loop whose phase reaches -180 degrees only
    inside a 0 dB region, or never, has no gain margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.round(phase[0] / 360)

    # turn steps by one wherever the phase passes -180 + k*360
    turn = np.floor((phase + 180) / 360)
    readings = []
    for index in np.nonzero(turn[:-1] != turn[1:])[0]:
        target = 360 * max(turn[index], turn[index + 1]) - 180
        share = (target - phase[index]) / (phase[index + 1] - phase[index])
        below = -(gain[index] + share * (gain[index + 1] - gain[index]))
        if below > 0:
            logs = np.log10(frequency[index:index + 2])
            readings.append((below, 10 ** (logs[0] + share * (logs[1] - logs[0]))))
    return min(readings, default=None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the phase and gain margins of a return ratio file.")
    parser.add_argument("path")
    args = parser.parse_args(argv)
    try:
        frequency, ratio = read_return_ratio(args.path)
        readings = falling_crossings(frequency, ratio)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {min(readings)[0]:.6g}")
    print(f"pm_first_deg = {readings[0][0]:.6g}")
    print(f"ugf_hz = {readings[0][1]:.6g}")
    print(f"ugf_last_hz = {readings[-1][1]:.6g}")
    print(f"crossings = {len(readings)}")
    least = gain_margin(frequency, ratio)
    if least is not None:
        print(f"gm_db = {least[0]:.6g}")
        print(f"gm_hz = {least[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
