import numpy as np
import pytest

from kadro import MeasureError
from kadro.codestep import code_step_figures
from measure_waves import VDD, assert_refused, case, figures, logic, run_post, sample, write_log, write_wrdata

STEP = 33e-6


def osc_edges(halves):
    """Toggles from 1 us with the given half periods in turn."""
    return list(1e-6 + np.cumsum(halves))


def record(halves, stop, ok_toggles=(2e-6,)):
    osc = logic(osc_edges(halves), VDD)
    ok = logic(list(ok_toggles), VDD)
    time, (osc_wave, ok_wave) = sample(stop, [osc, ok])
    return time, osc_wave, ok_wave


def to_slower(first_long):
    # 5 us halves, then the phase that holds the step, then 7 us halves
    return [5e-6] * 6 + [first_long] + [7e-6] * 14


@pytest.mark.parametrize("held, shortest", [(5.6e-6, 5.6 / 14), (6.5e-6, 6.5 / 14)])
def test_phase_that_holds_the_step(held, shortest):
    time, osc, ok = record(to_slower(held), 130e-6)
    result = code_step_figures(time, osc, ok, STEP, VDD / 2, VDD / 2)
    assert result.new_period_us == pytest.approx(14, rel=1e-3)
    assert result.min_phase_pct == pytest.approx(100 * shortest, rel=1e-3)
    assert result.ref_ok_drops == 0


def test_short_phase_after_the_step_counts():
    halves = [5e-6] * 6 + [6.5e-6, 7e-6, 4e-6] + [7e-6] * 12
    time, osc, ok = record(halves, 130e-6)
    assert code_step_figures(time, osc, ok, STEP, VDD / 2, VDD / 2).min_phase_pct == pytest.approx(400 / 14, rel=1e-3)


def test_phases_before_the_step_do_not_count():
    # a 2 us phase at the start, and the step lands in the 7 us phase from 28 us
    halves = [2e-6] + [5e-6] * 5 + [7e-6] * 15
    time, osc, ok = record(halves, 130e-6)
    assert code_step_figures(time, osc, ok, STEP, VDD / 2, VDD / 2).min_phase_pct == pytest.approx(50, rel=1e-3)


def test_ref_ok_drops_are_counted():
    time, osc, ok = record(to_slower(6e-6), 130e-6, ok_toggles=(2e-6, 40e-6, 40.3e-6, 60e-6, 60.3e-6))
    result = code_step_figures(time, osc, ok, STEP, VDD / 2, VDD / 2)
    assert result.ref_ok_drops == 2
    assert result.ref_ok_min_v == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("halves, stop, ok_toggles, step, words", [
    (to_slower(6e-6), 130e-6, (2e-6,), 140e-6, "outside the record"),
    (to_slower(6e-6), 130e-6, (35e-6,), STEP, "ref_ok is not high"),
    (to_slower(6e-6)[:10], 130e-6, (2e-6,), STEP, "fewer than 4"),
    ([5e-6] * 6 + [6e-6] + [7e-6] * 8, 130e-6, (2e-6,), STEP, "has stopped"),
])
def test_refused(halves, stop, ok_toggles, step, words):
    time, osc, ok = record(halves, stop, ok_toggles)
    with pytest.raises(MeasureError, match=words):
        code_step_figures(time, osc, ok, step, VDD / 2, VDD / 2)


CLOCKED_STEP = 26.002e-6


def clocked(held):
    # 5 us halves to the rise at 26 us, then the high phase that holds the write and 7 us halves
    return [5e-6] * 5 + [held] + [7e-6] * 15


def test_clocked_step():
    time, osc, ok = record(clocked(6.5e-6), 130e-6)
    result = code_step_figures(time, osc, ok, CLOCKED_STEP, VDD / 2, VDD / 2, clock_lag=10e-9)
    assert result.new_period_us == pytest.approx(14, rel=1e-3)
    assert result.min_phase_pct == pytest.approx(650 / 14, rel=1e-3)


@pytest.mark.parametrize("step, words", [
    (21.002e-6, "follows a falling edge of osc"),
    (26.05e-6, "comes 50 ns after a rising edge of osc, more than 10 ns"),
])
def test_clocked_step_off_the_rising_edge(step, words):
    time, osc, ok = record(clocked(6.5e-6), 130e-6)
    with pytest.raises(MeasureError, match=words):
        code_step_figures(time, osc, ok, step, VDD / 2, VDD / 2, clock_lag=10e-9)


def write_case(folder, zeros_held, ones_held, clocked_zeros_held=6.5e-6, clocked_ones_held=6.5e-6):
    for name, halves in (("zeros", to_slower(zeros_held)), ("ones", to_slower(ones_held)),
                         ("clocked_zeros", clocked(clocked_zeros_held)), ("clocked_ones", clocked(clocked_ones_held))):
        time, osc, ok = record(halves, 130e-6)
        write_wrdata(folder / f"{name}.txt", ["time", "v(osc)", "v(ref_ok)"], [time, osc, ok])
    write_log(folder, 130e-6)
    with open(folder / "run.log", "a") as log:
        log.write(f"step_zeros_us = {STEP * 1e6:g}\nstep_ones_us = {STEP * 1e6:g}\n"
                  f"step_clocked_zeros_us = {CLOCKED_STEP * 1e6:g}\nstep_clocked_ones_us = {CLOCKED_STEP * 1e6:g}\n")


@pytest.mark.parametrize("zeros_held, ones_held", [(5.6e-6, 6.5e-6), (6.5e-6, 5.6e-6)])
def test_post_codestep_takes_the_worse_case(case, zeros_held, ones_held):
    write_case(case, zeros_held, ones_held)
    found = figures(run_post("post_codestep.py", case))
    assert found["min_phase_pct"] == pytest.approx(40, rel=1e-3)
    assert found["ref_ok_drops"] == 0
    assert found["clocked_min_phase_pct"] == pytest.approx(650 / 14, rel=1e-3)


@pytest.mark.parametrize("zeros_held, ones_held", [(5.9e-6, 6.3e-6), (6.3e-6, 5.9e-6)])
def test_post_codestep_takes_the_worse_clocked_case(case, zeros_held, ones_held):
    # the mid-phase steps hold 6 us and 6.5 us, apart from the clocked figure
    write_case(case, 6e-6, 6.5e-6, zeros_held, ones_held)
    found = figures(run_post("post_codestep.py", case))
    assert found["clocked_min_phase_pct"] == pytest.approx(590 / 14, rel=1e-3)
    assert found["min_phase_pct"] == pytest.approx(600 / 14, rel=1e-3)
    assert found["clocked_ref_ok_drops"] == 0


def test_post_codestep_counts_clocked_ref_ok_drops(case):
    write_case(case, 6e-6, 6e-6)
    time, osc, ok = record(clocked(6.5e-6), 130e-6, ok_toggles=(2e-6, 40e-6, 40.3e-6))
    write_wrdata(case / "clocked_ones.txt", ["time", "v(osc)", "v(ref_ok)"], [time, osc, ok])
    found = figures(run_post("post_codestep.py", case))
    assert (found["clocked_ref_ok_drops"], found["ref_ok_drops"]) == (1, 0)


def test_post_codestep_refuses_a_clocked_step_off_the_edge(case):
    write_case(case, 6e-6, 6e-6)
    text = (case / "run.log").read_text().replace("step_clocked_ones_us = 26.002", "step_clocked_ones_us = 26.5")
    (case / "run.log").write_text(text)
    assert_refused(run_post("post_codestep.py", case), "clocked_ones.txt", "more than 10 ns")


@pytest.mark.parametrize("name", ["step_ones_us", "step_clocked_zeros_us"])
def test_post_codestep_refuses_a_missing_step_time(case, name):
    write_case(case, 6e-6, 6e-6)
    text = (case / "run.log").read_text().replace(f"{name} =", "step_other_us =")
    (case / "run.log").write_text(text)
    assert_refused(run_post("post_codestep.py", case), name)


def test_post_codestep_refuses_a_missing_clocked_record(case):
    write_case(case, 6e-6, 6e-6)
    (case / "clocked_zeros.txt").unlink()
    assert_refused(run_post("post_codestep.py", case), "clocked_zeros.txt: no such file")
