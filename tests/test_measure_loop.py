import math

import numpy as np
import pytest

from kadro import MeasureError, loop_figures
from measure_waves import case, write_wrdata


def two_poles(gain, first, second, frequency):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def expected(gain, first, second):
    # unity crossing and phase margin of two real poles, solved by bisection
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_poles(gain, first, second, middle)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


FREQUENCY = np.geomspace(0.1, 1e9, 401)


def bends(points, frequency=FREQUENCY):
    """A return ratio whose log magnitude and phase run straight on log frequency between (hertz, magnitude, degrees) points."""
    hertz, magnitude, degrees = (np.array(column, dtype=float) for column in zip(*points))
    along = np.log(frequency)
    gain = np.exp(np.interp(along, np.log(hertz), np.log(magnitude)))
    return gain * np.exp(1j * np.radians(np.interp(along, np.log(hertz), degrees)))


# Unity falls at 0.9 MHz, rises at 6.39 MHz and falls again at 16.13 MHz, each inside a straight
# stretch, so that the crossings and their phases are exact.
LATER_WORSE = [(0.1, 1000, 0), (1e3, 1000, -5), (1e5, 10, -90), (0.3e6, 3, -100), (3e6, 0.3, -130), (5e6, 0.3, -200),
               (8e6, 3, -220), (12e6, 3, -240), (30e6, 0.1, -270), (1e9, 1e-4, -300)]
FIRST_WORSE = [(0.1, 1000, 0), (1e3, 1000, -5), (1e5, 10, -120), (0.3e6, 3, -150), (3e6, 0.3, -170), (5e6, 0.3, -100),
               (8e6, 3, -80), (12e6, 3, -90), (30e6, 0.1, -120), (1e9, 1e-4, -170)]


@pytest.mark.parametrize("second", [1e6, 1e5, 3e4])
def test_two_poles(second):
    gain = two_poles(1000, 1e3, second, FREQUENCY)
    unity, margin = expected(1000, 1e3, second)
    figures = loop_figures(FREQUENCY, gain)
    assert figures.unity_gain_mhz == pytest.approx(unity / 1e6, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert figures.dc_gain_db == pytest.approx(60, abs=0.01)


def test_single_pole_is_ninety_degrees():
    figures = loop_figures(FREQUENCY, two_poles(100, 1e3, 1e12, FREQUENCY))
    assert figures.phase_margin_deg == pytest.approx(90.6, abs=0.2)
    assert figures.unity_gain_mhz == pytest.approx(0.1, rel=0.01)


def test_third_pole_past_unity_goes_unstable():
    gain = two_poles(1000, 1e3, 3e4, FREQUENCY) / (1 + 1j * FREQUENCY / 5e4)
    assert loop_figures(FREQUENCY, gain).phase_margin_deg < 0


def test_swapped_sign_is_refused():
    with pytest.raises(MeasureError, match="not negative"):
        loop_figures(FREQUENCY, -two_poles(1000, 1e3, 1e6, FREQUENCY))


def test_loop_without_gain_is_refused():
    with pytest.raises(MeasureError, match="never has gain"):
        loop_figures(FREQUENCY, two_poles(0.5, 1e3, 1e6, FREQUENCY))


def test_gain_that_never_falls_is_refused():
    with pytest.raises(MeasureError, match="never falls below one"):
        loop_figures(FREQUENCY[:100], two_poles(1000, 1e3, 1e6, FREQUENCY[:100]))


def test_unordered_frequencies_are_refused():
    with pytest.raises(MeasureError, match="rising order"):
        loop_figures(FREQUENCY[::-1], two_poles(1000, 1e3, 1e6, FREQUENCY[::-1]))


@pytest.mark.parametrize("points, margin, unity_mhz", [
    (LATER_WORSE, -69.690, 16.1331),
    (FIRST_WORSE, 20.458, 0.9),
])
def test_worst_of_several_crossings(points, margin, unity_mhz):
    # margins 65.69, -30.46 and -69.69 deg in the first; 20.46, 90.46 and 80.31 deg in the second
    figures = loop_figures(FREQUENCY, bends(points))
    assert figures.phase_margin_deg == pytest.approx(margin, abs=1e-3)
    assert figures.unity_gain_mhz == pytest.approx(unity_mhz, rel=1e-4)
    assert figures.dc_gain_db == pytest.approx(60, abs=1e-6)


def test_gain_above_one_at_the_top_is_refused():
    frequency = FREQUENCY[FREQUENCY < 7e6]
    with pytest.raises(MeasureError, match="top of the sweep"):
        loop_figures(frequency, bends(LATER_WORSE, frequency))
