import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kadro import MeasureError
from kadro.second_state import normal_current, recovery

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("second_state", ROOT / "benches/second_state.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

STEP = 10e-9
KICK = 5e-6
HOLD = 10e-6
NORMAL = 1.25e-6
STATE = 0.9e-6
VDD = 1.98


def record(stop=100e-6, leave=KICK, back=15e-6, state=STATE):
    """Iref at state until leave, then a straight line to NORMAL at back, and ref_ok high throughout."""
    time = np.arange(0, stop + STEP / 2, STEP)
    iref = np.interp(time, [0, leave, back, stop + 1], [state, state, NORMAL, NORMAL])
    return time, iref, np.full(time.size, VDD)


def test_return_time_from_the_kick():
    # within 1% at 0.9 + 0.35 (t - 5) / 10 = 1.2375 uA, at 14.643 us
    time, iref, ref_ok = record()
    found = recovery(time, iref, ref_ok, NORMAL, KICK, VDD / 2, HOLD)
    assert found.returned == 1
    assert found.state_us == pytest.approx(9.643, abs=0.02)
    assert found.iref_end_ua == pytest.approx(1.25)
    assert found.ref_ok_falls == 0 and found.ref_ok_min_v == pytest.approx(VDD)


def test_overshoot_counts_until_it_settles():
    time, iref, ref_ok = record()
    iref = iref + np.interp(time, [0, 14e-6, 20e-6, 30e-6, 101e-6], [0, 0, 0.2e-6, 0, 0])
    found = recovery(time, iref, ref_ok, NORMAL, KICK, VDD / 2, HOLD)
    assert found.returned == 1 and found.state_us > 20


def test_a_state_that_holds_runs_to_the_end():
    time, iref, ref_ok = record(leave=200e-6, back=300e-6)
    found = recovery(time, iref, ref_ok, NORMAL, KICK, VDD / 2, HOLD)
    assert found.returned == 0 and found.state_us == pytest.approx(95)


def test_a_return_inside_the_hold_is_not_back():
    time, iref, ref_ok = record(leave=80e-6, back=92e-6)
    found = recovery(time, iref, ref_ok, NORMAL, KICK, VDD / 2, HOLD)
    assert found.returned == 0 and found.state_us == pytest.approx(95)


def test_ref_ok_falls_after_the_kick_only():
    time, iref, ref_ok = record()
    dips = ((time > 2e-6) & (time < 2.2e-6)) | ((time > 10e-6) & (time < 10.2e-6))
    ref_ok = np.where(dips, 0.0, ref_ok)
    found = recovery(time, iref, ref_ok, NORMAL, KICK, 1.62 / 2, HOLD)
    assert found.ref_ok_falls == 1 and found.ref_ok_min_v == 0


def test_a_run_that_starts_normal_is_refused():
    time, iref, ref_ok = record(state=NORMAL * 0.97)
    with pytest.raises(MeasureError, match="does not start in the second state"):
        recovery(time, iref, ref_ok, NORMAL, KICK, VDD / 2, HOLD)


@pytest.mark.parametrize("change, words", [
    (lambda time, iref, ref_ok: (time, iref[:-1], ref_ok), "unequal length"),
    (lambda time, iref, ref_ok: (time[::-1], iref, ref_ok), "does not increase"),
    (lambda time, iref, ref_ok: (time, np.where(time > 50e-6, np.nan, iref), ref_ok), "not finite"),
    (lambda time, iref, ref_ok: (time[time < 12e-6], iref[time < 12e-6], ref_ok[time < 12e-6]), "leaves no"),
])
def test_garbled_runs_are_refused(change, words):
    with pytest.raises(MeasureError, match=words):
        recovery(*change(*record()), NORMAL, KICK, VDD / 2, HOLD)


def test_normal_current_must_be_a_current():
    time, iref, ref_ok = record()
    with pytest.raises(MeasureError, match="not a current"):
        recovery(time, iref, ref_ok, 0.0, KICK, VDD / 2, HOLD)


def test_normal_current_of_a_settled_wake():
    time = np.arange(0, 40e-6, STEP)
    iref = np.interp(time, [0, 1e-6, 3e-6, 41e-6], [0, 0, NORMAL, NORMAL])
    assert normal_current(time, iref, 30e-6) == pytest.approx(NORMAL)


@pytest.mark.parametrize("iref, settle, words", [
    (lambda time: NORMAL * time / 40e-6, 30e-6, "has not settled"),
    (lambda time: 0 * time, 30e-6, "has not started"),
    (lambda time: NORMAL + 0 * time, 50e-6, "before it settles"),
])
def test_normal_current_refuses(iref, settle, words):
    time = np.arange(0, 40e-6, STEP)
    with pytest.raises(MeasureError, match=words):
        normal_current(time, iref(time), settle)


SEARCH = " v-sweep i(vhold) v(xref.gate2) v(vn) v(ref_ok)\n"


def search(tmp_path, rows):
    path = tmp_path / "search.txt"
    path.write_text(SEARCH + "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))
    return path


def test_held_level_is_the_zero_in_the_state(tmp_path):
    # a zero in the state at 0.5535 V, one with ref_ok low at 0.5507 V and the normal one at 1.0841 V
    rows = [(0.5506, 4.8e-5, 1.62, 0.5499, 0.04), (0.5508, -8.8e-8, 1.62, 0.5501, 1.62),
            (0.5534, -3.5e-9, 1.62, 0.5527, 1.62), (0.5536, 3.4e-9, 1.62, 0.5529, 1.62),
            (1.0840, 1.1e-9, 1.40, 0.7487, 1.62), (1.0842, -2.3e-9, 1.40, 0.7487, 1.62)]
    assert bench.held_level(search(tmp_path, rows), 1.62) == pytest.approx(0.5534 + 0.0002 * 3.5 / 6.9)


@pytest.mark.parametrize("rows, count", [
    ([(1.0840, 1.1e-9, 1.40, 0.7487, 1.62), (1.0842, -2.3e-9, 1.40, 0.7487, 1.62)], 0),
    ([(0.5534, -3.5e-9, 1.62, 0.5527, 1.62), (0.5536, 3.4e-9, 1.62, 0.5529, 1.62),
      (0.5538, -3.4e-9, 1.62, 0.5531, 1.62)], 2),
])
def test_held_level_needs_one_zero_in_the_state(tmp_path, rows, count):
    with pytest.raises(MeasureError, match=f"{count} zeros"):
        bench.held_level(search(tmp_path, rows), 1.62)


LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
xref.gate2 = 1.619931e+00
vbp = 5.535022e-01
vn = 5.528170e-01
ref_ok = 1.620000e+00
xres.f1 = 5.012345e-01
m.xref.xn1.msky130_fd_pr__nfet_01v8#body = 0.000000e+00
vsense#branch = 9.252567e-07
"""


def test_operating_point_reads_every_node(tmp_path):
    (tmp_path / "state.log").write_text(LOG)
    nodes, current = bench.operating_point(tmp_path / "state.log")
    assert current == pytest.approx(0.9252567e-6)
    assert nodes["xres.f1"] == pytest.approx(0.5012345) and nodes["xref.gate2"] == pytest.approx(1.619931)
    assert not any("#" in name for name in nodes)
    assert bench.in_state(nodes["xref.gate2"], nodes["vbp"], nodes["vn"], nodes["ref_ok"], 1.62)
    assert not bench.in_state(1.40, 1.0841, 0.7487, 1.62, 1.62)


@pytest.mark.parametrize("removed, words", [("vsense#branch = 9.252567e-07\n", "no current"),
                                            ("vn = 5.528170e-01\n", "no voltage at vn")])
def test_operating_point_refuses_a_missing_line(tmp_path, removed, words):
    (tmp_path / "state.log").write_text(LOG.replace(removed, ""))
    with pytest.raises(MeasureError, match=words):
        bench.operating_point(tmp_path / "state.log")
