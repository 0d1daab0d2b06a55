import math

import numpy as np
import pytest

from kadro import MeasureError, noise_rms, period_jitter, read_log_figures
from measure_waves import assert_refused, case, figures, run_post, write_wrdata

LOG = """Circuit: kadro jitter

No. of Data Rows : 61
slope_v_per_us      =  1.000000e-01 at=  2.000000e-06
period_us = 1.000000e+01
"""


def test_white_noise_over_one_megahertz():
    frequency = np.geomspace(1e3, 1.001e6, 61)
    assert noise_rms(frequency, np.full(frequency.size, 1e-6)) == pytest.approx(1e-3, rel=1e-9)
    assert noise_rms(frequency, np.full(frequency.size, 2e-6)) == pytest.approx(2e-3, rel=1e-9)


def test_jitter_from_rms_slope_and_period():
    result = period_jitter(1e-3, 0.1e6, 10e-6)
    assert result.noise_rms_uv == pytest.approx(1000)
    assert result.trip_sigma_ns == pytest.approx(10)
    assert result.period_jitter_pct == pytest.approx(100 * math.sqrt(2) * 10e-9 / 10e-6)
    assert period_jitter(1e-3, -0.1e6, 10e-6).period_jitter_pct == pytest.approx(0.141421, rel=1e-5)


def test_log_figures(case):
    (case / "run.log").write_text(LOG + "period_us = 1.000000e+01\n")
    assert read_log_figures(case / "run.log", ["slope_v_per_us", "period_us"]) == {"slope_v_per_us": 0.1, "period_us": 10}


@pytest.mark.parametrize("text, words", [
    (LOG.replace("period_us = 1.000000e+01", ""), "no line gives period_us"),
    (LOG + "period_us = 1.100000e+01\n", "2 different values"),
    (LOG.replace("1.000000e+01", "nan"), "not a finite number"),
    (LOG + "meas tran period_us trig v(osc) failed!\n", "measure period_us failed"),
])
def test_log_refused(case, text, words):
    (case / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_log_figures(case / "run.log", ["slope_v_per_us", "period_us"])


def write_noise(folder, column="inoise_spectrum", density=1e-6):
    frequency = np.geomspace(1e3, 1.001e6, 61)
    write_wrdata(folder / "noise.txt", ["frequency", column], [frequency, np.full(frequency.size, density)])
    (folder / "run.log").write_text(LOG)


def test_post_jitter(case):
    write_noise(case)
    found = figures(run_post("post_jitter.py", case))
    assert found == pytest.approx({"vn_rms_uv": 1000, "sigma_trip_ns": 10, "period_jitter_pct": 0.141421}, rel=1e-5)


def test_post_jitter_output_noise_needs_gain(case):
    write_noise(case, "onoise_spectrum", 5e-6)
    assert_refused(run_post("post_jitter.py", case, "--column", "onoise_spectrum"), "--gain")
    found = figures(run_post("post_jitter.py", case, "--column", "onoise_spectrum", "--gain", "5"))
    assert found["vn_rms_uv"] == pytest.approx(1000, rel=1e-5)


def test_post_jitter_refuses_missing_log(case):
    write_noise(case)
    (case / "run.log").unlink()
    assert_refused(run_post("post_jitter.py", case), "run.log")
