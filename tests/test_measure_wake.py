import numpy as np
import pytest

from kadro import MeasureError, wake_figures
from measure_waves import assert_refused, case, figures, logic, run_post, sample, write_wrdata

PERIOD = 10e-6
DELAY = 50e-9


def wake(duty=0.5, early=False, runt=False, shutdown=77.5e-6, stop=90e-6, ready_rises=True):
    """pd falls at 2 us, osc rises every 10 us from 7 us, ready follows the fourth cycle, and pd rises 0.5 us into a pulse."""
    rises = np.arange(7e-6, 78e-6, PERIOD)
    falls = rises + duty * PERIOD
    ready_rise = falls[3] + DELAY
    if runt:
        ready_fall = shutdown + DELAY
        falls[-1] = ready_fall + DELAY
    else:
        ready_fall = falls[-1] + DELAY
    if shutdown is None:
        ready_fall = None
    keep = falls < stop

    pulses = [(rise, fall) for rise, fall in zip(rises, falls) if rise > ready_rise]
    if early:
        pulses.insert(0, (rises[2], falls[2]))
    if runt:
        pulses[-1] = (pulses[-1][0], ready_fall)
    clk = [moment for pulse in pulses for moment in pulse if moment < stop]

    signals = {
        "v(pd)": logic([2e-6] + ([shutdown] if shutdown else []), 1.8, start_high=True),
        "v(osc)": logic(list(rises[rises < stop]) + list(falls[keep]), 1.8),
        "v(clk)": logic(clk, 1.8),
        "v(xdut.ready)": logic([ready_rise] + ([ready_fall] if ready_fall else []) if ready_rises else [], 1.8),
    }
    time, columns = sample(stop, list(signals.values()), seed=5)
    return time, dict(zip(signals, columns)), ready_rise


def measure(time, columns, **options):
    return wake_figures(time, columns["v(pd)"], columns["v(osc)"], columns["v(clk)"], columns["v(xdut.ready)"],
                        0.9, 0.9, **options)


def test_clean_wake():
    time, columns, ready_rise = wake()
    result = measure(time, columns)
    assert result.ready_us == pytest.approx((ready_rise - 2e-6) * 1e6, abs=1e-6)
    assert result.ready_us == pytest.approx(40.05, abs=1e-6)
    assert result.early_pulses == 0
    assert result.settled_period_us == pytest.approx(10, rel=1e-6)
    assert result.min_phase_pct == pytest.approx(50, abs=1e-3)


def test_early_pulse_and_runt():
    time, columns, _ = wake(early=True, runt=True)
    result = measure(time, columns)
    assert result.early_pulses == 1
    assert result.ready_us == pytest.approx(40.05, abs=1e-6)
    assert result.min_phase_pct == pytest.approx(5.5, abs=1e-3)


@pytest.mark.parametrize("duty, shortest, high_is_shorter", [(0.42, 42, True), (0.56, 44, False)])
def test_shortest_phase_high_or_low(duty, shortest, high_is_shorter):
    time, columns, _ = wake(duty=duty)
    result = measure(time, columns)
    assert result.min_phase_pct == pytest.approx(shortest, abs=1e-3)
    assert (result.min_high_pct < result.min_low_pct) == high_is_shorter


def test_pulse_open_at_end_of_run():
    time, columns, _ = wake(shutdown=None, stop=79e-6)
    assert measure(time, columns).min_phase_pct == pytest.approx(20, abs=1e-3)


def test_missing_ready_is_refused():
    time, columns, _ = wake(ready_rises=False)
    with pytest.raises(MeasureError, match="ready never rises"):
        measure(time, columns)


def test_too_few_settled_cycles():
    time, columns, _ = wake()
    with pytest.raises(MeasureError, match="fewer than 9"):
        measure(time, columns, settled=9)


def write_wake(path, **options):
    time, columns, _ = wake(**options)
    write_wrdata(path, ["time", *columns], [time, *columns.values()])


def test_post_wake(case):
    write_wake(case / "wake.txt", early=True, runt=True)
    found = figures(run_post("post_wake.py", case, "--ready", "v(xdut.ready)"))
    assert found == pytest.approx({"ready_us": 40.05, "early_pulses": 1, "min_phase_pct": 5.5}, abs=1e-3)


def test_post_wake_refuses_missing_ready(case):
    write_wake(case / "wake.txt", ready_rises=False)
    assert_refused(run_post("post_wake.py", case, "--ready", "v(xdut.ready)"), "ready never rises")
    assert_refused(run_post("post_wake.py", case), "no column v(ready)")
