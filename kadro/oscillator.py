from dataclasses import dataclass

import numpy as np

from kadro.edges import find_edges
from kadro.errors import MeasureError


@dataclass
class Cycles:
    rising: np.ndarray
    falling: np.ndarray

    @property
    def count(self):
        return self.rising.size - 1

    @property
    def start(self):
        return float(self.rising[0])

    @property
    def stop(self):
        return float(self.rising[-1])

    @property
    def period_us(self):
        return (self.stop - self.start) / self.count * 1e6

    @property
    def frequency_khz(self):
        return self.count / (self.stop - self.start) / 1e3

    @property
    def duty_pct(self):
        return float(np.mean((self.falling - self.rising[:-1]) / np.diff(self.rising))) * 100


@dataclass
class OscillatorFigures:
    frequency_khz: float
    duty_pct: float
    current_ua: float
    period_us: float
    cycles: int


def settled_cycles(time, osc, settle, threshold, hysteresis=None, minimum=3):
    edges = find_edges(time, osc, threshold, hysteresis)
    rising = edges.rising[edges.rising >= settle]
    count = max(rising.size - 1, 0)
    if count < minimum:
        raise MeasureError(f"osc shows {count} whole cycles after {settle * 1e6:g} us, fewer than {minimum}")

    # one falling edge per cycle
    falling = edges.falling[np.searchsorted(edges.falling, rising[:-1], side="right")]
    cycles = Cycles(rising, falling)

    # A running osc leaves its last level within a phase of the end of the record. Half a phase
    # more than the longest settled one is allowed for drift; a longer hold is a stop.
    end = float(time[-1])
    if edges.falling[-1] > cycles.stop:
        level, held, longest = "low", end - edges.falling[-1], np.max(rising[1:] - falling)
    else:
        level, held, longest = "high", end - cycles.stop, np.max(falling - rising[:-1])
    if held > 1.5 * longest:
        raise MeasureError(f"osc stays {level} for the last {held * 1e6:.4g} us of the record, against a longest "
                           f"settled {level} phase of {longest * 1e6:.4g} us, so it has stopped")
    return cycles


def mean_current(time, current, start, stop):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(moments, time, current)
    charge = np.sum((samples[1:] + samples[:-1]) * np.diff(moments)) / 2
    return charge / (stop - start)


def oscillator_figures(time, osc, current, settle, threshold, hysteresis=None, minimum=3):
    cycles = settled_cycles(time, osc, settle, threshold, hysteresis, minimum)

    # a source that delivers current reads negative in ngspice
    delivered = -mean_current(time, current, cycles.start, cycles.stop) * 1e6
    if delivered <= 0:
        raise MeasureError(f"the supply absorbs {-delivered:.4g} uA on average, so the current column is not the supply's")

    return OscillatorFigures(cycles.frequency_khz, cycles.duty_pct, delivered, cycles.period_us, cycles.count)


def supply_change(low_khz, high_khz):
    return 100 * abs(high_khz - low_khz) / min(high_khz, low_khz)


def temperature_drift(frequencies, reference):
    base = frequencies[reference]
    drifts = {label: 100 * (frequency - base) / base for label, frequency in frequencies.items() if label != reference}
    return max(abs(drift) for drift in drifts.values()), drifts
