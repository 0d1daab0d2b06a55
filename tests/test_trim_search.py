import pytest

from kadro import MeasureError
from kadro.trim import successive_approximation, worst_error_pct


def linear(start, step):
    """A part whose frequency rises by step at each code from start at code 0, with a count of runs."""
    runs = []

    def measure(code):
        runs.append(code)
        return start + step * code
    return measure, runs


@pytest.mark.parametrize("start, step, code", [
    # 100 kHz falls 0.3 of a step above code 90, so the lower code is nearer
    (90e3, (100e3 - 90e3) / 90.3, 90),
    # 100 kHz falls 0.7 of a step above code 90, so the upper code is nearer
    (90e3, (100e3 - 90e3) / 90.7, 91),
])
def test_nearer_neighbour_either_side(start, step, code):
    measure, runs = linear(start, step)
    result = successive_approximation(measure, 100e3)
    assert result.code == code
    assert result.frequency == pytest.approx(start + step * code)
    assert len(runs) == len(set(runs)) and len(runs) <= 10


def test_search_follows_the_bits():
    # 100 kHz between codes 171 and 172 (1010 1011 and 1010 1100)
    measure, runs = linear(80e3, 20e3 / 171.25)
    result = successive_approximation(measure, 100e3)
    assert result.code == 171
    assert runs[:8] == [128, 192, 160, 176, 168, 172, 170, 171]


def test_ends_of_the_range():
    measure, _ = linear(101e3, 100.0)
    assert successive_approximation(measure, 100e3).code == 0
    measure, _ = linear(50e3, 100.0)
    assert successive_approximation(measure, 100e3).code == 255


def test_falling_frequency_is_refused():
    measure, _ = linear(130e3, -200.0)
    with pytest.raises(MeasureError, match="does not rise"):
        successive_approximation(measure, 100e3)


def test_stopped_oscillator_is_refused():
    def measure(code):
        if code == 128:
            raise MeasureError("osc shows 0 whole cycles after 10 us, fewer than 3")
        return 90e3 + code * 50
    with pytest.raises(MeasureError, match="0 whole cycles"):
        successive_approximation(measure, 100e3)
    with pytest.raises(MeasureError, match="frequency of 0"):
        successive_approximation(lambda code: 0.0, 100e3)


@pytest.mark.parametrize("frequencies, worst", [([99.5e3, 100.2e3, 100.9e3], 0.9), ([100.9e3, 100.2e3, 99.0e3], -1.0)])
def test_worst_error_either_order(frequencies, worst):
    assert worst_error_pct(frequencies, 100e3) == pytest.approx(worst)
    assert worst_error_pct(frequencies[::-1], 100e3) == pytest.approx(worst)


def test_no_frequency_is_refused():
    with pytest.raises(MeasureError, match="no frequency"):
        worst_error_pct([], 100e3)
