from pathlib import Path

import pytest

from kadro import MeasureError, tracking

CASES = Path(__file__).parent / "cases" / "tracking"


def constants(name):
    return tracking.load(CASES / f"{name}.toml")


@pytest.mark.parametrize("temperature, quarters, code", [
    # 150 + 367 * 58 * 2**-11 = 160.39
    (85, 600, 160),
    # 150 - 367 * 67 * 2**-11 = 137.99
    (-40, 600, 138),
    # 254 + 263 * 58 * 2**-11 = 261.4, saturated
    (85, 1016, 255),
    # 2 - 515 * 67 * 2**-11 = -14.8, saturated
    (-40, 8, 0),
    (27, 600, 150),
])
def test_linear_drift(temperature, quarters, code):
    assert constants("linear").code(temperature, quarters) == code


@pytest.mark.parametrize("temperature, quarters, code", [
    # d = 16 * 58**2 / 2**24 + 4 * 58 * 600 / 2**24 = 0.011505, so 150 - 367 d = 145.78
    (85, 600, 146),
    # d = 16 * 67**2 / 2**24 - 4 * 67 * 600 / 2**24 = -0.0053034, so 150 + 367 * 0.0053034 = 151.95
    (-40, 600, 152),
])
def test_terms_in_temperature_squared_and_code(temperature, quarters, code):
    assert constants("code_term").code(temperature, quarters) == code


@pytest.mark.parametrize("quarters, code", [(1, 0), (2, 1), (3, 1), (6, 2), (10, 3), (1018, 255), (1020, 255)])
def test_one_rounding_half_up(quarters, code):
    # half a code rounds up whether the whole part is odd or even
    assert constants("flat").code(85, quarters) == code


def test_drift_sign_and_scale():
    linear = constants("linear")
    assert linear.drift(85, 600) == pytest.approx(-58 / 2048)
    assert linear.drift(-40, 600) == pytest.approx(67 / 2048)
    assert linear.drift(27, 600) == 0


@pytest.mark.parametrize("temperature", [27.0, 85.5, "85", True, None])
def test_temperature_in_whole_degrees(temperature):
    with pytest.raises(MeasureError, match="whole degrees"):
        constants("linear").code(temperature, 600)


@pytest.mark.parametrize("quarters", [-1, 1021, 600.0, True])
def test_code27_inside_the_range(quarters):
    with pytest.raises(MeasureError, match="code27"):
        constants("linear").code(27, quarters)


@pytest.mark.parametrize("name, message", [
    ("missing_key", "keys"),
    ("real_coefficient", "not an integer"),
    ("constant_term", "t must be at least 1"),
    ("twice", "same powers"),
    ("garbled", "not TOML"),
    ("absent", "no such file"),
])
def test_bad_constants_refused(name, message):
    with pytest.raises(MeasureError, match=message):
        constants(name)


def test_published_constants():
    published = tracking.load()
    codes = range(256)
    assert [published.code(27, tracking.quarters_of(code)) for code in codes] == list(codes)

    # hot needs a higher code and cold a lower one, by a few to a dozen codes at mid-range
    assert 3 <= published.code(85, 600) - 150 <= 15
    assert 3 <= 150 - published.code(-40, 600) <= 15
    for quarters in range(0, 1021, 4):
        assert published.code(85, quarters) >= quarters // 4 >= published.code(-40, quarters)


@pytest.mark.parametrize("reading, inside", [(-41, -40), (-32768, -40), (86, 85), (32767, 85), (2 ** 40, 85)])
def test_readings_outside_the_range_are_held_to_it(reading, inside):
    linear = constants("linear")
    assert linear.code(reading, 600) == linear.code(inside, 600)


def test_published_constants_fit_64_bits_everywhere():
    published = tracking.load()
    for quarters in range(published.quarters_top + 1):
        for temperature in (published.lowest_temp, published.reference_temp, published.highest_temp, -32768, 32767):
            published.code(temperature, quarters)


def test_overflow_refused(tmp_path):
    text = (CASES / "linear.toml").read_text().replace("coefficient = -512", f"coefficient = {2 ** 60}")
    (tmp_path / "wide.toml").write_text(text)
    with pytest.raises(MeasureError, match="64 bits"):
        tracking.load(tmp_path / "wide.toml").code(85, 1020)
