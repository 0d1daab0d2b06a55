from dataclasses import dataclass

import numpy as np

from kadro.errors import MeasureError


@dataclass
class Edges:
    rising: np.ndarray
    falling: np.ndarray
    initial_high: bool | None

    def high_at(self, moment):
        last_rise = self.rising[self.rising <= moment]
        last_fall = self.falling[self.falling <= moment]
        if last_rise.size == 0 and last_fall.size == 0:
            return self.initial_high
        if last_fall.size == 0:
            return True
        if last_rise.size == 0:
            return False
        return bool(last_rise[-1] > last_fall[-1])

    def first_rising(self, after):
        later = self.rising[self.rising > after]
        return float(later[0]) if later.size else None

    def first_falling(self, after):
        later = self.falling[self.falling > after]
        return float(later[0]) if later.size else None


def _crossings(time, values, threshold, before):
    start, stop = time[before], time[before + 1]
    low, high = values[before], values[before + 1]
    return start + (threshold - low) * (stop - start) / (high - low)


def find_edges(time, values, threshold, hysteresis=None):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if hysteresis is None:
        hysteresis = 0.1 * abs(threshold)
    if hysteresis < 0:
        raise MeasureError(f"hysteresis {hysteresis:g} V is negative")

    # states outside the band
    above = values > threshold + hysteresis
    below = values < threshold - hysteresis
    decided = np.flatnonzero(above | below)
    if decided.size == 0:
        empty = np.array([])
        return Edges(empty, empty, None)
    high = above[decided]
    change = np.flatnonzero(high[1:] != high[:-1]) + 1
    reached = decided[change]
    went_high = high[change]

    # time each edge at the last threshold crossing before the signal left the band, so that
    # chatter inside the band moves neither the count nor the time
    index = np.arange(values.size)
    last_under = np.maximum.accumulate(np.where(values < threshold, index, -1))
    last_over = np.maximum.accumulate(np.where(values > threshold, index, -1))
    rising = _crossings(time, values, threshold, last_under[reached[went_high]])
    falling = _crossings(time, values, threshold, last_over[reached[~went_high]])
    return Edges(rising, falling, bool(high[0]))
