import numpy as np
import pytest

from kadro import MeasureError, find_edges, read_wrdata
from measure_waves import case, logic, sample, write_wrdata

GOOD = """ time           v(osc)         i(vdda)        
 0.0000000e+00  0.0000000e+00  0.0000000e+00 
 5.0000000e-10  1.0000000e-01 -1.2000000e-06 
 1.5000000e-09  2.0000000e-01 -1.3000000e-06 
"""


def test_columns_by_name_any_case(case):
    (case / "osc.txt").write_text(GOOD)
    table = read_wrdata(case / "osc.txt")
    assert table.names == ["time", "v(osc)", "i(vdda)"]
    assert table.scale == pytest.approx([0, 5e-10, 1.5e-9])
    assert table.column("I(VDDA)") == pytest.approx([0, -1.2e-6, -1.3e-6])
    assert table.column("osc") == pytest.approx([0, 0.1, 0.2])


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(osc)\n", "no data"),
    (" 0.0 1.0\n 1.0 2.0\n", "no header"),
    (" time v(osc)\n 0.0 1.0\n 1.0 abc\n", "line 3"),
    (" time v(osc)\n 0.0 1.0\n 1.0\n", "line 3 holds 1 values for 2 columns"),
    (" time v(osc)\n 0.0 1.0\n 1.0 2.0 3.0\n", "line 3 holds 3 values"),
    (" time v(osc)\n 0.0 1.0\n 1.0 nan\n", "not finite"),
    (" time v(osc)\n 0.0 1.0\n 2.0 1.0\n 2.0 1.0\n", "does not increase at line 4"),
    (" time v(osc)\n 0.0 1.0\n 2.0 1.0\n 1.0 1.0\n", "does not increase at line 4"),
    (" time v(a) time v(b)\n 0 1 0 1\n 1 1 1 1\n", "wr_singlescale"),
    (" frequency inoise_spectrum\n 1 1\n 2 1\n", "not time"),
])
def test_garbled_file_is_refused(case, text, words):
    (case / "osc.txt").write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_wrdata(case / "osc.txt")


def test_missing_file_and_unknown_column(case):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(case / "absent.txt")
    (case / "osc.txt").write_text(GOOD)
    with pytest.raises(MeasureError, match="no column v\\(clk\\)"):
        read_wrdata(case / "osc.txt").column("v(clk)")


def test_edges_interpolate_on_uneven_steps():
    time, (wave,) = sample(10e-6, [logic([2e-6, 5e-6, 7e-6], 1.8)])
    edges = find_edges(time, wave, 0.9)
    assert edges.rising == pytest.approx([2e-6, 7e-6], abs=1e-13)
    assert edges.falling == pytest.approx([5e-6], abs=1e-13)
    assert edges.initial_high is False
    assert edges.high_at(6e-6) is False and edges.high_at(8e-6) is True


def test_edges_between_samples():
    # a ramp from 0 to 1.8 V over 1 us, sampled coarsely, crosses 0.9 V at 0.5 us
    time = np.array([0.0, 0.1e-6, 0.45e-6, 0.7e-6, 1.0e-6])
    wave = time / 1e-6 * 1.8
    assert find_edges(time, wave, 0.9, 0.05).rising == pytest.approx([0.5e-6], abs=1e-15)
    assert find_edges(time, 1.8 - wave, 0.9, 0.05).falling == pytest.approx([0.5e-6], abs=1e-15)


def test_chatter_inside_band_counts_once():
    time = np.linspace(0, 10e-6, 20001)
    ramp = np.clip((time - 4e-6) / 2e-6, 0, 1) * 1.8
    wave = ramp + 0.03 * np.sin(2 * np.pi * time / 20e-9)
    bare = find_edges(time, wave, 0.9, 0.0)
    banded = find_edges(time, wave, 0.9, 0.09)
    assert bare.rising.size > 1
    assert banded.rising.size == 1 and banded.falling.size == 0
    assert banded.rising[0] == pytest.approx(5e-6, abs=30e-9)
