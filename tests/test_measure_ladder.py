import numpy as np
import pytest

from kadro import MeasureError
from kadro.ladder import ladder_figures
from measure_waves import assert_refused, case, figures, run_post, write_wrdata

STEP = 2500.0


def ladder(errors=()):
    """R at every code for a 2.5 kohm step, with (code, error in steps) added to the step from code to code + 1."""
    steps = np.full(255, STEP)
    for code, error in errors:
        steps[code] += error * STEP
    return np.concatenate(([1.4e6], 1.4e6 - np.cumsum(steps)))


def nominal(errors):
    return STEP * (1 + sum(error for _, error in errors) / 255)


@pytest.mark.parametrize("errors", [[(31, -0.3), (127, 0.4)], [(31, 0.4), (127, -0.3)]])
def test_worst_steps_either_order(errors):
    result = ladder_figures(np.arange(256), ladder(errors))
    low = min(errors, key=lambda item: item[1])
    high = max(errors, key=lambda item: item[1])
    scale = nominal(errors)
    assert result.step_min == pytest.approx(STEP * (1 + low[1]) / scale, rel=1e-9)
    assert result.step_max == pytest.approx(STEP * (1 + high[1]) / scale, rel=1e-9)
    assert (result.code_min, result.code_max) == (low[0], high[0])
    assert result.step_ohm == pytest.approx(scale, rel=1e-9)


def test_swapped_bits_give_a_negative_step():
    # the 64-unit section shorted by bit 7 and the 128-unit one by bit 6
    codes = np.arange(256)
    weights = {7: 64, 6: 128, 5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
    resistance = np.array([7.2e5 + STEP * sum(units for bit, units in weights.items() if not code >> bit & 1)
                           for code in codes])
    result = ladder_figures(codes, resistance)
    assert result.step_min == pytest.approx(-127, rel=1e-9)
    assert result.code_min == 127
    assert result.step_max == pytest.approx(65, rel=1e-9)
    assert result.code_max == 63


def test_rising_ladder_is_refused():
    with pytest.raises(MeasureError, match="rises"):
        ladder_figures(np.arange(256), ladder()[::-1])


@pytest.mark.parametrize("codes, resistance, words", [
    (np.arange(255), ladder()[:255], "255 codes"),
    (np.arange(1, 257), ladder(), "entry 0 of the ladder is code 1"),
    (np.arange(256), np.where(np.arange(256) == 9, -1.0, ladder()), "not a positive value"),
])
def test_garbled_ladder_is_refused(codes, resistance, words):
    with pytest.raises(MeasureError, match=words):
        ladder_figures(codes, resistance)


def test_post_ladder(case):
    write_wrdata(case / "ladder.txt", ["v-sweep", "resistance", "v(vn)"],
                 [np.arange(256.0), ladder([(127, 0.2)]), np.full(256, 0.6)])
    found = figures(run_post("post_ladder.py", case, "--default", "100"))
    scale = nominal([(127, 0.2)])
    assert found["step_max"] == pytest.approx(1.2 * STEP / scale, rel=1e-5)
    assert found["step_max_code"] == 127
    assert found["r_code0_kohm"] == pytest.approx(1400, rel=1e-6)
    assert found["r_default_kohm"] == pytest.approx((1.4e6 - 100 * STEP) / 1e3, rel=1e-6)


def test_post_ladder_refuses_a_short_sweep(case):
    write_wrdata(case / "ladder.txt", ["v-sweep", "resistance"], [np.arange(200.0), ladder()[:200]])
    assert_refused(run_post("post_ladder.py", case), "200 codes")


def test_post_ladder_refuses_a_missing_record(case):
    assert_refused(run_post("post_ladder.py", case), "no such file")
