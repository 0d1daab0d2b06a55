from dataclasses import dataclass

import numpy as np

from kadro.errors import MeasureError
from kadro.trim import CODES


@dataclass
class LadderFigures:
    step_min: float
    step_max: float
    code_min: int
    code_max: int
    step_ohm: float
    r_top_ohm: float
    r_bottom_ohm: float


def ladder_figures(codes, resistance):
    """Each step R(code) - R(code + 1) against the nominal step (R(0) - R(255)) / 255, at its worst both ways."""
    codes = np.asarray(codes, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if codes.shape != (CODES,) or resistance.shape != (CODES,):
        raise MeasureError(f"the ladder is given at {codes.size} codes, not {CODES}")
    if np.any(codes != np.arange(CODES)):
        wrong = int(np.argmax(codes != np.arange(CODES)))
        raise MeasureError(f"entry {wrong} of the ladder is code {codes[wrong]:g}, not {wrong}")
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise MeasureError(f"the ladder's resistance reaches {resistance.min():.6g} ohm, not a positive value")

    nominal = (resistance[0] - resistance[-1]) / (CODES - 1)
    if nominal <= 0:
        raise MeasureError(f"R rises from {resistance[0]:.6g} ohm at code 0 to {resistance[-1]:.6g} ohm at code 255")
    steps = (resistance[:-1] - resistance[1:]) / nominal
    low, high = int(np.argmin(steps)), int(np.argmax(steps))
    return LadderFigures(float(steps[low]), float(steps[high]), low, high, float(nominal),
                         float(resistance[0]), float(resistance[-1]))
