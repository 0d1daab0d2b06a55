from pathlib import Path

import pytest

from kadro.errors import MeasureError
from kadro.model_sim import model_frequency, read_figures, run_model

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/kadro_model_freq_tb.sv"
MODEL = ROOT / "model/kadro_model.sv"
TOP = "kadro_model_freq_tb"
FIGURES = ("model_freq_hz", "model_half_high_s", "model_half_low_s")

# 0.6 V at 0.12 V/us trips in 5 us
KNOWN = {
    "VTRIP": 0.6, "ICHARGE": 0.6e-6, "CRAMP": 5e-12,
    "SLOPE_LOW": 0.6e5, "SLOPE_MID": 1.2e5, "SLOPE_HIGH": 2.4e5,
    "DELAY_LOW": 100e-9, "DELAY_MID": 100e-9, "DELAY_HIGH": 100e-9,
    "REF_START": 2e-6,
}


def model_figures(folder, **changes):
    return run_model(folder, BENCH, [MODEL], {**KNOWN, **changes}, TOP, FIGURES)


def test_known_frequency(tmp_path):
    figures = model_figures(tmp_path)
    assert figures["model_freq_hz"] == pytest.approx(1 / (2 * (5e-6 + 100e-9)), rel=1e-6)
    assert figures["model_half_high_s"] == pytest.approx(5.1e-6, rel=1e-6)
    assert figures["model_half_low_s"] == pytest.approx(5.1e-6, rel=1e-6)
    assert (tmp_path / f"{TOP}.log").exists()


def test_model_frequency(tmp_path):
    assert model_frequency(tmp_path, KNOWN) == pytest.approx(1 / (2 * (5e-6 + 100e-9)), rel=1e-6)


# The running slope, 1.2e5 V/s, lies 20% of the way from the middle point to the high one, so the
# delay is 180 ns. Reversed weights give 120 ns and the low segment extended gives 100 ns.
def test_delay_between_points(tmp_path):
    figures = model_figures(tmp_path, SLOPE_LOW=0.8e5, SLOPE_MID=1.0e5, SLOPE_HIGH=2.0e5,
                            DELAY_LOW=300e-9, DELAY_MID=200e-9, DELAY_HIGH=100e-9)
    assert figures["model_freq_hz"] == pytest.approx(1 / (2 * (5e-6 + 180e-9)), rel=1e-6)


# beyond the high point the high segment goes on: 300 ns less 50 ns per 0.4e5 V/s, twice over
def test_delay_beyond_points(tmp_path):
    figures = model_figures(tmp_path, SLOPE_LOW=0.2e5, SLOPE_MID=0.4e5, SLOPE_HIGH=0.8e5,
                            DELAY_LOW=400e-9, DELAY_MID=300e-9, DELAY_HIGH=250e-9)
    assert figures["model_freq_hz"] == pytest.approx(1 / (2 * (5e-6 + 200e-9)), rel=1e-6)


def test_missing_parameter_fails(tmp_path):
    parameters = {name: value for name, value in KNOWN.items() if name != "DELAY_MID"}
    with pytest.raises(MeasureError, match="stopped on an error"):
        run_model(tmp_path, BENCH, [MODEL], parameters, TOP, FIGURES)
    assert "DELAY_MID = 0" in (tmp_path / f"{TOP}.log").read_text()


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not compile"):
        model_figures(tmp_path, VTRIPP=0.6)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="no line model_duty"):
        run_model(tmp_path, BENCH, [MODEL], KNOWN, TOP, ["model_duty"])


@pytest.mark.parametrize("text, message", [
    ("model_freq_hz = 9.8e4x\n", "not a finite number"),
    ("model_freq_hz = nan\n", "not a finite number"),
    ("model_freq_hz = \n", "not a finite number"),
    ("model_freq_hz = 1\nmodel_freq_hz = 1\n", "2 times"),
    ("model_freq = 98039\n", "no line"),
])
def test_garbled_figure_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        read_figures(text, ["model_freq_hz"])


def test_figure_read():
    assert read_figures("model_freq_hz = 98039.2157\nchecks = 12\n", ["checks"]) == {"checks": 12.0}
