import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kadro.errors import MeasureError

BITS = 8
CODES = 2 ** BITS
TOP = CODES - 1
FRACTION_BITS = 2


@dataclass
class TrimResult:
    quarters: int
    frequencies: dict
    batches: int

    @property
    def code27(self):
        return self.quarters / (1 << FRACTION_BITS)


def predicted_code(resistance, default, frequency, target):
    """The code whose R is R(default) * frequency / target, as if the frequency ran as 1/R."""
    resistance = np.asarray(resistance, dtype=float)
    if resistance.shape != (CODES,) or not np.all(np.diff(resistance) < 0):
        raise MeasureError(f"the ladder is given at {resistance.size} codes, or its R does not fall with every code")
    wanted = resistance[default] * frequency / target
    return int(np.argmin(np.abs(resistance - wanted)))


def fractional_quarters(code, low, high, target):
    """code27 in quarters, from the frequencies at code and code + 1 either side of target, rounded half up."""
    if not low <= target <= high or not low < high:
        raise MeasureError(f"codes {code} and {code + 1} give {low:.6g} and {high:.6g}, which do not bracket {target:.6g}")
    quarters = 1 << FRACTION_BITS
    return (code << FRACTION_BITS) + math.floor(quarters * (target - low) / (high - low) + 0.5)


def production_trim(measure, resistance, default, target, batches=4):
    """A tester's trim: one run at the default code, the code that the ladder's R(code) predicts and its neighbours in
    one batch, then, while no two neighbouring codes bracket target, the pair that a secant in log f against log R
    predicts, up to batches in all. measure(codes) runs a batch and gives their frequencies, which must rise with the
    code. The result holds code27 in quarters, interpolated between the bracketing pair, or an end of the range."""
    resistance = np.asarray(resistance, dtype=float)
    frequencies = {}
    count = 0

    def run(codes):
        nonlocal count
        fresh = [code for code in dict.fromkeys(codes) if 0 <= code <= TOP and code not in frequencies]
        if not fresh:
            raise MeasureError(f"the search asks again for measured codes {sorted(set(codes))}")
        if count == batches:
            raise MeasureError(f"no two neighbouring codes bracket {target:.6g} after {batches} batches: "
                               + ", ".join(f"{code}: {frequencies[code]:.6g}" for code in sorted(frequencies)))
        values = [float(value) for value in measure(fresh)]
        count += 1
        if len(values) != len(fresh):
            raise MeasureError(f"a batch of {len(fresh)} codes gave {len(values)} frequencies")
        for code, value in zip(fresh, values):
            if not value > 0:
                raise MeasureError(f"code {code} gives a frequency of {value:g}")
            frequencies[code] = value
        measured = sorted(frequencies)
        if any(frequencies[a] >= frequencies[b] for a, b in zip(measured, measured[1:])):
            raise MeasureError("the frequency does not rise with the code: "
                               + ", ".join(f"{code}: {frequencies[code]:.6g}" for code in measured))

    run([default])
    guess = predicted_code(resistance, default, frequencies[default], target)
    run([code for code in (guess - 1, guess, guess + 1) if code != default])
    while True:
        if 0 in frequencies and frequencies[0] > target:
            return TrimResult(0, dict(frequencies), count)
        if TOP in frequencies and frequencies[TOP] <= target:
            return TrimResult(TOP << FRACTION_BITS, dict(frequencies), count)
        for code in sorted(frequencies):
            if code + 1 in frequencies and frequencies[code] <= target < frequencies[code + 1]:
                quarters = fractional_quarters(code, frequencies[code], frequencies[code + 1], target)
                return TrimResult(quarters, dict(frequencies), count)

        # secant through the nearest codes below and above, or the two nearest on one side
        below = [code for code in frequencies if frequencies[code] <= target]
        above = [code for code in frequencies if frequencies[code] > target]
        if below and above:
            pair = (max(below), min(above))
        else:
            side = sorted(below or above, key=lambda code: abs(math.log(frequencies[code] / target)))
            if len(side) == 1:
                run([min(max(side[0] + (1 if below else -1), 0), TOP)])
                continue
            pair = tuple(side[:2])
        first, second = pair
        slope = math.log(frequencies[second] / frequencies[first]) / math.log(resistance[second] / resistance[first])
        wanted = resistance[first] * (target / frequencies[first]) ** (1 / slope)
        guess = int(np.argmin(np.abs(resistance - wanted)))
        run([guess, guess + 1] if resistance[guess] > wanted else [guess - 1, guess])


def worst_error_pct(frequencies, target):
    """The error of largest size against target, with its sign."""
    if not frequencies:
        raise MeasureError("no frequency to judge")
    worst = max(frequencies, key=lambda frequency: abs(frequency - target))
    return 100 * (worst - target) / target


def read_trim_runs(path):
    """code27 in quarters and the frequency at each (temperature, supply, code) from a trim bench's trim.json."""
    try:
        data = json.loads(Path(path).read_text())
        quarters = data["quarters"]
        runs = {(float(t), float(v), int(code)): float(f) for t, v, code, f in data["runs"]}
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if isinstance(quarters, bool) or not isinstance(quarters, int):
        raise MeasureError(f"{path}: quarters = {quarters!r}, not a whole number")
    return quarters, runs
