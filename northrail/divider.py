"""Tap plan of the feedback divider: equal unit segments, one tap a code."""

REFERENCE = 0.6
CODES = 32
UNITS = 380
UNITS_BELOW_CODE0 = 256


def units_below(code):
    """Unit segments between ground and the tap that code selects; a higher code taps lower."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return UNITS_BELOW_CODE0 - code


def nominal_vout(code):
    """Output at which the selected tap sits at the reference."""
    return REFERENCE * UNITS / units_below(code)


def lsb(code):
    """Step of the output from this code to the next one up (from the one below at the top code)."""
    if code >= CODES - 1:
        return nominal_vout(CODES - 1) - nominal_vout(CODES - 2)
    return nominal_vout(code + 1) - nominal_vout(code)
