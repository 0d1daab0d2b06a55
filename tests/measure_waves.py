import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "measure"
RAMP = 10e-9
VDD = 1.98
VCCD = 1.62
FIGURE = re.compile(r"^\s*\w+\s*=")


@pytest.fixture
def case(request):
    folder = CASES / re.sub(r"\W+", "_", request.node.name)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def logic(toggles, high, start_high=False):
    times, values, level = [0.0], [high if start_high else 0.0], start_high
    for moment in sorted(toggles):
        times += [moment - RAMP / 2, moment + RAMP / 2]
        values += [values[-1], 0.0 if level else high]
        level = not level
    return np.array(times), np.array(values)


def runt(start, width, peak):
    times = [0.0, start, start + RAMP, start + RAMP + width, start + 2 * RAMP + width]
    return np.array(times), np.array([0.0, 0.0, peak, peak, 0.0])


def combine(*signals):
    """The sum of piecewise-linear signals, on the union of their corners."""
    times = np.unique(np.concatenate([times for times, _ in signals]))
    return times, sum(np.interp(times, *signal) for signal in signals)


def square(period, duty, start, stop, high):
    toggles = []
    for rise in np.arange(start, stop - RAMP, period):
        toggles += [rise, rise + duty * period]
    return logic([moment for moment in toggles if moment < stop - RAMP], high)


def sample(stop, signals, seed=1, fine=()):
    """Sample piecewise-linear signals on an uneven grid that, like ngspice, lands on every breakpoint."""
    random = np.random.default_rng(seed)
    steps = random.uniform(5e-9, 50e-9, int(stop / 5e-9) + 10)
    grid = np.cumsum(np.concatenate(([0.0], steps)))
    corners = np.concatenate([times for times, _ in signals] + [np.asarray(fine, dtype=float)])
    grid = np.unique(np.concatenate((grid[grid < stop], corners[(corners > 0) & (corners < stop)], [stop])))
    return grid, [np.interp(grid, times, values) for times, values in signals]


def write_wrdata(path, names, columns):
    lines = [" " + "".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "  ".join(f"{value:.7e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def write_log(folder, stop):
    Path(folder, "run.log").write_text(f"Circuit: * run at tt\n\nstop_us = {stop * 1e6:g}\n\nNo. of Data Rows : 4051\n")


def run_post(script, folder, *arguments, vdd=VDD, vccd=VCCD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_VCCD=str(vccd))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def assert_refused(result, *words):
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    message = result.stderr.strip()
    assert message and "\n" not in message and "Traceback" not in message
    for word in words:
        assert word in message
