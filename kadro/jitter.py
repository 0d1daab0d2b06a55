import math
from dataclasses import dataclass

import numpy as np

from kadro.errors import MeasureError

# this is an estimate from .noise, because ngspice has no periodic noise analysis: it takes the
# stationary noise density at the detector input and the ramp slope at the trip


@dataclass
class JitterFigures:
    noise_rms_uv: float
    trip_sigma_ns: float
    period_jitter_pct: float


def noise_rms(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2:
        raise MeasureError("the noise spectrum needs at least two frequencies")
    if (density < 0).any():
        raise MeasureError("the noise density is negative somewhere, so it is not a density")
    power = density**2
    return math.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)


def period_jitter(noise_rms_v, slope_v_per_s, period_s):
    if slope_v_per_s == 0:
        raise MeasureError("the ramp slope at the trip is zero")
    if period_s <= 0:
        raise MeasureError(f"the period {period_s:g} s is not positive")

    # two independent trips per period
    trip_sigma = noise_rms_v / abs(slope_v_per_s)
    jitter = math.sqrt(2) * trip_sigma
    return JitterFigures(noise_rms_v * 1e6, trip_sigma * 1e9, 100 * jitter / period_s)
