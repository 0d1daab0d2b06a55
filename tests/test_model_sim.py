import math
from pathlib import Path

import pytest

from kadro.errors import MeasureError
from kadro.model_sim import (
    MODEL_PARAMETERS,
    model_frequencies,
    model_frequency,
    nearest_code,
    parameter_text,
    read_figures,
    run_model,
)

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/kadro_model_freq_tb.sv"
MODEL = ROOT / "model/kadro_model.sv"
TOP = "kadro_model_freq_tb"

# At code 0, Vgs1 is 0.6 V across 1.2 Mohm, so 0.5 uA fills 5 pF at 1e5 V/s. The ramp starts
# 10 mV up and trips at 0.61 V in 6 us, and the delay there is 200 ns: a half period of 6.2 us.
KNOWN = {
    "R_OPEN": 1.2e6, "VGS1_OPEN": 0.6, "VGS1_SWING": 0.05, "VTRIP_OPEN": 0.61, "MIRROR": 1.0, "CRAMP": 5e-12,
    "SLOPE_LOW": 1.0e5, "SLOPE_MID": 1.25e5, "SLOPE_HIGH": 1.6e5,
    "STEP_LOW": 10e-3, "STEP_MID": 12e-3, "STEP_HIGH": 20e-3,
    "DELAY_LOW": 200e-9, "DELAY_MID": 160e-9, "DELAY_HIGH": 140e-9,
    "REF_START": 2e-6,
}
KNOWN.update({f"R_BIT{bit}": 1000.0 * 2 ** bit for bit in range(8)})


def expected_half(parameters, code, trip_follows=True):
    """The model's equations, written out again: the half period at one code."""
    resistance = parameters["R_OPEN"] - sum(parameters[f"R_BIT{bit}"] for bit in range(8) if code >> bit & 1)
    vgs1 = parameters["VGS1_OPEN"] + parameters["VGS1_SWING"] * math.log(parameters["R_OPEN"] / resistance)
    vtrip = parameters["VTRIP_OPEN"] + (vgs1 - parameters["VGS1_OPEN"] if trip_follows else 0.0)
    slope = parameters["MIRROR"] * vgs1 / resistance / parameters["CRAMP"]

    def at_slope(kind):
        low, mid, high = (parameters[f"{kind}_{name}"] for name in ("LOW", "MID", "HIGH"))
        low_slope, mid_slope, high_slope = (parameters[f"SLOPE_{name}"] for name in ("LOW", "MID", "HIGH"))
        if slope <= mid_slope:
            return low + (slope - low_slope) * (mid - low) / (mid_slope - low_slope)
        return mid + (slope - mid_slope) * (high - mid) / (high_slope - mid_slope)

    return (vtrip - at_slope("STEP")) / slope + at_slope("DELAY")


def model_figures(folder, first, last, **changes):
    codes = range(first, last + 1)
    names = [f"{figure}_{code}" for code in codes for figure in ("model_freq_hz", "model_half_high_s", "model_half_low_s")]
    return run_model(folder, BENCH, [MODEL], {**KNOWN, **changes, "FIRST_CODE": first, "LAST_CODE": last}, TOP, names)


def test_known_frequency(tmp_path):
    figures = model_figures(tmp_path, 0, 0)
    assert figures["model_freq_hz_0"] == pytest.approx(1 / 12.4e-6, rel=1e-6)
    assert figures["model_half_high_s_0"] == pytest.approx(6.2e-6, rel=1e-6)
    assert figures["model_half_low_s_0"] == pytest.approx(6.2e-6, rel=1e-6)
    assert (tmp_path / f"{TOP}.log").exists()


def test_model_frequency(tmp_path):
    assert model_frequency(tmp_path, KNOWN, 0) == pytest.approx(1 / 12.4e-6, rel=1e-6)


# Code 1 takes out 1 kohm and code 128 takes out 128 kohm, so a swapped bit order moves both by far
# more than the tolerance, and a Vgs1 law of the wrong sign moves code 255 by some 10%.
@pytest.mark.parametrize("code", [1, 128, 170, 255])
def test_frequency_follows_the_code(tmp_path, code):
    frequency = model_frequency(tmp_path, KNOWN, code)
    assert frequency == pytest.approx(1 / (2 * expected_half(KNOWN, code)), rel=1e-6)


# R at code 255 is 0.7875 of R at code 0, so Vgs1 rises by 0.05 ln(1 / 0.7875), or 12 mV, there. A
# trip held at VTRIP_OPEN while the current rises would put the frequency 2% high.
def test_trip_follows_vgs1(tmp_path):
    frequency = model_frequency(tmp_path, KNOWN, 255)
    assert frequency == pytest.approx(1 / (2 * expected_half(KNOWN, 255)), rel=1e-6)
    assert frequency < 0.99 / (2 * expected_half(KNOWN, 255, trip_follows=False))


# The running slope at code 0 is 1e5 V/s, the low point, so a model that reads the middle or high
# point there gives 160 or 140 ns and a start of 12 or 20 mV.
def test_delay_and_step_at_the_running_slope(tmp_path):
    moved = {"SLOPE_LOW": 0.8e5, "SLOPE_MID": 1.2e5, "SLOPE_HIGH": 1.6e5,
             "DELAY_LOW": 300e-9, "DELAY_MID": 200e-9, "DELAY_HIGH": 100e-9,
             "STEP_LOW": -4e-3, "STEP_MID": 16e-3, "STEP_HIGH": 30e-3}
    # at 1e5 V/s, halfway from the low point to the middle one: 250 ns and a start of 6 mV
    frequency = model_frequency(tmp_path, {**KNOWN, **moved}, 0)
    assert frequency == pytest.approx(1 / (2 * ((0.61 - 6e-3) / 1e5 + 250e-9)), rel=1e-6)


def test_negative_start_step_lengthens_the_ramp(tmp_path):
    frequency = model_frequency(tmp_path, {**KNOWN, "STEP_LOW": -10e-3}, 0)
    assert frequency == pytest.approx(1 / (2 * (0.62 / 1e5 + 200e-9)), rel=1e-6)


def test_sweep_matches_single_runs(tmp_path):
    swept = model_frequencies(tmp_path / "sweep", KNOWN, 126, 130)
    assert list(swept) == [126, 127, 128, 129, 130]
    for code in (126, 128, 130):
        assert swept[code] == pytest.approx(model_frequency(tmp_path / f"code_{code}", KNOWN, code), rel=1e-9)
    assert swept[128] > swept[127]


# Code 0 runs at 1e5 V/s and trips at 0.61 V. Code 255 is set 2 us into a ramp that started at
# 10 mV, so the ramp stands at 0.21 V and goes on at the slope and toward the trip of code 255.
def test_code_change_moves_the_slope_at_once(tmp_path):
    bench = tmp_path / "kadro_model_step_tb.sv"
    parameters = ", ".join(f".{name}({name})" for name in MODEL_PARAMETERS)
    declarations = ",\n".join(f"    parameter real {name} = 0.0 / 0.0" for name in MODEL_PARAMETERS)
    bench.write_text(f"""`timescale 1ns / 1ps
module kadro_model_step_tb #(
{declarations}
);
    logic VDDA = 1'b1;
    logic VSSA = 1'b0;
    logic en = 1'b0;
    logic [7:0] trim = 8'd0;
    logic osc;
    logic ref_ok;
    real swap_at;
    kadro_model #({parameters}) model (.*);
    initial begin
        #100 en = 1'b1;
        repeat (2) @(posedge osc);
        swap_at = $realtime;
        #2000 trim = 8'd255;
        @(negedge osc);
        $display("changed_half_s = %.12g", ($realtime - swap_at) * 1e-9);
        @(posedge osc);
        $display("next_half_s = %.12g", ($realtime - swap_at) * 1e-9);
        $finish;
    end
endmodule
""")
    figures = run_model(tmp_path, bench, [MODEL], KNOWN, "kadro_model_step_tb", ["changed_half_s", "next_half_s"])

    resistance = 1.2e6 - 255e3
    vgs1 = 0.6 + 0.05 * math.log(1.2e6 / resistance)
    slope = vgs1 / resistance / 5e-12
    delay = 160e-9 + (slope - 1.25e5) * (140e-9 - 160e-9) / (1.6e5 - 1.25e5)
    changed = 2e-6 + (0.61 + vgs1 - 0.6 - 0.21) / slope + delay
    assert figures["changed_half_s"] == pytest.approx(changed, rel=1e-6)
    assert figures["next_half_s"] - figures["changed_half_s"] == pytest.approx(expected_half(KNOWN, 255), rel=1e-6)


# parameters that cannot be judged
def test_missing_parameter_fails(tmp_path):
    parameters = {name: value for name, value in KNOWN.items() if name != "STEP_MID"}
    with pytest.raises(MeasureError, match="stopped on an error"):
        run_model(tmp_path, BENCH, [MODEL], {**parameters, "FIRST_CODE": 0, "LAST_CODE": 0}, TOP, ["model_freq_hz_0"])
    assert "STEP_MID = nan" in (tmp_path / f"{TOP}.log").read_text()


@pytest.mark.parametrize("changes, message", [
    ({"R_BIT3": -1000.0}, "R_BIT3 = -1000"),
    ({"R_BIT7": 1.1e6}, "R at code 255"),
    ({"SLOPE_MID": 1.7e5}, "do not increase"),
    ({"SLOPE_LOW": 1.1e5, "SLOPE_MID": 1.2e5, "DELAY_LOW": 100e-9, "DELAY_MID": 300e-9}, "detector delay at code 0"),
    ({"STEP_HIGH": 5.0}, "start step at code"),
])
def test_parameters_out_of_range_fail(tmp_path, changes, message):
    with pytest.raises(MeasureError, match="stopped on an error"):
        model_figures(tmp_path, 0, 0, **changes)
    assert message in (tmp_path / f"{TOP}.log").read_text()


def test_unknown_code_fails(tmp_path):
    with pytest.raises(MeasureError, match="stopped on an error"):
        run_model(tmp_path, BENCH, [MODEL], KNOWN, TOP, ["model_freq_hz_0"])
    assert "codes run from -1 to -1" in (tmp_path / f"{TOP}.log").read_text()


def test_unknown_trim_fails(tmp_path):
    bench = tmp_path / "kadro_model_x_tb.sv"
    parameters = ", ".join(f".{name}({value!r})" for name, value in KNOWN.items())
    bench.write_text(f"""`timescale 1ns / 1ps
module kadro_model_x_tb;
    logic en = 1'b0;
    logic osc;
    logic ref_ok;
    kadro_model #({parameters}) model (.VDDA(1'b1), .VSSA(1'b0), .en, .trim(8'b0000x000), .osc, .ref_ok);
    initial begin
        #100 en = 1'b1;
        #100000 $display("osc = %b", osc);
        $finish;
    end
endmodule
""")
    with pytest.raises(MeasureError, match="stopped on an error"):
        run_model(tmp_path, bench, [MODEL], {}, "kadro_model_x_tb", ["osc"])
    assert "trim is 0000x000" in (tmp_path / "kadro_model_x_tb.log").read_text()


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not compile"):
        model_figures(tmp_path, 0, 0, VTRIPP=0.6)


@pytest.mark.parametrize("first, last", [(-1, 3), (5, 4), (0, 256)])
def test_codes_out_of_range_are_refused(tmp_path, first, last):
    with pytest.raises(MeasureError, match="do not lie within"):
        model_frequencies(tmp_path, KNOWN, first, last)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.6", True, None])
def test_garbled_parameter_is_refused(value):
    with pytest.raises(MeasureError, match="not a finite number"):
        parameter_text("CRAMP", value)


def test_parameter_text():
    assert parameter_text("FIRST_CODE", 141) == "141"
    assert parameter_text("CRAMP", 5e-12) == "5e-12"


# nearest code
@pytest.mark.parametrize("frequencies, code", [
    ({150: 99.7e3, 151: 100.4e3}, 150),
    ({151: 100.4e3, 150: 99.7e3}, 150),
    ({150: 99.6e3, 151: 100.3e3}, 151),
    ({151: 100.3e3, 150: 99.6e3}, 151),
    ({20: 100.2e3, 21: 99.8e3}, 20),
    ({21: 99.8e3, 20: 100.2e3}, 20),
])
def test_nearest_code(frequencies, code):
    assert nearest_code(frequencies, 100e3) == code


def test_nearest_code_of_nothing_is_refused():
    with pytest.raises(MeasureError):
        nearest_code({}, 100e3)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="no line model_duty"):
        run_model(tmp_path, BENCH, [MODEL], {**KNOWN, "FIRST_CODE": 0, "LAST_CODE": 0}, TOP, ["model_duty"])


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
