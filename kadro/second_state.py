from dataclasses import dataclass

import numpy as np

from kadro.edges import find_edges
from kadro.errors import MeasureError

# Iref is back once it stays within this share of its normal value to the end of the record.
RETURN_TOLERANCE = 0.01

# A run starts in the state only where Iref before the kick stands this many tolerances off normal.
STATE_MARGIN = 5


@dataclass
class Recovery:
    returned: int
    state_us: float
    ref_ok_falls: int
    ref_ok_min_v: float
    iref_end_ua: float


def recovery(time, iref, ref_ok, normal, kick, threshold, hold):
    """How the reference leaves its second state after a kick at time kick.

    Iref has returned when it stays within RETURN_TOLERANCE of normal from some moment to the end of the
    record, and for at least hold before the end. state_us runs from the kick to that moment, or to the end
    of the record where Iref has not returned."""
    time, iref, ref_ok = (np.asarray(values, dtype=float) for values in (time, iref, ref_ok))
    if time.ndim != 1 or time.size < 2 or iref.shape != time.shape or ref_ok.shape != time.shape:
        raise MeasureError("the run gives time, Iref and ref_ok of unequal length, or fewer than two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(iref)) or not np.all(np.isfinite(ref_ok)):
        raise MeasureError("the run holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase through the run")
    if not normal > 0:
        raise MeasureError(f"the normal Iref is {normal:g} A, not a current")
    if not time[0] < kick < time[-1] - hold:
        raise MeasureError(f"the kick at {kick * 1e6:g} us leaves no {hold * 1e6:g} us before the record ends "
                           f"at {time[-1] * 1e6:g} us")

    before = time < kick
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"the record holds fewer than two points before the kick at {kick * 1e6:g} us")
    offset = np.abs(iref[before] / normal - 1)
    if offset.min() <= STATE_MARGIN * RETURN_TOLERANCE:
        raise MeasureError(f"Iref reaches {iref[before][offset.argmin()] * 1e6:.4g} uA before the kick, within "
                           f"{100 * STATE_MARGIN * RETURN_TOLERANCE:g}% of its normal {normal * 1e6:.4g} uA, "
                           "so the run does not start in the second state")

    after = time >= kick
    away = np.flatnonzero(after & (np.abs(iref / normal - 1) > RETURN_TOLERANCE))
    last = int(away[-1]) if away.size else int(np.argmax(after)) - 1
    back = last + 1 < time.size and time[-1] - time[last + 1] >= hold
    state_end = time[last + 1] if back else time[-1]

    falls = find_edges(time, ref_ok, threshold).falling
    return Recovery(int(back), float((state_end - kick) * 1e6), int(np.count_nonzero(falls >= kick)),
                    float(ref_ok[after].min()), float(iref[-1] * 1e6))


def normal_current(time, iref, settle):
    """The settled Iref of a wake: its mean after settle, which must be steady to the end of the record."""
    time, iref = np.asarray(time, dtype=float), np.asarray(iref, dtype=float)
    if time.ndim != 1 or time.shape != iref.shape or time.size < 2:
        raise MeasureError("the wake gives time and Iref of unequal length, or fewer than two points")
    late = time >= settle
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"the wake ends at {time[-1] * 1e6:g} us, before it settles at {settle * 1e6:g} us")
    value = float(np.mean(iref[late]))
    if not value > 0:
        raise MeasureError(f"the wake settles at an Iref of {value:g} A, so the reference has not started")
    spread = float(np.ptp(iref[late])) / value
    if spread > RETURN_TOLERANCE:
        raise MeasureError(f"Iref moves by {100 * spread:.3g}% after {settle * 1e6:g} us of the wake, "
                           f"more than {100 * RETURN_TOLERANCE:g}%, so it has not settled")
    return value
