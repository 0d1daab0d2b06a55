import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kadro import tracking

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("curves", ROOT / "plots/curves.py")
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)

VALUES = """row,where,value,unit,netlist
freq_vdd,tt vdd=1.98,98.4,kHz,schematic
freq_vdd,tt vdd=1.62,97.6,kHz,schematic
freq_vdd,ss_cold vdd=1.62,80.7,kHz,schematic
freq_vdd,tt vdd=1.8,98,kHz,schematic
freq_temp,tt temp=-40,96,kHz,schematic
"""


def square(period, stop, high=1.8):
    time = np.arange(0, stop, period / 200)
    return time, np.where((time % period) < period / 2, high, 0.0)


def test_two_periods_end_at_the_last_rising_edge():
    time, osc = square(10e-6, 61e-6)
    start, stop = curves.two_periods(time, osc, 0.9)
    assert start == pytest.approx(40e-6, abs=1e-7)
    assert stop == pytest.approx(60e-6, abs=1e-7)


def test_two_periods_need_three_rising_edges():
    time, osc = square(10e-6, 25e-6)
    with pytest.raises(curves.CurveError, match="fewer than the three"):
        curves.two_periods(time, osc, 0.9)


def test_sweep_points_follow_the_swept_values(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    settings, frequency = curves.sweep_points(tmp_path / "values.csv", "freq_vdd", "tt", "vdd", [1.62, 1.8, 1.98])
    assert list(settings) == [1.62, 1.8, 1.98]
    assert list(frequency) == [97.6, 98, 98.4]
    settings, frequency = curves.sweep_points(tmp_path / "values.csv", "freq_vdd", "tt", "vdd", [1.98, 1.62])
    assert list(frequency) == [98.4, 97.6]


@pytest.mark.parametrize("values, words", [
    (VALUES.replace("freq_vdd,tt vdd=1.8,98,kHz,schematic\n", ""), "no freq_vdd at tt vdd=1.8"),
    (VALUES.replace("97.6", "abc"), "line 3 cannot be read"),
    (VALUES.replace("98.4", "nan"), "line 2 repeats freq_vdd at tt vdd=1.98 or is not finite"),
    (VALUES + "freq_vdd,tt vdd=1.62,97.7,kHz,schematic\n", "line 7 repeats"),
    (VALUES.replace("row,where", "row,place"), "without row, where and value"),
])
def test_missing_or_garbled_sweeps_are_refused(tmp_path, values, words):
    (tmp_path / "values.csv").write_text(values)
    with pytest.raises(curves.CurveError, match=words):
        curves.sweep_points(tmp_path / "values.csv", "freq_vdd", "tt", "vdd", [1.62, 1.8, 1.98])


def plot(folder):
    return subprocess.run([sys.executable, str(ROOT / "plots/curves.py"), str(ROOT / "plots/curves.toml"),
                           str(folder / "run"), str(folder / "out")], capture_output=True, text=True, timeout=60)


def test_a_run_without_its_waves_draws_nothing(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text(VALUES)
    result = plot(tmp_path)
    assert result.returncode != 0
    assert "waves.txt: no such file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_waves_without_the_core_nodes_are_refused(tmp_path):
    folder = tmp_path / "run" / "spec" / "waves" / "tt"
    folder.mkdir(parents=True)
    time, osc = square(10e-6, 61e-6)
    (folder / "waves.txt").write_text("time v(osc)\n" + "".join(f"{a:.9e} {b:.4f}\n" for a, b in zip(time, osc)))
    (folder / "run.log").write_text("stop_us = 60\n")
    result = plot(tmp_path)
    assert result.returncode != 0
    assert "no column v(xdut.xcore.c1)" in result.stderr
    assert not (tmp_path / "out").exists()


def trim_run(folder, runs, quarters=600):
    path = folder / "trim.json"
    path.write_text(json.dumps({"quarters": quarters, "code27": quarters / 4, "runs": runs}))
    return path


def test_tracked_points_pair_each_temperature_with_both_codes(tmp_path):
    constants = tracking.load(ROOT / "tests/cases/tracking/linear.toml")
    # the linear drift moves code 150 to 138 at -40 C and 160 at 85 C
    path = trim_run(tmp_path, [[-40, 1.8, 138, 100.2e3], [-40, 1.8, 150, 102.0e3], [27, 1.8, 150, 99.9e3],
                               [85, 1.8, 160, 99.5e3], [85, 1.8, 150, 97.0e3]])
    temperatures, tracked, fixed = curves.tracked_points(path, 1.8, (-40, 27, 85), constants)
    assert list(temperatures) == [-40, 27, 85]
    assert tracked == pytest.approx([0.2, -0.1, -0.5])
    assert fixed == pytest.approx([2.0, -0.1, -3.0])


@pytest.mark.parametrize("runs, words", [
    ([[-40, 1.8, 150, 102.0e3], [27, 1.8, 150, 99.9e3]], "no run at -40 C, 1.8 V with code 138"),
    ([[-40, 1.8, "x", 102.0e3]], "cannot be read"),
])
def test_tracked_points_refuse_missing_runs(tmp_path, runs, words):
    constants = tracking.load(ROOT / "tests/cases/tracking/linear.toml")
    with pytest.raises(curves.CurveError, match=words):
        curves.tracked_points(trim_run(tmp_path, runs), 1.8, (-40, 27), constants)
    with pytest.raises(curves.CurveError, match="no such file"):
        curves.tracked_points(tmp_path / "absent.json", 1.8, (-40, 27), constants)
