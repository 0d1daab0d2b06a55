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

    # every pass through unity, either way, interpolated on log scales; the worst one decides
    below = magnitude < 1
    if not below.any():
        raise MeasureError(f"the loop gain never falls below one up to {frequency[-1]:g} Hz")
    if not below[-1]:
        raise MeasureError(f"the loop gain is {magnitude[-1]:.4g} at {frequency[-1]:g} Hz, the top of the sweep, "
                           "so a crossing may lie beyond it")
    if (magnitude == 0).any():
        raise MeasureError(f"the loop gain is zero at {frequency[np.argmin(magnitude)]:g} Hz, so it has no phase there")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = []
    for low in np.flatnonzero(below[1:] != below[:-1]):
        high = low + 1
        share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
        unity = frequency[low] * (frequency[high] / frequency[low]) ** share
        margin = 180 + phase[low] + share * (phase[high] - phase[low])
        crossings.append((margin, unity))
    margin, unity = min(crossings)

    return LoopFigures(margin, unity / 1e6, 20 * math.log10(magnitude[0]))
