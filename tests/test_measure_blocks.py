import re

import numpy as np
import pytest

from kadro.blocks import (
    CODES,
    charge_between,
    code_bits,
    default_trim_code,
    ladder_fit,
    ladder_points,
    ramp_figures,
    resistor_cell,
    running,
    running_trip,
    trim_register,
    trip_voltage,
)
from kadro.errors import MeasureError

VTRIP = 0.6
SUPPLY = 1.8


def sawtooth(slope, delay, step=0.0, halves=8, step_time=2e-9):
    """Two capacitors ramping in turn from step at each swap, osc swapping them delay after each trip."""
    half = (VTRIP - step) / slope + delay
    time = np.arange(0, halves * half, step_time)
    phase = np.floor(time / half).astype(int)
    since = time - phase * half
    ramp = np.maximum(step + slope * since, 0.0)
    osc = np.where(phase % 2 == 0, 0.0, SUPPLY)
    first = np.where(phase % 2 == 0, ramp, 0.0)
    second = np.where(phase % 2 == 1, ramp, 0.0)
    return time, first, second, osc


def ladder(drops, open_resistance=1.37e6, vgs1_open=0.62, swing=0.066):
    codes = np.arange(CODES)
    resistance = open_resistance - code_bits(codes) @ np.asarray(drops, dtype=float)
    return codes, resistance, vgs1_open + swing * np.log(open_resistance / resistance)


# unequal drops, each a little under its binary share, as closed switches leave them
DROPS = [2540.0 * 2 ** bit - 7.0 * (bit + 1) for bit in range(8)]


# trim codes
def test_code_bits_run_from_the_least_significant():
    assert code_bits(141).tolist() == [1, 0, 1, 1, 0, 0, 0, 1]
    assert code_bits(np.array([1, 128])).tolist() == [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]]


def test_trim_register_drives_each_bit():
    text = trim_register(141)
    levels = dict(re.findall(r"(?m)^vbit(\d) bit\d 0 \{vccd \* (\d)\}$", text))
    assert levels == {"0": "1", "1": "0", "2": "1", "3": "1", "4": "0", "5": "0", "6": "0", "7": "1"}
    assert len(re.findall(r"(?m)^xbit\d bit(\d) 0 0 vdig vdig trim\1 sky130_fd_sc_hd__buf_1$", text)) == 8


def test_default_code_from_the_register(tmp_path):
    register = tmp_path / "trim_register.inc"
    register.write_text("* register\n.param trim_code=141\n.subckt trim_register VCCD VSS\n.ends trim_register\n")
    assert default_trim_code(register) == 141


def test_default_code_of_the_project():
    assert 0 < default_trim_code() < CODES - 1


@pytest.mark.parametrize("text", [
    "* no code\n",
    ".param trim_code=141\n.param trim_code=142\n",
    ".param trim_code=256\n",
    ".param trim_code=14l\n",
    ".param trim_code=-3\n",
])
def test_default_code_that_cannot_be_read_is_refused(tmp_path, text):
    register = tmp_path / "trim_register.inc"
    register.write_text(text)
    with pytest.raises(MeasureError):
        default_trim_code(register)


def test_missing_register_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        default_trim_code(tmp_path / "trim_register.inc")


def test_resistor_comes_from_the_netlist_when_it_has_one(tmp_path):
    with_resistor = tmp_path / "with.spice"
    with_resistor.write_text(".subckt kadro_res VSS vn trim0\n.ends kadro_res\n")
    without = tmp_path / "without.spice"
    without.write_text(".subckt kadro_ref VDD VSS\n.ends kadro_ref\n")
    assert resistor_cell(with_resistor) == ""
    assert resistor_cell(without).endswith("cells/kadro_res.spice")


# detector trip
def test_trip_at_the_step():
    vin = np.linspace(0.2, 1.2, 1001)
    trip = SUPPLY / (1 + np.exp(-(vin - 0.642) / 0.004))
    assert trip_voltage(vin, trip, SUPPLY / 2) == pytest.approx(0.642, abs=2e-4)


@pytest.mark.parametrize("case", ["starts_high", "never", "falling_sweep"])
def test_trip_that_cannot_be_placed_is_refused(case):
    vin = np.linspace(0.2, 1.2, 1001)
    trip = SUPPLY / (1 + np.exp(-(vin - 0.642) / 0.004))
    if case == "starts_high":
        trip = SUPPLY - trip
    elif case == "never":
        trip = trip * 0.2
    else:
        vin = vin[::-1]
    with pytest.raises(MeasureError):
        trip_voltage(vin, trip, SUPPLY / 2)


# running reference
def test_running_needs_n2_saturated_and_ref_ok():
    vn = np.array([0.64, 0.64, 0.64, 0.55])
    vbp = np.array([1.09, 0.70, 1.09, 0.553])
    ref_ok = np.array([1.8, 1.8, 0.3, 1.8])
    assert running(vn, vbp, ref_ok, SUPPLY).tolist() == [True, False, False, False]


def test_trip_skips_points_where_the_reference_is_latched():
    vin = np.linspace(0.52, 0.76, 241)
    trip = SUPPLY / (1 + np.exp(-(vin - 0.642) / 0.004))
    runs = np.ones_like(vin, dtype=bool)
    trip[20], runs[20] = SUPPLY, False
    assert trip_voltage(vin, trip, SUPPLY / 2) == pytest.approx(0.54, abs=1e-3)
    assert running_trip(vin, trip, runs, SUPPLY / 2) == pytest.approx(0.642, abs=2e-4)


def test_trip_beside_a_latched_point_is_refused():
    vin = np.linspace(0.52, 0.76, 241)
    trip = SUPPLY / (1 + np.exp(-(vin - 0.642) / 0.004))
    runs = np.ones_like(vin, dtype=bool)
    runs[122] = False
    with pytest.raises(MeasureError, match="beside the detector's trip"):
        running_trip(vin, trip, runs, SUPPLY / 2)


def sweeps(latched_up, latched_down):
    codes, resistance, vgs1 = ladder(DROPS)
    up = {"code": codes.astype(float), "resistance": resistance.copy(), "vn": vgs1.copy(), "runs": np.ones(CODES, bool)}
    down = {"code": -codes[::-1].astype(float), "resistance": resistance[::-1].copy(), "vn": vgs1[::-1].copy(),
            "runs": np.ones(CODES, bool)}
    for sweep, code, index in ((up, latched_up, latched_up), (down, latched_down, CODES - 1 - latched_down)):
        sweep["vn"][index], sweep["runs"][index] = 0.55, False
    return (up, down), vgs1


@pytest.mark.parametrize("order", [1, -1])
def test_ladder_takes_each_code_where_the_reference_runs(order):
    (up, down), vgs1 = sweeps(248, 224)
    resistance, vn = ladder_points((up, down)[::order])
    assert vn == pytest.approx(vgs1, abs=1e-12)
    assert resistance == pytest.approx(ladder(DROPS)[1], abs=1e-6)


def test_ladder_latched_in_every_sweep_is_refused():
    (up, down), _ = sweeps(248, 248)
    with pytest.raises(MeasureError, match="code 248"):
        ladder_points((up, down))


def test_ladder_sweep_short_of_a_code_is_refused():
    (up, down), _ = sweeps(248, 224)
    up = {name: values[:-1] for name, values in up.items()}
    with pytest.raises(MeasureError, match="255 points"):
        ladder_points((up, down))


# ladder
def test_ladder_fit_gives_each_drop_and_the_law():
    fit = ladder_fit(*ladder(DROPS))
    assert fit.open_resistance == pytest.approx(1.37e6, abs=1e-3)
    assert fit.drops == pytest.approx(DROPS, abs=1e-3)
    assert fit.vgs1_open == pytest.approx(0.62, abs=1e-9)
    assert fit.vgs1_swing == pytest.approx(0.066, abs=1e-9)
    assert fit.resistance(141) == pytest.approx(1.37e6 - DROPS[0] - DROPS[2] - DROPS[3] - DROPS[7], abs=1e-3)
    assert fit.vgs1(255) > fit.vgs1(0)


def test_ladder_fit_keeps_the_bit_order():
    swapped = [DROPS[7], *DROPS[1:7], DROPS[0]]
    fit = ladder_fit(*ladder(swapped))
    assert fit.drops[0] == pytest.approx(DROPS[7], abs=1e-3)
    assert fit.drops[7] == pytest.approx(DROPS[0], abs=1e-3)


def test_ladder_fit_keeps_the_sign_of_the_swing():
    fit = ladder_fit(*ladder(DROPS, swing=-0.02))
    assert fit.vgs1_swing == pytest.approx(-0.02, abs=1e-9)


def test_ladder_off_its_fit_is_refused():
    codes, resistance, vgs1 = ladder(DROPS)
    resistance[100] += 0.2 * DROPS[0]
    with pytest.raises(MeasureError, match="misses R"):
        ladder_fit(codes, resistance, vgs1)


def test_vgs1_off_its_law_is_refused():
    codes, resistance, vgs1 = ladder(DROPS)
    vgs1[200] += 10e-3
    with pytest.raises(MeasureError, match="log law"):
        ladder_fit(codes, resistance, vgs1)


def test_switch_that_raises_r_is_refused():
    with pytest.raises(MeasureError, match="bit 4"):
        ladder_fit(*ladder([*DROPS[:4], -DROPS[4], *DROPS[5:]]))


@pytest.mark.parametrize("case", ["short", "order", "negative"])
def test_ladder_that_cannot_be_judged_is_refused(case):
    codes, resistance, vgs1 = ladder(DROPS)
    if case == "short":
        codes, resistance, vgs1 = codes[:255], resistance[:255], vgs1[:255]
    elif case == "order":
        codes = codes[::-1]
    else:
        resistance[7] = -resistance[7]
    with pytest.raises(MeasureError):
        ladder_fit(codes, resistance, vgs1)


# ramps
def test_charge_between_known_limits():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    current = np.array([1e-6, 1e-6, 3e-6, 3e-6])
    assert charge_between(time, current, 0.5e-6, 2.5e-6) == pytest.approx(0.5e-12 + 2e-12 + 1.5e-12)


@pytest.mark.parametrize("step", [12e-3, -4e-3])
def test_ramp_gives_capacitance_current_slope_step_and_delay(step):
    slope, delay, current = 0.13e6, 340e-9, 0.64e-6
    time, first, _, osc = sawtooth(slope, delay, step)
    figures = ramp_figures(time, first, osc, np.full_like(time, current), VTRIP, SUPPLY / 2, "rise", settle=1e-6)
    assert figures.capacitance == pytest.approx(current / slope, rel=1e-3)
    assert figures.current == pytest.approx(current, rel=1e-6)
    assert figures.slope == pytest.approx(slope, rel=1e-3)
    assert figures.step == pytest.approx(step, abs=0.3e-3)
    assert figures.delay == pytest.approx(delay, abs=3e-9)
    assert figures.ramps >= 2


def test_ramp_judged_against_the_wrong_edge_is_refused():
    slope, delay = 0.13e6, 340e-9
    time, _, second, osc = sawtooth(slope, delay, 12e-3)
    current = np.full_like(time, 0.64e-6)
    right = ramp_figures(time, second, osc, current, VTRIP, SUPPLY / 2, "fall", settle=1e-6)
    assert right.delay == pytest.approx(delay, abs=3e-9)
    assert right.step == pytest.approx(12e-3, abs=0.3e-3)
    with pytest.raises(MeasureError, match="before it trips"):
        ramp_figures(time, second, osc, current, VTRIP, SUPPLY / 2, "rise", settle=1e-6)


def test_oscillator_that_stops_is_refused():
    time, first, _, osc = sawtooth(0.13e6, 340e-9, halves=12)
    held = time > time[-1] / 2
    osc = np.where(held, 0.0, osc)
    first = np.where(held, 0.13e6 * (time - time[-1] / 2) % 0.7, first)
    with pytest.raises(MeasureError, match="stopped"):
        ramp_figures(time, first, osc, np.full_like(time, 0.64e-6), VTRIP, SUPPLY / 2, "rise", settle=1e-6)


def test_short_record_is_refused():
    time, first, _, osc = sawtooth(0.13e6, 340e-9, halves=3)
    with pytest.raises(MeasureError, match="fewer than 2"):
        ramp_figures(time, first, osc, np.full_like(time, 0.64e-6), VTRIP, SUPPLY / 2, "rise", settle=1e-6)


def test_ramp_without_charge_current_is_refused():
    time, first, _, osc = sawtooth(0.13e6, 340e-9)
    with pytest.raises(MeasureError, match="charge current"):
        ramp_figures(time, first, osc, np.full_like(time, -0.64e-6), VTRIP, SUPPLY / 2, "rise", settle=1e-6)


def test_unknown_edge_is_refused():
    time, first, _, osc = sawtooth(0.13e6, 340e-9)
    with pytest.raises(MeasureError):
        ramp_figures(time, first, osc, np.full_like(time, 0.64e-6), VTRIP, SUPPLY / 2, "up", settle=1e-6)
