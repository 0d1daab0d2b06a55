import numpy as np
import pytest

from kadro import MeasureError, wake_figures
from measure_waves import (VCCD, VDD, assert_refused, case, combine, figures, logic, run_post, runt, sample,
                           write_log, write_wrdata)

PERIOD = 10e-6
DELAY = 50e-9
ENABLE = 2e-6


def intersect(pulses, windows):
    return [(max(rise, start), min(fall, stop)) for rise, fall in pulses for start, stop in windows
            if max(rise, start) < min(fall, stop)]


def wake(duty=0.5, rises=None, highs=None, shutdown=77.5e-6, stop=90e-6, answering_fall=0, cut=False,
         ready_rise=None, ready_rises=True, ignore_pd=False, ready_toggles=(), ready_high_at_start=False, pd_falls=True,
         extra_clk=()):
    """pd falls at 2 us and osc rises every 10 us from 7 us. ready rises after the fourth fall of osc.
    pd rises 0.5 us into a pulse, then ready falls after the fall of osc counted by answering_fall from 0,
    and osc stops. clk is osc and ready, with extra_clk added."""
    rises = np.arange(7e-6, stop, PERIOD) if rises is None else np.asarray(rises)
    falls = rises + (duty * PERIOD if highs is None else np.asarray(highs))
    ready = [falls[3] + DELAY if ready_rise is None else ready_rise]
    if shutdown is not None and not ignore_pd:
        if cut:
            # ready falls while osc is high and cuts the last clk pulse
            answered = shutdown + DELAY
            falls[np.searchsorted(rises, shutdown) - 1] = answered + DELAY
        else:
            answered = falls[falls > shutdown][answering_fall] + DELAY
        keep = rises < answered
        rises, falls = rises[keep], falls[keep]
        ready.append(answered)
    ready = sorted(ready + list(ready_toggles)) if ready_rises else []

    # clk from osc and ready
    level = ready_high_at_start
    windows, opened = [], 0.0 if level else None
    for moment in ready:
        if level:
            windows.append((opened, moment))
        else:
            opened = moment
        level = not level
    if level:
        windows.append((opened, stop))
    pulses = intersect(list(zip(rises, falls)), windows)
    clk = logic([moment for pulse in pulses for moment in pulse if moment < stop], VCCD)

    keep = falls < stop
    pd = [ENABLE] + ([shutdown] if shutdown else []) if pd_falls else []
    signals = {
        "v(pd)": logic(pd, VCCD, start_high=True),
        "v(osc)": logic(list(rises) + list(falls[keep]), VDD),
        "v(clk)": combine(clk, *extra_clk),
        "v(xdut.ready)": logic(ready, VCCD, start_high=ready_high_at_start),
    }
    time, columns = sample(stop, list(signals.values()), seed=5)
    return time, dict(zip(signals, columns))


def measure(time, columns, **options):
    return wake_figures(time, columns["v(pd)"], columns["v(osc)"], columns["v(clk)"], columns["v(xdut.ready)"],
                        VCCD / 2, VDD / 2, **options)


def pulse(start, width=1e-6, peak=VCCD):
    return runt(start, width, peak)


def test_clean_wake():
    result = measure(*wake())
    assert result.ready_us == pytest.approx(40.05, abs=1e-6)
    assert result.early_pulses == 0
    assert result.settled_period_us == pytest.approx(10, rel=1e-6)
    assert result.min_phase_pct == pytest.approx(50, abs=1e-3)
    assert (result.stray_pulses, result.ready_fall_late, result.ready_drops) == (0, 0, 0)


def test_early_pulse_and_cut_pulse():
    result = measure(*wake(cut=True, extra_clk=[pulse(27e-6, 5e-6)]))
    assert result.early_pulses == 1
    assert result.ready_us == pytest.approx(40.05, abs=1e-6)
    assert result.min_phase_pct == pytest.approx(5.5, abs=1e-3)
    assert (result.stray_pulses, result.ready_fall_late) == (0, 0)


@pytest.mark.parametrize("duty, shortest, high_is_shorter", [(0.42, 42, True), (0.56, 44, False)])
def test_shortest_phase_high_or_low(duty, shortest, high_is_shorter):
    result = measure(*wake(duty=duty))
    assert result.min_phase_pct == pytest.approx(shortest, abs=1e-3)
    assert (result.min_high_pct < result.min_low_pct) == high_is_shorter


@pytest.mark.parametrize("first_us, shortest", [(1.8, 5.5), (0.3, 3.0)])
def test_shortest_pulse_first_or_last(first_us, shortest):
    # ready rises while osc is high, so the first pulse is cut; shut-down cuts the last to 0.55 us
    result = measure(*wake(cut=True, ready_rise=52e-6 - first_us * 1e-6))
    assert result.min_high_pct == pytest.approx(shortest, abs=1e-3)
    assert result.early_pulses == 0


def test_settled_period_is_a_mean_of_three():
    # the last three cycles before shut-down last 9, 10 and 11 us, and the shortest low phase is 4 us
    rises = [7e-6, 17e-6, 27e-6, 37e-6, 47e-6, 56e-6, 66e-6, 77e-6]
    result = measure(*wake(rises=rises))
    assert result.settled_period_us == pytest.approx(10, rel=1e-6)
    assert result.min_phase_pct == pytest.approx(40, abs=1e-3)
    assert measure(*wake(rises=rises), settled=1).settled_period_us == pytest.approx(11, rel=1e-6)


@pytest.mark.parametrize("peak, counted", [(VCCD / 2 + 0.07, 1), (VCCD / 2 - 0.07, 0)])
def test_early_runt_counts_at_the_threshold(peak, counted):
    # both runts stay inside the edge band of 10% of the threshold
    result = measure(*wake(extra_clk=[pulse(30e-6, 0.2e-6, peak)]))
    assert result.early_pulses == counted


def test_clk_high_at_start_counts():
    result = measure(*wake(extra_clk=[logic([1.5e-6], VCCD, start_high=True)]))
    assert result.early_pulses == 1
    assert result.ready_us == pytest.approx(40.05, abs=1e-6)


@pytest.mark.parametrize("extra, stray", [
    (pulse(85.05e-6), 1),
    (pulse(85.05e-6, 0.2e-6, VCCD / 2 + 0.07), 1),
    (pulse(85.05e-6, 0.2e-6, VCCD / 2 - 0.07), 0),
    (logic([82e-6], VCCD), 1),
])
def test_stray_pulse_after_shutdown(extra, stray):
    # a whole pulse, a runt above and one below the threshold 3 us after ready falls, and a clk held high
    result = measure(*wake(extra_clk=[extra]))
    assert result.stray_pulses == stray
    assert result.ready_fall_late == 0
    assert result.min_phase_pct == pytest.approx(50, abs=1e-3)


def test_qualifier_that_ignores_pd():
    # osc falls at 82 and 92 us after pd rises, and rises at 97, 107 and 117 us while ready stays high
    result = measure(*wake(ignore_pd=True, stop=120e-6))
    assert result.ready_fall_late == 1
    assert result.stray_pulses == 3
    assert result.min_phase_pct == pytest.approx(50, abs=1e-3)


@pytest.mark.parametrize("answering_fall, late, stray", [(0, 0, 0), (1, 0, 0), (2, 1, 1)])
def test_ready_falls_by_the_second_fall_of_osc(answering_fall, late, stray):
    # osc falls at 82, 92 and 102 us after pd rises; ready answering the third lets the pulse at 97 us through
    result = measure(*wake(answering_fall=answering_fall, stop=120e-6))
    assert (result.ready_fall_late, result.stray_pulses) == (late, stray)


@pytest.mark.parametrize("extra, stray", [((), 0), ((pulse(57e-6, 5e-6),), 1)])
def test_ready_drop_before_shutdown(extra, stray):
    # ready falls after osc at 52 us and rises again at 65 us, over the osc pulse at 57 us
    result = measure(*wake(ready_toggles=[52.05e-6, 65e-6], extra_clk=extra))
    assert result.ready_drops == 1
    assert result.stray_pulses == stray
    assert result.ready_fall_late == 0


@pytest.mark.parametrize("options, words", [
    ({"ready_rises": False}, "ready never rises"),
    ({"pd_falls": False}, "pd never falls"),
    ({"ready_high_at_start": True, "ready_toggles": [3e-6]}, "ready is already high when pd falls at 2 us"),
    ({"shutdown": None, "stop": 79e-6}, "pd never rises"),
    ({"shutdown": 30e-6}, "before ready rises"),
])
def test_wake_refused(options, words):
    with pytest.raises(MeasureError, match=words):
        measure(*wake(**options))


def test_too_few_settled_cycles():
    with pytest.raises(MeasureError, match="fewer than 9"):
        measure(*wake(), settled=9)


def write_wake(folder, stop=90e-6, log_stop=None, **options):
    time, columns = wake(stop=stop, **options)
    write_wrdata(folder / "wake.txt", ["time", *columns], [time, *columns.values()])
    write_log(folder, log_stop or stop)


@pytest.mark.parametrize("vdd, vccd", [(VDD, VCCD), (VCCD, VDD)])
def test_post_wake(case, vdd, vccd, monkeypatch):
    # the runt peaks between the halves of the two supplies, so it counts only at VCCD / 2
    monkeypatch.setattr("test_measure_wake.VDD", vdd)
    monkeypatch.setattr("test_measure_wake.VCCD", vccd)
    between = pulse(34e-6, 0.2e-6, (vdd + vccd) / 4)
    write_wake(case, cut=True, extra_clk=[pulse(27e-6, 5e-6, vccd), between])
    found = figures(run_post("post_wake.py", case, "--ready", "v(xdut.ready)", vdd=vdd, vccd=vccd))
    expected = {"ready_us": 40.05, "early_pulses": 2 if vccd < vdd else 1, "min_phase_pct": 5.5,
                "stray_pulses": 0, "ready_fall_late": 0, "ready_drops": 0}
    assert found == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("options, expected", [
    ({"extra_clk": [pulse(85.05e-6)]}, {"stray_pulses": 1, "ready_fall_late": 0}),
    ({"ignore_pd": True, "stop": 120e-6}, {"stray_pulses": 3, "ready_fall_late": 1}),
])
def test_post_wake_shutdown_faults(case, options, expected):
    write_wake(case, **options)
    found = figures(run_post("post_wake.py", case, "--ready", "v(xdut.ready)"))
    assert {name: found[name] for name in expected} == expected
    assert found["min_phase_pct"] == pytest.approx(50, abs=1e-3)


def test_post_wake_settled_period(case):
    write_wake(case, rises=[7e-6, 17e-6, 27e-6, 37e-6, 47e-6, 56e-6, 66e-6, 77e-6])
    found = figures(run_post("post_wake.py", case, "--ready", "v(xdut.ready)"))
    assert found["min_phase_pct"] == pytest.approx(40, abs=1e-3)


@pytest.mark.parametrize("options, words", [
    ({"ready_rises": False}, "ready never rises"),
    ({"pd_falls": False}, "pd never falls"),
    ({"ready_high_at_start": True, "ready_toggles": [3e-6]}, "ready is already high"),
    ({"log_stop": 100e-6}, "short of the stop time 100 us"),
])
def test_post_wake_refused(case, options, words):
    write_wake(case, **options)
    assert_refused(run_post("post_wake.py", case, "--ready", "v(xdut.ready)"), words)


def test_post_wake_refuses_missing_column_and_log(case):
    write_wake(case)
    assert_refused(run_post("post_wake.py", case), "no column v(ready)")
    (case / "run.log").unlink()
    assert_refused(run_post("post_wake.py", case, "--ready", "v(xdut.ready)"), "run.log: no such file")


@pytest.mark.parametrize("release, pd_fall, enable", [(5e-6, 2e-6, 5e-6), (1e-6, 2e-6, 2e-6), (3e-6, None, 3e-6)])
def test_wake_starts_at_the_later_of_reset_and_pd(release, pd_fall, enable):
    time, columns = wake()
    reset = logic([release], VCCD)
    if pd_fall is None:
        # pd low from the start, held by the reset alone
        columns["v(pd)"] = np.interp(time, *logic([77.5e-6], VCCD))
    rst_n = np.interp(time, *reset)
    result = wake_figures(time, columns["v(pd)"], columns["v(osc)"], columns["v(clk)"], columns["v(xdut.ready)"],
                          VCCD / 2, VDD / 2, rst_n=rst_n)
    assert result.ready_us == pytest.approx((42.05e-6 - enable) * 1e6, abs=0.03)
    assert (result.early_pulses, result.stray_pulses) == (0, 0)


def test_post_wake_with_reset(case):
    time, columns = wake()
    columns["v(rst_n)"] = np.interp(time, *logic([5e-6], VCCD))
    write_wrdata(case / "wake.txt", ["time", *columns], [time, *columns.values()])
    write_log(case, 90e-6)
    found = figures(run_post("post_wake.py", case, "--ready", "v(xdut.ready)", "--rst-n", "v(rst_n)"))
    assert found["ready_us"] == pytest.approx(37.05, abs=0.03)
    assert_refused(run_post("post_wake.py", case, "--ready", "v(xdut.ready)", "--rst-n", "v(reset)"), "no column v(reset)")


WRITE = 57.002e-6


def written(first_high=5e-6, held_high=6e-6, **options):
    """osc at 10 us to the rise at 57 us, which the write follows by 2 ns, then a held cycle of 14 us and 14 us
    cycles with 7 us highs from 71 us; pd rises 1.4 us into the pulse at 127 us."""
    rises = np.array([7, 17, 27, 37, 47, 57, 71, 85, 99, 113, 127, 141]) * 1e-6
    highs = np.array([5, 5, 5, 5, 0, 0, 7, 7, 7, 7, 7, 7]) * 1e-6
    highs[4:6] = first_high, held_high
    return wake(rises=rises, highs=highs, shutdown=128.4e-6, stop=150e-6, **options)


def test_write_splits_the_periods():
    result = measure(*written(), write=WRITE)
    assert result.old_period_us == pytest.approx(10, rel=1e-6)
    assert result.settled_period_us == pytest.approx(14, rel=1e-6)
    assert result.min_phase_pct == pytest.approx(600 / 14, abs=1e-3)
    assert (result.early_pulses, result.stray_pulses, result.ready_fall_late, result.ready_drops) == (0, 0, 0, 0)


def test_without_the_write_every_phase_meets_the_new_period():
    result = measure(*written())
    assert result.old_period_us == result.settled_period_us == pytest.approx(14, rel=1e-6)
    assert result.min_phase_pct == pytest.approx(500 / 14, abs=1e-3)


@pytest.mark.parametrize("first_high, held_high, shortest", [(4.2e-6, 6.3e-6, 42), (4.5e-6, 5.6e-6, 40)])
def test_shortest_phase_before_or_after_the_write(first_high, held_high, shortest):
    # a pulse before the write against 10 us, the pulse that holds it against 14 us
    result = measure(*written(first_high, held_high), write=WRITE)
    assert result.min_phase_pct == pytest.approx(shortest, abs=1e-3)


@pytest.mark.parametrize("write, words", [
    (160e-6, "outside the record"),
    (30e-6, "outside the run from ready rising"),
    (130e-6, "outside the run from ready rising"),
    (85.002e-6, "2 whole cycles between the code write and shut-down, fewer than 3"),
])
def test_write_refused(write, words):
    with pytest.raises(MeasureError, match=words):
        measure(*written(), write=write)


def test_too_few_cycles_before_the_write():
    # the write follows the first clk pulse, after four whole cycles at 10 us
    with pytest.raises(MeasureError, match="4 whole cycles before the code write, fewer than 5"):
        measure(*written(), write=47.002e-6, settled=5)


def write_written(folder, write_line, **options):
    time, columns = written(**options)
    write_wrdata(folder / "wake.txt", ["time", *columns], [time, *columns.values()])
    write_log(folder, 150e-6)
    with open(folder / "run.log", "a") as log:
        log.write(write_line)


def test_post_wake_with_a_write(case):
    write_written(case, f"write_us = {WRITE * 1e6:.6g}\n", first_high=4.5e-6, held_high=5.6e-6)
    found = figures(run_post("post_wake.py", case, "--ready", "v(xdut.ready)", "--write", "write_us"))
    assert found["min_phase_pct"] == pytest.approx(40, abs=1e-3)
    assert found["old_period_us"] == pytest.approx(10, rel=1e-6)
    assert found["new_period_us"] == pytest.approx(14, rel=1e-6)


@pytest.mark.parametrize("write_line, words", [
    ("write_us = 57.0x2\n", "write_us is given as '57.0x2'"),
    ("write_us = nan\n", "not a finite number"),
    ("write_at = 57.002\n", "no line gives write_us"),
    ("write_us = 160\n", "outside the record"),
])
def test_post_wake_refuses_the_write_time(case, write_line, words):
    write_written(case, write_line)
    assert_refused(run_post("post_wake.py", case, "--ready", "v(xdut.ready)", "--write", "write_us"), words)
