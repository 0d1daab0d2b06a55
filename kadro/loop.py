import math
from dataclasses import dataclass

import numpy as np

from kadro.errors import MeasureError


@dataclass
class LoopFigures:
    phase_margin_deg: float
    unity_gain_mhz: float
    dc_gain_db: float


def loop_figures(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or (np.diff(frequency) <= 0).any():
        raise MeasureError("the loop gain needs two or more frequencies in rising order")

    # gain is the return ratio -v(returned)/v(injected), real and positive at low
    # frequency for negative feedback
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.4g} at {frequency[0]:g} Hz, so the loop never has gain to cross")
    if gain[0].real <= 0:
        raise MeasureError(f"the return ratio at {frequency[0]:g} Hz is {gain[0]:.4g}, so the feedback is not negative there")

    # first fall through unity, interpolated on log scales
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError(f"the loop gain never falls below one up to {frequency[-1]:g} Hz")
    high = below[0]
    low = high - 1
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    unity = frequency[low] * (frequency[high] / frequency[low]) ** share
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing = phase[low] + share * (phase[high] - phase[low])

    return LoopFigures(180 + crossing, unity / 1e6, 20 * math.log10(magnitude[0]))
