import numpy as np
import pytest

from kadro import MeasureError
from kadro.trim import CODES, fractional_quarters, predicted_code, production_trim, worst_error_pct

CODE = np.arange(CODES)
# a ladder of 700 kohm at code 255 and 2.65 kohm a code
LADDER = 700e3 + (CODES - 1 - CODE) * 2.65e3


def part(code, fraction, exponent=1.0):
    """A part whose frequency runs as R**-exponent and crosses 100 kHz fraction of a code above code, with its batches."""
    resistance = LADDER[code] - fraction * 2.65e3
    batches = []

    def measure(codes):
        batches.append(list(codes))
        return [100e3 * (resistance / LADDER[c]) ** exponent for c in codes]
    return measure, batches


@pytest.mark.parametrize("fraction, quarters", [(0.3, 4 * 150 + 1), (0.7, 4 * 150 + 3), (0.05, 4 * 150), (0.95, 4 * 151)])
def test_prediction_confirmed_in_one_batch(fraction, quarters):
    measure, batches = part(150, fraction)
    result = production_trim(measure, LADDER, 135, 100e3)
    assert result.quarters == quarters
    nearest = 150 + round(fraction)
    assert batches == [[135], [nearest - 1, nearest, nearest + 1]]
    assert result.batches == 2


def test_secant_when_the_prediction_misses():
    # the frequency runs as R**-0.8, so a 1/R prediction from code 40 lands codes short
    measure, batches = part(150, 0.4, exponent=0.8)
    result = production_trim(measure, LADDER, 40, 100e3)
    assert result.quarters == 4 * 150 + 2
    assert 3 <= len(batches) <= 4
    assert all(len(set(batch)) == len(batch) for batch in batches)


def test_ends_of_the_range():
    measure, _ = part(0, 0.0)
    fast = lambda codes: [value * 1.01 for value in measure(codes)]
    assert production_trim(fast, LADDER, 135, 100e3).quarters == 0
    measure, _ = part(255, 0.0)
    slow = lambda codes: [value * 0.99 for value in measure(codes)]
    assert production_trim(slow, LADDER, 135, 100e3).quarters == 4 * 255


def test_a_falling_frequency_is_refused():
    measure, _ = part(150, 0.5)
    with pytest.raises(MeasureError, match="does not rise"):
        production_trim(lambda codes: [1 / value for value in measure(codes)], LADDER, 135, 100e3)


@pytest.mark.parametrize("answer, message", [
    (lambda codes: [100e3] * (len(codes) + 1), "gave"),
    (lambda codes: [0.0] * len(codes), "frequency of 0"),
])
def test_bad_batches_refused(answer, message):
    with pytest.raises(MeasureError, match=message):
        production_trim(answer, LADDER, 135, 100e3)


def test_search_bounded_by_batches():
    measure, _ = part(150, 0.4, exponent=0.8)
    with pytest.raises(MeasureError, match="after 2 batches"):
        production_trim(measure, LADDER, 40, 100e3, batches=2)


def test_prediction_and_interpolation():
    assert predicted_code(LADDER, 135, 100e3 * LADDER[150] / LADDER[135], 100e3) == 150
    with pytest.raises(MeasureError, match="does not fall"):
        predicted_code(LADDER[::-1], 135, 100e3, 100e3)
    assert fractional_quarters(10, 99e3, 101e3, 100e3) == 42
    with pytest.raises(MeasureError, match="do not bracket"):
        fractional_quarters(10, 101e3, 102e3, 100e3)


def test_worst_error_keeps_its_sign():
    assert worst_error_pct([100.5e3, 99.2e3], 100e3) == pytest.approx(-0.8)
    assert worst_error_pct([99.2e3, 100.9e3], 100e3) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        worst_error_pct([], 100e3)
