"""Tap plan of the feedback divider: equal unit segments, one tap a code.

With one unit between neighbouring taps, the step at mid-code is about vout/Rbelow, so 4 mV at
0.95 V wants about 237 units below the code-16 tap. The counts near that point are searched for
the pair (units in total, units below tap 16) whose code-16 output is closest to 0.95 V with a
step closest to 4 mV. tools/gen_divider.py draws the string from the same plan.
"""

REFERENCE = 0.6
TARGET = 0.95
TARGET_STEP = 0.004
MID_CODE = 16
CODES = 32


def output(total, below):
    """Ideal output voltage when fb sits at the reference on a tap with `below` units under it."""
    return REFERENCE * total / below


def choose_counts():
    """(units in total, units below tap 16), searched around the 4 mV step."""
    centre = round(TARGET / TARGET_STEP)
    best = None
    for below in range(centre - 15, centre + 16):
        total = round(below * TARGET / REFERENCE)
        step = output(total, below - 1) - output(total, below)
        cost = abs(output(total, below) - TARGET) + abs(step - TARGET_STEP)
        if best is None or cost < best[0]:
            best = (cost, total, below)
    return best[1], best[2]


UNITS, UNITS_BELOW_MID = choose_counts()
UNITS_BELOW_CODE0 = UNITS_BELOW_MID + MID_CODE


def units_below(code):
    """Unit segments between ground and the tap that code selects; a higher code taps lower."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return UNITS_BELOW_CODE0 - code


def nominal_vout(code):
    """Output at which the selected tap sits at the reference."""
    return output(UNITS, units_below(code))


def lsb(code):
    """Step of the output from this code to the next one up (from the one below at the top code)."""
    if code >= CODES - 1:
        return nominal_vout(CODES - 1) - nominal_vout(CODES - 2)
    return nominal_vout(code + 1) - nominal_vout(code)
