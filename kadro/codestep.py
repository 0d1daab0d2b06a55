from dataclasses import dataclass

import numpy as np

from kadro.edges import find_edges
from kadro.errors import MeasureError


@dataclass
class CodeStepFigures:
    min_phase_pct: float
    new_period_us: float
    ref_ok_drops: int
    ref_ok_min_v: float


def code_step_figures(time, osc, ref_ok, step, osc_threshold, logic_threshold, settled=3, clock_lag=None):
    """The shortest phase from the one that the code step lands in, against the period that the step leads to,
    and the falls of ref_ok once it has risen. With clock_lag, the step must follow a rising edge of osc by no
    more than that, as a write on the rising edge of clk does."""
    time = np.asarray(time, dtype=float)
    if not time[0] < step < time[-1]:
        raise MeasureError(f"the code step at {step * 1e6:.4g} us lies outside the record")
    osc_edges = find_edges(time, osc, osc_threshold)
    ok_edges = find_edges(time, ref_ok, logic_threshold)

    # ref_ok
    ready = ok_edges.first_rising(time[0])
    if ok_edges.initial_high:
        ready = float(time[0])
    if ready is None or ready > step:
        raise MeasureError(f"ref_ok is not high by the code step at {step * 1e6:.4g} us")
    drops = int(np.count_nonzero(ok_edges.falling > ready))
    lowest = float(np.min(np.asarray(ref_ok, dtype=float)[time >= step]))

    # period after the step, from its last whole cycles
    rising = osc_edges.rising[osc_edges.rising > step]
    if rising.size < settled + 2:
        raise MeasureError(f"osc shows {max(rising.size - 1, 0)} whole cycles after the code step, "
                           f"fewer than {settled + 1}")
    period = (rising[-1] - rising[-1 - settled]) / settled

    # a running osc leaves its last edge within a phase of the end of the record
    edges = np.sort(np.concatenate((osc_edges.rising, osc_edges.falling)))
    if time[-1] - edges[-1] > period:
        raise MeasureError(f"osc holds its level for the last {(time[-1] - edges[-1]) * 1e6:.4g} us, so it has stopped")

    # phases from the edge before the step to the last whole one
    before = edges[edges <= step]
    if before.size == 0:
        raise MeasureError(f"osc shows no edge before the code step at {step * 1e6:.4g} us")
    if clock_lag is not None:
        if before[-1] not in osc_edges.rising:
            raise MeasureError(f"the code step at {step * 1e6:.4g} us follows a falling edge of osc, not a rising one")
        if step - before[-1] > clock_lag:
            raise MeasureError(f"the code step at {step * 1e6:.4g} us comes {(step - before[-1]) * 1e9:.4g} ns after "
                               f"a rising edge of osc, more than {clock_lag * 1e9:.4g} ns")
    phases = np.diff(edges[edges >= before[-1]])
    return CodeStepFigures(float(100 * phases.min() / period), float(period * 1e6), drops, lowest)
