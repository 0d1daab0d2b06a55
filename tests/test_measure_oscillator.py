import numpy as np
import pytest

from kadro import MeasureError, oscillator_figures, settled_cycles, supply_change, temperature_drift
from measure_waves import (VCCD, VDD, assert_refused, case, figures, logic, run_post, sample, square, write_log,
                           write_wrdata)


def oscillator(frequency, duty, stop=61e-6, high=VDD, seed=1, halt=None):
    """A slow first cycle from enable at 1 us, then a steady square wave, which halts at its last edge before halt."""
    period = 1 / frequency
    slow = logic([1e-6, 8e-6], high)
    steady = square(period, duty, 16e-6, stop if halt is None else halt, high)
    osc = (np.concatenate((slow[0], steady[0][1:])), np.concatenate((slow[1], steady[1][1:])))
    return sample(stop, [osc], seed=seed)[0], osc


def test_square_wave_30_percent():
    time, osc = oscillator(100e3, 0.3)
    wave = np.interp(time, *osc)
    result = oscillator_figures(time, wave, np.full(time.size, -2e-6), 20e-6, VDD / 2)
    assert result.frequency_khz == pytest.approx(100, rel=1e-6)
    assert result.duty_pct == pytest.approx(30, abs=1e-4)
    assert result.current_ua == pytest.approx(2, rel=1e-9)
    assert result.period_us == pytest.approx(10, rel=1e-6)
    assert result.cycles == 3


def test_settling_skips_slow_start():
    time, osc = oscillator(100e3, 0.5)
    wave = np.interp(time, *osc)
    assert settled_cycles(time, wave, 20e-6, VDD / 2).frequency_khz == pytest.approx(100, rel=1e-6)
    assert settled_cycles(time, wave, 0.0, VDD / 2).frequency_khz < 95


def test_current_is_a_time_average():
    # samples crowd into the high phase, so a mean of samples would read near 1 uA, not 2.4 uA
    time, osc = oscillator(100e3, 0.3)
    dense = np.concatenate([np.arange(rise, rise + 3e-6, 1e-9) for rise in np.arange(16e-6, 60e-6, 10e-6)])
    time = np.unique(np.concatenate((time, dense)))
    wave = np.interp(time, *osc)
    current = -3e-6 + wave / VDD * 2e-6
    result = oscillator_figures(time, wave, current, 20e-6, VDD / 2)
    assert result.current_ua == pytest.approx(2.4, rel=1e-6)
    assert -np.mean(current[time > 26e-6]) * 1e6 < 1.5


def test_absorbed_current_is_refused():
    time, osc = oscillator(100e3, 0.5)
    with pytest.raises(MeasureError, match="absorbs"):
        oscillator_figures(time, np.interp(time, *osc), np.full(time.size, 2e-6), 20e-6, VDD / 2)


def test_too_few_cycles():
    time, osc = oscillator(100e3, 0.5, stop=50e-6)
    with pytest.raises(MeasureError, match="2 whole cycles after 20 us, fewer than 3"):
        settled_cycles(time, np.interp(time, *osc), 20e-6, VDD / 2)


@pytest.mark.parametrize("halt, level, held", [(52e-6, "low", 30), (48e-6, "high", 35)])
def test_stopped_oscillator_is_refused(halt, level, held):
    # steady cycles from 16 us halt low after the fall at 51 us, or high after the rise at 46 us
    time, osc = oscillator(100e3, 0.5, stop=81e-6, halt=halt)
    wave = np.interp(time, *osc)
    current = np.where(time > 50e-6, -20e-6, -2e-6)
    with pytest.raises(MeasureError, match=f"stays {level} for the last {held} us"):
        oscillator_figures(time, wave, current, 10e-6, VDD / 2)


@pytest.mark.parametrize("halt, stop, level, running", [
    (56.5e-6, 60.4e-6, "high", True),
    (56.5e-6, 60.6e-6, "high", False),
    (59.5e-6, 69.4e-6, "low", True),
    (59.5e-6, 69.6e-6, "low", False),
])
def test_hold_at_end_against_longest_phase(halt, stop, level, running):
    # at 30% duty the phases are 3 us high and 7 us low, and the last edges are a rise at 56 us and a fall at 59 us
    time, osc = oscillator(100e3, 0.3, stop=stop, halt=halt)
    wave = np.interp(time, *osc)
    if running:
        assert settled_cycles(time, wave, 20e-6, VDD / 2).frequency_khz == pytest.approx(100, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match=f"stays {level}"):
            settled_cycles(time, wave, 20e-6, VDD / 2)


@pytest.mark.parametrize("low, high", [(102.0, 100.0), (100.0, 102.0)])
def test_supply_change_either_way(low, high):
    assert supply_change(low, high) == pytest.approx(2.0)


@pytest.mark.parametrize("cold, hot, worst", [(103.0, 99.0, 3.0), (98.0, 104.0, 4.0)])
def test_temperature_drift_either_end(cold, hot, worst):
    largest, drifts = temperature_drift({"cold": cold, "room": 100.0, "hot": hot}, "room")
    assert largest == pytest.approx(worst)
    assert drifts["cold"] == pytest.approx(cold - 100)
    assert drifts["hot"] == pytest.approx(hot - 100)


def write_oscillator(path, frequency, duty, high=VDD, seed=1, stop=61e-6, halt=None, deck_stop=61e-6):
    time, osc = oscillator(frequency, duty, high=high, seed=seed, stop=stop, halt=halt)
    write_wrdata(path, ["time", "v(osc)", "i(vdda)"], [time, np.interp(time, *osc), np.full(time.size, -2.3e-6)])
    write_log(path.parent, deck_stop)


@pytest.mark.parametrize("vdd, vccd", [(VDD, VCCD), (VCCD, VDD)])
def test_post_osc(case, vdd, vccd):
    # The threshold is half of VDDA. With VCCD's half, the 10 ns edges of this 30% wave would
    # move the duty by 0.02 points.
    write_oscillator(case / "osc.txt", 100e3, 0.3, high=vdd)
    found = figures(run_post("post_osc.py", case, "--settle-us", "20", vdd=vdd, vccd=vccd))
    assert found == pytest.approx({"freq_khz": 100, "duty_pct": 30, "idd_ua": 2.3, "period_us": 10, "cycles": 3}, rel=1e-5)
    assert found["duty_pct"] == pytest.approx(30, abs=2e-3)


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
    write_log(case, 50e-6)
    assert_refused(run_post("post_osc.py", case, "--settle-us", "20"), "fewer than 3")


def test_post_osc_refuses_record_that_ends_early(case):
    write_oscillator(case / "osc.txt", 100e3, 0.5, stop=50e-6, deck_stop=81e-6)
    assert_refused(run_post("post_osc.py", case), "ends at 50 us, short of the stop time 81 us")


@pytest.mark.parametrize("halt", [48e-6, 52e-6])
def test_post_osc_refuses_stopped_oscillator(case, halt):
    write_oscillator(case / "osc.txt", 100e3, 0.5, stop=81e-6, halt=halt, deck_stop=81e-6)
    assert_refused(run_post("post_osc.py", case), "has stopped")


@pytest.mark.parametrize("log, words", [
    (None, "run.log: no such file"),
    ("Circuit: * run at tt\n", "no line gives stop_us"),
    ("stop_us = 0\n", "not a positive time"),
])
def test_post_osc_needs_the_stop_time(case, log, words):
    write_oscillator(case / "osc.txt", 100e3, 0.3)
    if log is None:
        (case / "run.log").unlink()
    else:
        (case / "run.log").write_text(log)
    assert_refused(run_post("post_osc.py", case, "--settle-us", "20"), words)


@pytest.mark.parametrize("low, high", [(98e3, 100e3), (100e3, 98e3)])
def test_post_supply(case, low, high):
    write_oscillator(case / "low.txt", low, 0.5, high=1.62, seed=2)
    write_oscillator(case / "high.txt", high, 0.5, high=1.98, seed=3)
    found = figures(run_post("post_supply.py", case))
    assert found == pytest.approx({"freq_low_khz": low / 1e3, "freq_high_khz": high / 1e3, "freq_min_khz": 98,
                                   "freq_max_khz": 100, "freq_change_pct": 100 * 2 / 98}, rel=1e-5)


@pytest.mark.parametrize("broken", ["low.txt", "high.txt"])
@pytest.mark.parametrize("stop, halt, words", [(50e-6, None, "short of the stop time"), (61e-6, 48e-6, "has stopped")])
def test_post_supply_refuses_either_record(case, broken, stop, halt, words):
    write_oscillator(case / "low.txt", 98e3, 0.5, high=1.62, seed=2)
    write_oscillator(case / "high.txt", 100e3, 0.5, high=1.98, seed=3)
    write_oscillator(case / broken, 100e3, 0.5, high=1.8, seed=4, stop=stop, halt=halt)
    assert_refused(run_post("post_supply.py", case), broken, words)


def test_post_temp(case):
    write_oscillator(case / "cold.txt", 102e3, 0.5, seed=2)
    write_oscillator(case / "room.txt", 100e3, 0.5, seed=3)
    write_oscillator(case / "hot.txt", 97e3, 0.5, seed=4)
    found = figures(run_post("post_temp.py", case))
    assert found["drift_cold_pct"] == pytest.approx(2, rel=1e-4)
    assert found["drift_hot_pct"] == pytest.approx(-3, rel=1e-4)
    assert found["freq_drift_pct"] == pytest.approx(3, rel=1e-4)


@pytest.mark.parametrize("broken", ["cold.txt", "room.txt", "hot.txt"])
@pytest.mark.parametrize("stop, halt, words", [(50e-6, None, "short of the stop time"), (61e-6, 48e-6, "has stopped")])
def test_post_temp_refuses_any_record(case, broken, stop, halt, words):
    for seed, name in enumerate(["cold.txt", "room.txt", "hot.txt"], 2):
        write_oscillator(case / name, 100e3, 0.5, seed=seed)
    write_oscillator(case / broken, 100e3, 0.5, seed=5, stop=stop, halt=halt)
    assert_refused(run_post("post_temp.py", case), broken, words)
