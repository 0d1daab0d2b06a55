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
    old_period_us: float
    stray_pulses: int
    ready_fall_late: int
    ready_drops: int


def wake_figures(time, pd, osc, clk, ready, logic_threshold, osc_threshold, settled=3, rst_n=None, write=None):
    """With a code write, the phases that end by the write are judged against the settled period before it,
    and every phase from the one that holds it against the settled period before shut-down."""
    time = np.asarray(time, dtype=float)
    if write is not None and not time[0] < write < time[-1]:
        raise MeasureError(f"the code write at {write * 1e6:.4g} us lies outside the record")

    # a reset holds the qualifier as pd does, so the wake starts at the later release
    if rst_n is not None:
        pd = np.where(np.asarray(rst_n, dtype=float) < logic_threshold, 2 * logic_threshold, pd)
    end = float(time[-1])
    pd_edges = find_edges(time, pd, logic_threshold)
    osc_edges = find_edges(time, osc, osc_threshold)
    clk_edges = find_edges(time, clk, logic_threshold)
    ready_edges = find_edges(time, ready, logic_threshold)

    # Count clk pulses at the bare threshold, without the band, so that a runt which crosses it
    # counts. A pulse needs only to cross the threshold to reach a flop.
    clk_pulses = find_edges(time, clk, logic_threshold, 0)

    # enable and ready
    if pd_edges.falling.size == 0:
        raise MeasureError("pd never falls, so the run has no enable")
    enable = float(pd_edges.falling[0])
    if ready_edges.high_at(enable):
        raise MeasureError(f"ready is already high when pd falls at {enable * 1e6:.4g} us")
    ready_rise = ready_edges.first_rising(enable)
    if ready_rise is None:
        raise MeasureError(f"ready never rises after pd falls at {enable * 1e6:.4g} us")

    # pulses before ready, a clk high from the start of the record among them
    early = int(np.count_nonzero(clk_pulses.rising < ready_rise)) + int(bool(clk_pulses.initial_high))

    # shut-down
    shutdown = pd_edges.first_rising(enable)
    if shutdown is None:
        raise MeasureError(f"pd never rises after it falls at {enable * 1e6:.4g} us, so the run has no shut-down")
    if shutdown < ready_rise:
        raise MeasureError(f"pd rises at {shutdown * 1e6:.4g} us, before ready rises at {ready_rise * 1e6:.4g} us")

    # settled period before shut-down, from whole cycles after the write
    rising = osc_edges.rising[(osc_edges.rising > enable) & (osc_edges.rising < shutdown)]
    if rising.size < settled + 1:
        raise MeasureError(f"osc shows {max(rising.size - 1, 0)} whole cycles before shut-down, fewer than {settled}")
    period = (rising[-1] - rising[-1 - settled]) / settled
    old_period = period
    if write is not None:
        if not ready_rise < write < shutdown:
            raise MeasureError(f"the code write at {write * 1e6:.4g} us lies outside the run from ready rising at "
                               f"{ready_rise * 1e6:.4g} us to pd rising at {shutdown * 1e6:.4g} us")
        after = rising[rising > write]
        if after.size < settled + 1:
            raise MeasureError(f"osc shows {max(after.size - 1, 0)} whole cycles between the code write and shut-down, "
                               f"fewer than {settled}")
        before = rising[rising <= write]
        if before.size < settled + 1:
            raise MeasureError(f"osc shows {max(before.size - 1, 0)} whole cycles before the code write, "
                               f"fewer than {settled}")
        old_period = (before[-1] - before[-1 - settled]) / settled

    # Ready must fall on the second falling edge of osc after pd rises, at the latest. It follows
    # that edge by a gate delay, so it is judged at the next rise of osc, or at the end of the
    # record when osc has stopped.
    falls = osc_edges.falling[osc_edges.falling > shutdown]
    deadline = osc_edges.first_rising(falls[1]) if falls.size > 1 else None
    if deadline is None:
        deadline = end
    late = int(bool(ready_edges.high_at(deadline)) or ready_edges.first_rising(deadline) is not None)
    drops = int(np.count_nonzero((ready_edges.falling > ready_rise) & (ready_edges.falling < shutdown)))

    # A pulse is stray where it starts while ready is low, after ready falls for shut-down or
    # after the deadline. A clk that a good pulse leaves high to the end of the record is one more.
    shut = ready_edges.first_falling(shutdown)
    cutoff = deadline if shut is None else min(shut, deadline)
    starts = clk_pulses.rising[clk_pulses.rising >= ready_rise]
    stray = [start >= cutoff or not ready_edges.high_at(start) for start in starts]
    held = bool(clk_pulses.high_at(end)) and bool(stray) and not stray[-1]
    stray_count = int(sum(stray)) + int(held)

    # a high phase ends at the falling edge of clk, or earlier where ready falls or the deadline
    # passes, so that a pulse cut by shut-down counts as a runt
    window_end = ready_edges.first_falling(ready_rise)
    if window_end is None or window_end > deadline:
        window_end = deadline
    starts = clk_edges.rising[(clk_edges.rising >= ready_rise) & (clk_edges.rising < window_end)]
    if starts.size == 0:
        raise MeasureError(f"clk shows no pulse between ready rising at {ready_rise * 1e6:.4g} us and {window_end * 1e6:.4g} us")
    highs = []
    for start in starts:
        fall = clk_edges.first_falling(start)
        highs.append((start, min(fall if fall is not None else end, window_end)))
    lows = []
    for fall in clk_edges.falling[(clk_edges.falling >= ready_rise) & (clk_edges.falling < window_end)]:
        rise = clk_edges.first_rising(fall)
        if rise is not None and rise < window_end:
            lows.append((fall, rise))

    def share(phase):
        start, stop = phase
        return 100 * (stop - start) / (old_period if write is not None and stop <= write else period)

    min_high = min(share(phase) for phase in highs)
    min_low = min(share(phase) for phase in lows) if lows else None
    shortest = min_high if min_low is None else min(min_high, min_low)
    return WakeFigures((ready_rise - enable) * 1e6, early, shortest, min_high, min_low, period * 1e6,
                       old_period * 1e6, stray_count, late, drops)
