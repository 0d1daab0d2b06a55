from dataclasses import dataclass

from kadro.errors import MeasureError

BITS = 8
CODES = 2 ** BITS
TOP = CODES - 1


@dataclass
class TrimResult:
    code: int
    frequency: float
    frequencies: dict

    def error_pct(self, target):
        return 100 * (self.frequency - target) / target


def successive_approximation(measure, target):
    """A tester's trim: the bits from the top, each kept while the frequency stays at or under target, then the
    nearer of that code and the next one up. measure(code) gives the frequency, which must rise with the code."""
    frequencies = {}

    def at(code):
        if code not in frequencies:
            frequencies[code] = float(measure(code))
            if not frequencies[code] > 0:
                raise MeasureError(f"code {code} gives a frequency of {frequencies[code]:g}")
        return frequencies[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if at(trial) <= target:
            code = trial

    # the search never runs code 0 itself, and keeps the last code on the low side
    candidates = [code, code + 1] if code < TOP else [code - 1, code]
    low, high = (at(candidate) for candidate in candidates)
    if not high > low:
        raise MeasureError(f"the frequency does not rise from code {candidates[0]} ({low:.6g}) "
                           f"to code {candidates[1]} ({high:.6g})")
    chosen = min(candidates, key=lambda candidate: (abs(at(candidate) - target), candidate))
    return TrimResult(chosen, at(chosen), dict(frequencies))


def worst_error_pct(frequencies, target):
    """The error of largest size against target, with its sign."""
    if not frequencies:
        raise MeasureError("no frequency to judge")
    worst = max(frequencies, key=lambda frequency: abs(frequency - target))
    return 100 * (worst - target) / target
