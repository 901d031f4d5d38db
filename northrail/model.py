"""Output voltage and output noise of north-rail from its block parameters."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import divider

LOADS_UA = (50, 500)
NOISE_BAND_HZ = (100.0, 10e3)


@dataclass
class Parameters:
    # reference and OTA
    reference: float            # V_ref, reference at the OTA's input (V)
    ota_offset: float           # V_os, fb - V_ref at which the OTA holds vset at V_set0 (V)
    ota_vset: float             # V_set0, vset at which V_os was taken (V)
    ota_gain: float             # A_0, OTA DC gain into the fast stage's input (V/V)
    ota_gbw: float              # f_u, OTA gain-bandwidth (Hz)

    # fast loop alone, vset held
    fast_offset: dict           # V_f(I), vout - vset by load in uA (V)

    # divider
    unit_resistance: float      # R_u, one string unit (Ohm)
    junction_leakage: float     # I_j, leakage of one tap-switch terminal to vss (A)
    switch_resistance: float    # R_on, the selected tap switch (Ohm)

    # noise densities on a common frequency grid
    frequency: np.ndarray       # f (Hz)
    ota_noise: np.ndarray       # e_ota, OTA input-referred (V/sqrt(Hz))
    divider_noise: np.ndarray   # e_div, divider at fb, code 16 (V/sqrt(Hz))
    fast_noise: dict            # e_fast(I), fast loop input-referred, by load in uA (V/sqrt(Hz))

    # mismatch, one sigma
    ota_offset_sigma: float     # sigma of V_os (V)
    unit_sigma: float           # sigma of R_i / R_u - 1 for one unit
    fast_offset_sigma: float    # sigma of V_f (V)


@dataclass
class Draw:
    """One Monte Carlo sample: the random parts of the parameters."""
    ota_offset: float = 0.0                      # added to V_os (V)
    fast_offset: float = 0.0                     # added to V_f (V)
    units: np.ndarray = field(default=None)      # R_i / R_u, from vss upwards


def nominal_units():
    return np.ones(divider.UNITS)


def transfer_resistance(cumulative, unit_resistance, below_a, below_b):
    """Voltage at one string node per unit current drawn at another (Ohm).

    cumulative[b] is the sum of R_i / R_u over the b units nearest vss.
    """
    low, high = min(below_a, below_b), max(below_a, below_b)
    total = cumulative[-1]
    return unit_resistance * cumulative[low] * (total - cumulative[high]) / total


def divider_ratio(code, units):
    """beta(k) = sum of the units below tap k over the sum of all units."""
    return units[:divider.units_below(code)].sum() / units.sum()


def tap_error(parameters, code, units):
    """e_tap(k), DC shift of fb from beta * vout by junction leakage (V).

    Every tap carries one switch terminal and fb carries one of each switch, so I_j is drawn at the
    32 taps and 32 I_j flows from tap k through the selected switch into fb.
    """
    cumulative = np.concatenate(([0.0], np.cumsum(units)))
    below = divider.units_below(code)
    taps = [divider.units_below(other) for other in range(divider.CODES)]
    at_taps = sum(transfer_resistance(cumulative, parameters.unit_resistance, below, tap) for tap in taps)
    into_fb = divider.CODES * (transfer_resistance(cumulative, parameters.unit_resistance, below, below)
                               + parameters.switch_resistance)
    return -parameters.junction_leakage * (at_taps + into_fb)


def output(parameters, code, load_ua, draw=None):
    """vout(k, I) with both loops closed (V).

    fb   = beta vout + e_tap
    vset = V_set0 + A_0 (V_ref + V_os - fb)
    vout = vset + V_f(I)
    so vout = (A_0 (V_ref + V_os - e_tap) + V_set0 + V_f) / (1 + A_0 beta).
    """
    draw = draw or Draw()
    units = nominal_units() if draw.units is None else draw.units
    beta = divider_ratio(code, units)
    offset = parameters.ota_offset + draw.ota_offset
    fast = parameters.fast_offset[load_ua] + draw.fast_offset
    gain = parameters.ota_gain
    error = tap_error(parameters, code, units)
    return (gain * (parameters.reference + offset - error) + parameters.ota_vset + fast) / (1 + gain * beta)


def ota_response(parameters):
    """A(f) = A_0 / (1 + j f A_0 / f_u), one pole."""
    return parameters.ota_gain / (1 + 1j * parameters.frequency * parameters.ota_gain / parameters.ota_gbw)


def noise_density(parameters, load_ua, code=divider.MID_CODE):
    """Output noise density at vout (V/sqrt(Hz)).

    The OTA and divider noise reach vout through A / (1 + A beta), the fast loop's through
    1 / (1 + A beta); the fast loop passes vset to vout at unity across the band.
    """
    beta = divider_ratio(code, nominal_units())
    gain = ota_response(parameters)
    loop = 1 + gain * beta
    slow_path = np.abs(gain / loop) ** 2 * (parameters.ota_noise ** 2 + parameters.divider_noise ** 2)
    fast_path = np.abs(1 / loop) ** 2 * parameters.fast_noise[load_ua] ** 2
    return np.sqrt(slow_path + fast_path)


def band_rms(frequency, density, band=NOISE_BAND_HZ):
    """sqrt of the integral of density^2 over the band, trapezoids on the simulated grid (V rms)."""
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError("fewer than two noise points inside the band")
    power = density[inside] ** 2
    span = np.diff(frequency[inside])
    return math.sqrt(float(np.sum(span * (power[1:] + power[:-1]) / 2)))


def noise_rms(parameters, load_ua):
    return band_rms(parameters.frequency, noise_density(parameters, load_ua))


def draw(parameters, generator):
    """A mismatch sample: OTA offset, fast-stage offset and every string unit, all Gaussian."""
    return Draw(ota_offset=generator.normal(0.0, parameters.ota_offset_sigma),
                fast_offset=generator.normal(0.0, parameters.fast_offset_sigma),
                units=1 + generator.normal(0.0, parameters.unit_sigma, divider.UNITS))


def unit_sigma_from_ratio(ratio_sigma, code=divider.MID_CODE):
    """sigma of one unit from the spread of beta at one code.

    With b units below and a above, N in all, var(beta) = a b sigma_u^2 / N^3.
    """
    below = divider.units_below(code)
    above = divider.UNITS - below
    return ratio_sigma / math.sqrt(above * below / divider.UNITS ** 3)


def output_sigma(parameters, code=divider.MID_CODE):
    """First-order sigma of vout at one code from the three random parameters (V)."""
    beta = divider_ratio(code, nominal_units())
    below = divider.units_below(code)
    above = divider.UNITS - below
    ratio_sigma = parameters.unit_sigma * math.sqrt(above * below / divider.UNITS ** 3)
    vout = parameters.reference / beta
    loop = parameters.ota_gain * beta
    return math.sqrt((parameters.ota_offset_sigma / beta) ** 2
                     + (vout * ratio_sigma / beta) ** 2
                     + (parameters.fast_offset_sigma / (1 + loop)) ** 2)
