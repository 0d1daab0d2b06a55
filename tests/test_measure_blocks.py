import math

import numpy as np
import pytest

from kadro.blocks import delay_at, effective_current, ramp_figures, trip_voltage
from kadro.errors import MeasureError

VTRIP = 0.6
SUPPLY = 1.8


def sawtooth(slope, delay, halves=8, step=2e-9):
    """Two capacitors ramping in turn from zero, osc swapping them delay after each trip."""
    half = VTRIP / slope + delay
    time = np.arange(0, halves * half, step)
    phase = np.floor(time / half).astype(int)
    since = time - phase * half
    ramp = slope * since
    osc = np.where(phase % 2 == 0, 0.0, SUPPLY)
    first = np.where(phase % 2 == 0, ramp, 0.0)
    second = np.where(phase % 2 == 1, ramp, 0.0)
    return time, first, second, osc


# charge current
def test_constant_current_is_itself():
    voltage = np.linspace(0, 1.2, 121)
    assert effective_current(voltage, np.full_like(voltage, 0.64e-6), VTRIP) == pytest.approx(0.64e-6, rel=1e-9)


def test_falling_current_takes_the_harmonic_mean():
    # I = I0 (1 - k V): the fill time is ln(1 / (1 - k Vtrip)) / (I0 k) per farad
    voltage = np.linspace(0, 1.2, 1201)
    start, fall = 1e-6, 0.5
    current = start * (1 - fall * voltage)
    expected = VTRIP * start * fall / math.log(1 / (1 - fall * VTRIP))
    assert effective_current(voltage, current, VTRIP) == pytest.approx(expected, rel=1e-4)
    arithmetic = start * (1 - fall * VTRIP / 2)
    assert abs(effective_current(voltage, current, VTRIP) - arithmetic) > 5e-3 * arithmetic


@pytest.mark.parametrize("voltage, current", [
    (np.linspace(0, 0.5, 51), np.full(51, 1e-6)),
    (np.linspace(1.2, 0, 121), np.full(121, 1e-6)),
    (np.linspace(0, 1.2, 121), np.linspace(1e-6, -1e-6, 121)),
    (np.array([0.0]), np.array([1e-6])),
])
def test_current_sweep_that_cannot_be_judged_is_refused(voltage, current):
    with pytest.raises(MeasureError):
        effective_current(voltage, current, VTRIP)


# detector trip
def test_trip_at_the_step():
    vin = np.linspace(0.2, 1.2, 1001)
    trip = SUPPLY / (1 + np.exp(-(vin - 0.642) / 0.004))
    assert trip_voltage(vin, trip, SUPPLY / 2) == pytest.approx(0.642, abs=2e-4)


@pytest.mark.parametrize("case", ["starts_high", "never", "falling_sweep"])
def test_trip_that_cannot_be_placed_is_refused(case):
    vin = np.linspace(0.2, 1.2, 1001)
    trip = SUPPLY / (1 + np.exp(-(vin - 0.642) / 0.004))
    if case == "starts_high":
        trip = SUPPLY - trip
    elif case == "never":
        trip = trip * 0.2
    else:
        vin = vin[::-1]
    with pytest.raises(MeasureError):
        trip_voltage(vin, trip, SUPPLY / 2)


# ramps
def test_ramp_gives_capacitance_delay_and_slope():
    slope, delay, current = 0.13e6, 340e-9, 0.64e-6
    time, first, _, osc = sawtooth(slope, delay)
    figures = ramp_figures(time, first, osc, current, VTRIP, SUPPLY / 2, "rise", settle=1e-6)
    assert figures.capacitance == pytest.approx(current / slope, rel=1e-3)
    assert figures.delay == pytest.approx(delay, abs=3e-9)
    assert figures.slope == pytest.approx(slope, rel=1e-3)
    assert figures.ramps >= 2


def test_ramp_judged_against_the_wrong_edge_moves_by_a_half_period():
    slope, delay = 0.13e6, 340e-9
    time, first, second, osc = sawtooth(slope, delay)
    right = ramp_figures(time, second, osc, 0.64e-6, VTRIP, SUPPLY / 2, "fall", settle=1e-6)
    wrong = ramp_figures(time, second, osc, 0.64e-6, VTRIP, SUPPLY / 2, "rise", settle=1e-6)
    assert right.delay == pytest.approx(delay, abs=3e-9)
    assert wrong.delay == pytest.approx(delay + VTRIP / slope + delay, abs=3e-9)


def test_oscillator_that_stops_is_refused():
    time, first, _, osc = sawtooth(0.13e6, 340e-9, halves=12)
    held = time > time[-1] / 2
    osc = np.where(held, 0.0, osc)
    first = np.where(held, 0.13e6 * (time - time[-1] / 2) % 0.7, first)
    with pytest.raises(MeasureError, match="stopped"):
        ramp_figures(time, first, osc, 0.64e-6, VTRIP, SUPPLY / 2, "rise", settle=1e-6)


def test_short_record_is_refused():
    time, first, _, osc = sawtooth(0.13e6, 340e-9, halves=3)
    with pytest.raises(MeasureError, match="fewer than 2"):
        ramp_figures(time, first, osc, 0.64e-6, VTRIP, SUPPLY / 2, "rise", settle=1e-6)


def test_unknown_edge_is_refused():
    time, first, _, osc = sawtooth(0.13e6, 340e-9)
    with pytest.raises(MeasureError):
        ramp_figures(time, first, osc, 0.64e-6, VTRIP, SUPPLY / 2, "up", settle=1e-6)


# delay against slope
def test_delay_between_and_beyond_the_points():
    slopes, delays = [0.9e5, 1.3e5, 1.8e5], [390e-9, 340e-9, 290e-9]
    assert delay_at(slopes, delays, 1.1e5) == pytest.approx(365e-9)
    assert delay_at(slopes, delays, 1.55e5) == pytest.approx(315e-9)
    assert delay_at(slopes, delays, 0.5e5) == pytest.approx(440e-9)
    assert delay_at(slopes, delays, 2.3e5) == pytest.approx(240e-9)


def test_delay_points_out_of_order_are_refused():
    with pytest.raises(MeasureError):
        delay_at([1.8e5, 1.3e5, 0.9e5], [290e-9, 340e-9, 390e-9], 1.3e5)
