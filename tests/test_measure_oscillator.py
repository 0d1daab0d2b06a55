import numpy as np
import pytest

from kadro import MeasureError, oscillator_figures, settled_cycles, supply_change, temperature_drift
from measure_waves import assert_refused, case, figures, logic, run_post, sample, square, write_wrdata


def oscillator(frequency, duty, stop=61e-6, high=1.8, seed=1):
    """A slow first cycle from enable at 1 us, then a steady square wave."""
    period = 1 / frequency
    slow = logic([1e-6, 8e-6], high)
    steady = square(period, duty, 16e-6, stop, high)
    osc = (np.concatenate((slow[0], steady[0][1:])), np.concatenate((slow[1], steady[1][1:])))
    return sample(stop, [osc], seed=seed)[0], osc


def test_square_wave_30_percent():
    time, osc = oscillator(100e3, 0.3)
    wave = np.interp(time, *osc)
    result = oscillator_figures(time, wave, np.full(time.size, -2e-6), 20e-6, 0.9)
    assert result.frequency_khz == pytest.approx(100, rel=1e-6)
    assert result.duty_pct == pytest.approx(30, abs=1e-4)
    assert result.current_ua == pytest.approx(2, rel=1e-9)
    assert result.period_us == pytest.approx(10, rel=1e-6)
    assert result.cycles == 3


def test_settling_skips_slow_start():
    time, osc = oscillator(100e3, 0.5)
    wave = np.interp(time, *osc)
    assert settled_cycles(time, wave, 20e-6, 0.9).frequency_khz == pytest.approx(100, rel=1e-6)
    assert settled_cycles(time, wave, 0.0, 0.9).frequency_khz < 95


def test_current_is_a_time_average():
    # samples crowd into the high phase, so a mean of samples would read near 1 uA, not 2.4 uA
    time, osc = oscillator(100e3, 0.3)
    dense = np.concatenate([np.arange(rise, rise + 3e-6, 1e-9) for rise in np.arange(16e-6, 60e-6, 10e-6)])
    time = np.unique(np.concatenate((time, dense)))
    wave = np.interp(time, *osc)
    current = -3e-6 + wave / 1.8 * 2e-6
    result = oscillator_figures(time, wave, current, 20e-6, 0.9)
    assert result.current_ua == pytest.approx(2.4, rel=1e-6)
    assert -np.mean(current[time > 26e-6]) * 1e6 < 1.5


def test_absorbed_current_is_refused():
    time, osc = oscillator(100e3, 0.5)
    with pytest.raises(MeasureError, match="absorbs"):
        oscillator_figures(time, np.interp(time, *osc), np.full(time.size, 2e-6), 20e-6, 0.9)


def test_too_few_cycles():
    time, osc = oscillator(100e3, 0.5, stop=50e-6)
    with pytest.raises(MeasureError, match="2 whole cycles after 20 us, fewer than 3"):
        settled_cycles(time, np.interp(time, *osc), 20e-6, 0.9)


@pytest.mark.parametrize("low, high", [(102.0, 100.0), (100.0, 102.0)])
def test_supply_change_either_way(low, high):
    assert supply_change(low, high) == pytest.approx(2.0)


@pytest.mark.parametrize("cold, hot, worst", [(103.0, 99.0, 3.0), (98.0, 104.0, 4.0)])
def test_temperature_drift_either_end(cold, hot, worst):
    largest, drifts = temperature_drift({"cold": cold, "room": 100.0, "hot": hot}, "room")
    assert largest == pytest.approx(worst)
    assert drifts["cold"] == pytest.approx(cold - 100)
    assert drifts["hot"] == pytest.approx(hot - 100)


def write_oscillator(path, frequency, duty, high=1.8, seed=1):
    time, osc = oscillator(frequency, duty, high=high, seed=seed)
    write_wrdata(path, ["time", "v(osc)", "i(vdda)"], [time, np.interp(time, *osc), np.full(time.size, -2.3e-6)])


def test_post_osc(case):
    write_oscillator(case / "osc.txt", 100e3, 0.3)
    found = figures(run_post("post_osc.py", case, "--settle-us", "20"))
    assert found == pytest.approx({"freq_khz": 100, "duty_pct": 30, "idd_ua": 2.3, "period_us": 10, "cycles": 3}, rel=1e-5)


def test_post_osc_refuses_garbled_and_missing(case):
    write_oscillator(case / "osc.txt", 100e3, 0.3)
    lines = (case / "osc.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (case / "osc.txt").write_text("\n".join(lines))
    assert_refused(run_post("post_osc.py", case), "line 41")
    assert_refused(run_post("post_osc.py", case, "--file", "absent.txt"), "no such file")


def test_post_osc_refuses_short_run(case):
    time, osc = oscillator(100e3, 0.5, stop=50e-6)
    write_wrdata(case / "osc.txt", ["time", "v(osc)", "i(vdda)"], [time, np.interp(time, *osc), -np.ones(time.size)])
    assert_refused(run_post("post_osc.py", case, "--settle-us", "20"), "fewer than 3")


def test_post_supply(case):
    write_oscillator(case / "low.txt", 98e3, 0.5, high=1.62, seed=2)
    write_oscillator(case / "high.txt", 100e3, 0.5, high=1.98, seed=3)
    found = figures(run_post("post_supply.py", case))
    assert found == pytest.approx({"freq_low_khz": 98, "freq_high_khz": 100, "freq_change_pct": 100 * 2 / 98}, rel=1e-5)


def test_post_temp(case):
    write_oscillator(case / "cold.txt", 102e3, 0.5, seed=2)
    write_oscillator(case / "room.txt", 100e3, 0.5, seed=3)
    write_oscillator(case / "hot.txt", 97e3, 0.5, seed=4)
    found = figures(run_post("post_temp.py", case))
    assert found["drift_cold_pct"] == pytest.approx(2, rel=1e-4)
    assert found["drift_hot_pct"] == pytest.approx(-3, rel=1e-4)
    assert found["freq_drift_pct"] == pytest.approx(3, rel=1e-4)
