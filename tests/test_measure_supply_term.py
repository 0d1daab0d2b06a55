import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kadro import MeasureError
from kadro.blocks import oscillator_deck
from kadro.supply_term import SHARE_FLOOR, SupplyPoint, dc_deck, ramp_deck, shares, supply_terms
from measure_waves import case

ROOT = Path(__file__).resolve().parents[1]

# 4.8 us on the ramp and 0.3 us of delay each half period
LOW = SupplyPoint(supply=1.62, vgs1=0.6, iref=600e-9, mirror=1.0, vtrip=0.6, capacitance=4.8e-12, step=0.0,
                  delay=300e-9, loop_frequency=1 / 10.2e-6)


def high(**changes):
    return dataclasses.replace(LOW, supply=1.98, **changes)


def loop_of(point):
    return dataclasses.replace(point, loop_frequency=1 / (2 * point.half))


def test_half_period_from_the_terms():
    assert LOW.ramp == pytest.approx(4.8e-6, rel=1e-12)
    assert LOW.half == pytest.approx(5.1e-6, rel=1e-12)


def test_more_iref_shortens_the_period():
    terms, loop = supply_terms(LOW, loop_of(high(iref=606e-9)))
    assert terms["iref"] == pytest.approx(-100 * 4.8 / 5.1 * np.log(1.01), rel=0.01)
    assert terms["iref"] < 0 and loop < 0
    assert abs(terms["rest"]) < 0.01 * abs(loop)
    assert all(terms[name] == 0 for name in ("mirror", "vtrip", "step", "delay"))


def test_later_trip_and_longer_delay_lengthen_the_period():
    terms, loop = supply_terms(LOW, loop_of(high(vtrip=0.606, delay=310e-9)))
    assert terms["vtrip"] == pytest.approx(100 * 4.8 / 5.1 * 0.01, rel=0.01)
    assert terms["delay"] == pytest.approx(100 * 10 / 5105, rel=0.01)
    assert loop == pytest.approx(terms["vtrip"] + terms["delay"], rel=0.01)


def test_smaller_start_step_lengthens_the_period():
    terms, loop = supply_terms(dataclasses.replace(LOW, step=0.012), high(step=0.006))
    assert terms["step"] == pytest.approx(100 * 4.8 / 5.1 * 0.006 / 0.591, rel=0.01)
    assert terms["step"] > 0


def test_mirror_ratio_is_its_own_term():
    terms, _ = supply_terms(LOW, high(mirror=1.005))
    assert terms["mirror"] == pytest.approx(-100 * 4.8 / 5.1 * np.log(1.005), rel=0.01)
    assert terms["iref"] == 0


def test_the_rest_is_the_loop_beyond_the_terms():
    # the loop runs 1% slower at 1.98 V, with no block figure changed
    terms, loop = supply_terms(LOW, high(loop_frequency=LOW.loop_frequency / 1.01))
    assert loop == pytest.approx(100 * np.log(1.01), rel=1e-9)
    assert terms["rest"] == pytest.approx(loop, rel=1e-9)


def test_supplies_in_the_wrong_order_are_refused():
    with pytest.raises(MeasureError, match="not low then high"):
        supply_terms(high(), LOW)


@pytest.mark.parametrize("bad", [{"delay": 0.0}, {"delay": -1e-9}, {"iref": 0.0}, {"mirror": float("nan")},
                                 {"capacitance": -1e-12}, {"step": 0.6}, {"loop_frequency": 0.0}])
def test_figures_that_make_no_half_period_are_refused(bad):
    with pytest.raises(MeasureError):
        supply_terms(LOW, high(**bad))
    with pytest.raises(MeasureError):
        supply_terms(dataclasses.replace(LOW, **bad), high())


def test_shares_of_the_loop():
    terms = {"iref": -0.2, "mirror": -0.05, "vtrip": -0.05, "step": 1.1, "delay": 0.3, "rest": -0.1}
    found = shares(terms, 1.0)
    assert found["step"] == pytest.approx(110) and found["iref"] == pytest.approx(-20)
    assert sum(found.values()) == pytest.approx(100)


def test_no_shares_of_a_loop_that_barely_changes():
    terms = {"iref": -0.2, "mirror": 0, "vtrip": 0, "step": 0, "delay": 0.2, "rest": 0}
    assert shares(terms, SHARE_FLOOR / 2) is None
    assert shares(terms, -SHARE_FLOOR * 2) is not None


def test_shares_need_every_term():
    with pytest.raises(MeasureError, match="delay"):
        shares({"iref": 0.1, "mirror": 0, "vtrip": 0, "step": 0, "rest": 0}, 1.0)


def test_decks_run_at_their_own_supply(case):
    netlist = case / "cells.spice"
    netlist.write_text(".subckt kadro_res VSS vn trim0\n.ends kadro_res\n")
    dc = dc_deck("header.spice", netlist, 142, 1.62, "trip.txt")
    assert re.search(r"(?m)^vsupply vdd 0 1\.62$", dc) and re.search(r"(?m)^ven en 0 1\.62$", dc)
    assert re.search(r"(?m)^vramp1 ramp1 0 0\.3$", dc)
    # code 142: bits 1, 2, 3 and 7 high
    levels = dict(re.findall(r"(?m)^vtrim(\d) trim\d 0 (\S+)$", dc))
    assert levels == {"0": "0", "1": "1.62", "2": "1.62", "3": "1.62", "4": "0", "5": "0", "6": "0", "7": "1.62"}
    ramp = ramp_deck("header.spice", netlist, 142, 1.98, 6.5e-7, 30e-6, "ramps.txt")
    assert re.search(r"(?m)^vsupply vdd 0 1\.98$", ramp) and re.search(r"(?m)^icharge vdd feed 6\.5e-07$", ramp)
    assert re.search(r"(?m)^tran 2n 30u 0 2n$", ramp)


# the record

CONFIG = """
[[corner]]
name = "slow"
[[corner]]
name = "fast"
[[bench]]
name = "supply_term"
"""


def command_log(loop=1.0069, code=142, drop=None):
    figures = {"trim_default": code, "loop_change_pct": loop}
    for place, supply in (("1v62", 1.62), ("1v98", 1.98)):
        figures.update({f"freq_{place}_khz": 123.5 - (supply - 1.62), f"vgs1_{place}_mv": 597.2,
                        f"iref_{place}_na": 653.6, f"mirror_{place}": 1.0037, f"vtrip_{place}_mv": 595.7,
                        f"cramp_{place}_pf": 4.276, f"step_{place}_mv": 12.94 if supply < 1.8 else 5.88,
                        f"delay_{place}_ns": 257.5, f"half_{place}_us": 4.056})
    figures.update({"iref_term_pct": -0.21, "mirror_term_pct": -0.063, "vtrip_term_pct": -0.047,
                    "step_term_pct": 1.13, "delay_term_pct": 0.309, "rest_term_pct": loop - 1.129})
    figures.pop(drop, None)
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def record(folder, logs, verdict="SIGNOFF PASS supply_term: 1 passed\n"):
    (folder / "sweep.toml").write_text(CONFIG)
    for corner, text in logs.items():
        (folder / "run" / "spec" / "supply_term" / corner).mkdir(parents=True)
        (folder / "run" / "spec" / "supply_term" / corner / "command.log").write_text(text)
    if verdict is not None:
        (folder / "run.log").write_text(verdict)
    return subprocess.run([sys.executable, str(ROOT / "sweeps/supply_term_record.py"), str(folder / "sweep.toml"),
                           str(folder / "run"), str(folder / "run.log"), str(folder / "out.rst"),
                           "--command", "make supply-term"], capture_output=True, text=True, timeout=60)


def test_record_gives_terms_and_shares(case):
    result = record(case, {"slow": command_log(), "fast": command_log(loop=0.05)})
    assert result.returncode == 0, result.stderr
    text = (case / "out.rst").read_text()
    assert "``make supply-term``" in text and "``SIGNOFF PASS supply_term: 1 passed``" in text
    assert "at the default code 142." in text
    # the slow corner's start step: 12.94 and 5.88 mV, 1.130% of the period and 112% of the 1.0069% change
    assert "   * - Start step, ideal charge current\n     - mV\n     - 12.94\n     - 5.88\n     - 1.130\n     - 112\n" in text
    assert "   * - Loop\n     - \n     - \n     - \n     - 1.007\n     - 100\n" in text
    # the fast corner changes too little for shares
    assert "   * - Loop\n     - \n     - \n     - \n     - 0.050\n     - \n" in text
    assert "   * - Start step\n     - 1.130\n     - 1.130\n" in text


@pytest.mark.parametrize("logs, verdict, words", [
    ({"slow": command_log()}, "SIGNOFF PASS\n", "no such file"),
    ({"slow": command_log(), "fast": command_log(drop="delay_1v98_ns")}, "SIGNOFF PASS\n", "delay_1v98_ns"),
    ({"slow": command_log(), "fast": command_log().replace("= 0.309", "= nan")}, "SIGNOFF PASS\n", "delay_term_pct"),
    ({"slow": command_log(), "fast": command_log(code=141)}, "SIGNOFF PASS\n", "codes"),
    ({"slow": command_log(), "fast": command_log()}, None, "verdict is unknown"),
    ({"slow": command_log(), "fast": command_log()}, "Traceback\n", "no verdict"),
])
def test_record_refuses_what_it_cannot_read(case, logs, verdict, words):
    result = record(case, logs, verdict)
    assert result.returncode == 1
    assert words in result.stderr
    assert not (case / "out.rst").exists()


def test_oscillator_deck_at_its_own_supply():
    text = oscillator_deck("header.spice", "cells.spice", 81e-6, 142, "loop.txt", supply=1.62)
    assert re.search(r"(?m)^vdda vdda 0 1\.62$", text) and re.search(r"(?m)^vdig vdig 0 1\.62$", text)
    assert re.search(r"(?m)^ven en_b 0 pwl\(0 1\.62 1u 1\.62 1\.001u 0\)$", text)
    assert re.search(r"(?m)^vbit1 bit1 0 \{1\.62 \* 1\}$", text) and re.search(r"(?m)^vbit0 bit0 0 \{1\.62 \* 0\}$", text)
    assert "alter" not in text and "{vdd}" not in text and "vccd" not in text
    assert re.search(r"(?m)^tran 20n 81u 0 20n$", text)
    corner = oscillator_deck("header.spice", "cells.spice", 81e-6, 142, "loop.txt", step=2e-9)
    assert re.search(r"(?m)^vdda vdda 0 \{vdd\}$", corner) and re.search(r"(?m)^vbit1 bit1 0 \{vccd \* 1\}$", corner)
    assert re.search(r"(?m)^tran 2n 81u 0 2n$", corner)
