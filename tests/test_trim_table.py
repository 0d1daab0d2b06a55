import importlib.util
import json
from pathlib import Path

import pytest

from kadro import MeasureError, tracking

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("trim_table", ROOT / "sweeps/trim_table.py")
trim_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_table)

LINEAR = tracking.load(ROOT / "tests/cases/tracking/linear.toml")


def runs(folder, entries, quarters=600):
    path = folder / "trim.json"
    path.write_text(json.dumps({"quarters": quarters, "code27": quarters / 4, "runs": entries}))
    return path


def full(tracked_error, fixed_error):
    """Every run that the table needs with code27 150, the linear drift moving it to 138 at -40 C and 160 at 85 C."""
    entries = []
    for temperature, code in ((-40, 138), (27, 150), (85, 160)):
        for supply in (1.62, 1.8, 1.98):
            entries.append([temperature, supply, code, 100e3 * (1 + tracked_error[(temperature, supply)] / 100)])
            if code != 150:
                entries.append([temperature, supply, 150, 100e3 * (1 + fixed_error[(temperature, supply)] / 100)])
    return entries


def test_worst_over_supply_with_its_sign(tmp_path):
    tracked = {(t, v): 0.1 for t in (-40, 27, 85) for v in (1.62, 1.8, 1.98)}
    fixed = {(t, v): 2.0 if t < 0 else -2.5 for t in (-40, 85) for v in (1.62, 1.8, 1.98)}
    # a larger negative error at 1.62 V, then a larger positive one at 1.98 V
    tracked[(-40, 1.62)] = -0.4
    tracked[(85, 1.98)] = 0.6
    fixed[(85, 1.62)] = -2.7
    code27, rows = trim_table.corner_errors(runs(tmp_path, full(tracked, fixed)), LINEAR)
    assert code27 == 150
    assert [row[1] for row in rows] == [138, 150, 160]
    assert rows[0][2] == pytest.approx(-0.4)
    assert rows[2][2] == pytest.approx(0.6)
    assert rows[2][3] == pytest.approx(-2.7)
    assert rows[1][2] == rows[1][3] == pytest.approx(0.1)


def test_missing_run_refused(tmp_path):
    tracked = {(t, v): 0.1 for t in (-40, 27, 85) for v in (1.62, 1.8, 1.98)}
    fixed = {(t, v): 2.0 for t in (-40, 85) for v in (1.62, 1.8, 1.98)}
    entries = [entry for entry in full(tracked, fixed) if entry[:3] != [85, 1.98, 160]]
    with pytest.raises(MeasureError, match="no run at 85 C, 1.98 V with code 160"):
        trim_table.corner_errors(runs(tmp_path, entries), LINEAR)
    (tmp_path / "trim.json").write_text("{")
    with pytest.raises(MeasureError, match="cannot be read"):
        trim_table.corner_errors(tmp_path / "trim.json", LINEAR)
