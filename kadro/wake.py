from dataclasses import dataclass

import numpy as np

from kadro.edges import find_edges
from kadro.errors import MeasureError


@dataclass
class WakeFigures:
    ready_us: float
    early_pulses: int
    min_phase_pct: float
    min_high_pct: float
    min_low_pct: float | None
    settled_period_us: float


def wake_figures(time, pd, osc, clk, ready, logic_threshold, osc_threshold, settled=3):
    time = np.asarray(time, dtype=float)
    end = float(time[-1])
    pd_edges = find_edges(time, pd, logic_threshold)
    osc_edges = find_edges(time, osc, osc_threshold)
    clk_edges = find_edges(time, clk, logic_threshold)
    ready_edges = find_edges(time, ready, logic_threshold)

    # enable and ready
    if pd_edges.falling.size == 0:
        raise MeasureError("pd never falls, so the run has no enable")
    enable = float(pd_edges.falling[0])
    if ready_edges.high_at(enable):
        raise MeasureError(f"ready is already high when pd falls at {enable * 1e6:.4g} us")
    ready_rise = ready_edges.first_rising(enable)
    if ready_rise is None:
        raise MeasureError(f"ready never rises after pd falls at {enable * 1e6:.4g} us")
    early = int(np.count_nonzero(clk_edges.rising < ready_rise))

    # settled period before shut-down
    shutdown = pd_edges.first_rising(enable)
    if shutdown is None:
        shutdown = end
    rising = osc_edges.rising[(osc_edges.rising > enable) & (osc_edges.rising < shutdown)]
    if rising.size < settled + 1:
        raise MeasureError(f"osc shows {max(rising.size - 1, 0)} whole cycles before shut-down, fewer than {settled}")
    period = (rising[-1] - rising[-1 - settled]) / settled

    # a high phase ends at the falling edge of clk, or earlier where ready falls or the run ends, so
    # that a runt cut by shut-down still counts; pulses after ready falls are not judged here
    window_end = ready_edges.first_falling(ready_rise)
    if window_end is None:
        window_end = end
    starts = clk_edges.rising[(clk_edges.rising >= ready_rise) & (clk_edges.rising < window_end)]
    if starts.size == 0:
        raise MeasureError(f"clk shows no pulse between ready rising at {ready_rise * 1e6:.4g} us and {window_end * 1e6:.4g} us")
    highs = []
    for start in starts:
        fall = clk_edges.first_falling(start)
        highs.append(min(fall if fall is not None else end, window_end) - start)
    lows = []
    for fall in clk_edges.falling[(clk_edges.falling >= ready_rise) & (clk_edges.falling < window_end)]:
        rise = clk_edges.first_rising(fall)
        if rise is not None and rise < window_end:
            lows.append(rise - fall)

    min_high = 100 * min(highs) / period
    min_low = 100 * min(lows) / period if lows else None
    shortest = min_high if min_low is None else min(min_high, min_low)
    return WakeFigures((ready_rise - enable) * 1e6, early, shortest, min_high, min_low, period * 1e6)
