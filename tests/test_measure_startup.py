import pytest

from kadro import MeasureError, slowest_start
from measure_waves import assert_refused, case, figures, run_post

LOG = """Circuit: kadro reference start-up

ref_start_en_us = {en}
ref_start_ramp_us = {ramp}
ref_start_stuck_us = {stuck}
ref_start_dip_us = {dip}
"""


@pytest.mark.parametrize("times, worst", [
    ({"en": 0.3, "stuck": 2.5}, ("stuck", 2.5)),
    ({"en": 2.5, "stuck": 0.3}, ("en", 2.5)),
])
def test_slowest_either_order(times, worst):
    assert slowest_start(times) == worst


def test_negative_time_is_refused():
    with pytest.raises(MeasureError, match="before its own event"):
        slowest_start({"en": 0.3, "dip": -0.1})


@pytest.mark.parametrize("values, worst", [
    ({"en": 0.33, "ramp": 0, "stuck": 0.30, "dip": 0.11}, 0.33),
    ({"en": 0.33, "ramp": 0, "stuck": 1000, "dip": 0.11}, 1000),
    ({"en": 0.33, "ramp": 7.5, "stuck": 0.30, "dip": 0.11}, 7.5),
])
def test_post_startup(case, values, worst):
    (case / "run.log").write_text(LOG.format(**values))
    assert figures(run_post("post_startup.py", case)) == {"ref_start_us": worst}


def test_post_startup_refuses_missing_case(case):
    (case / "run.log").write_text(LOG.format(en=0.3, ramp=0, stuck=0.3, dip=0.1).replace("ref_start_dip_us = 0.1\n", ""))
    assert_refused(run_post("post_startup.py", case), "ref_start_dip_us")


def test_post_startup_refuses_failed_measure(case):
    text = LOG.format(en=0.3, ramp=0, stuck=0.3, dip=0.1) + "meas tran ref_start_en_us when v(a)=1 failed!\n"
    (case / "run.log").write_text(text)
    assert_refused(run_post("post_startup.py", case), "failed")
