import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """
[[corner]]
name = "slow"
[[corner]]
name = "fast"
[[spec]]
name = "freq"
figure = "osc.freq_khz"
min = 75
max = 125
unit = "kHz"
[[spec]]
name = "duty"
figure = "osc.duty_pct"
min = 40
max = 60
unit = "%"
samples = 3
corners = ["slow", "fast"]
"""

VALUES = """row,where,value,unit,netlist
freq,slow,72.5,kHz,schematic
freq,fast,124,kHz,schematic
duty,slow sample 1,50,%,schematic
duty,slow sample 2,61,%,schematic
duty,slow sample 3,46,%,schematic
"""


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency | at least 75, at most 125 | 72.5 | kHz | slow | 72.5 | 124 | missed on the schematic |
"""


def record(folder, values=VALUES, log="row freq missed\nSIGNOFF FAIL\n", status=TABLE):
    if not (folder / "sweep.toml").exists():
        (folder / "sweep.toml").write_text(CONFIG)
    if values is not None:
        (folder / "run" / "spec").mkdir(parents=True)
        (folder / "run" / "spec" / "values.csv").write_text(values)
        if status is not None:
            (folder / "run" / "spec" / "table.md").write_text(status)
    if log is not None:
        (folder / "run.log").write_text(log)
    return subprocess.run([sys.executable, str(ROOT / "sweeps/record.py"), str(folder / "sweep.toml"), str(folder / "run"),
                           str(folder / "run.log"), str(folder / "out.rst"), "--command", "make sweep"],
                          capture_output=True, text=True, timeout=60)


def test_figures_and_signoff_status_are_written(tmp_path):
    result = record(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.rst").read_text()
    assert "``SIGNOFF FAIL``" in text and "``make sweep``" in text and "every cell from its schematic" in text
    assert "   * - Frequency\n     - at least 75, at most 125\n     - 72.5\n" in text
    assert "     - missed on the schematic\n" in text
    assert "   * - slow\n     - 72.5\n" in text and "   * - fast\n     - 124\n" in text
    # the duty samples: least 46, mean 52.33, greatest 61, sample sigma 7.77; the fast corner has none
    assert "   * - duty\n     - slow\n     - 3\n     - 46\n     - 52.33\n     - 61\n     - 7.77\n" in text
    assert "   * - duty\n     - fast\n     - 0\n     - no figure\n" in text


@pytest.mark.parametrize("values, log, words", [
    (None, "SIGNOFF FAIL\n", "no such file"),
    (VALUES.replace("72.5", "abc"), "SIGNOFF FAIL\n", "line 2 holds 'abc'"),
    (VALUES.replace("row,where", "row,place"), "SIGNOFF FAIL\n", "columns"),
    (VALUES, None, "verdict is unknown"),
    (VALUES, "Traceback\n", "no verdict"),
])
def test_unreadable_runs_are_refused(tmp_path, values, log, words):
    result = record(tmp_path, values, log)
    assert result.returncode != 0
    assert words in result.stderr
    assert not (tmp_path / "out.rst").exists()


@pytest.mark.parametrize("status, words", [(None, "left no status"), ("| Row | Limit |\n", "not a table of rows")])
def test_missing_or_garbled_status_is_refused(tmp_path, status, words):
    result = record(tmp_path, status=status)
    assert result.returncode != 0
    assert words in result.stderr
    assert not (tmp_path / "out.rst").exists()


def test_swept_conditions_get_a_line_each(tmp_path):
    values = VALUES + "freq,fast sag_v=1.2,99,kHz,schematic\nfreq,fast sag_v=0.8,60,kHz,schematic\n"
    values = values.replace("freq,fast,124,kHz,schematic\n", "")
    result = record(tmp_path, values)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.rst").read_text()
    assert "   * - fast sag_v=1.2\n     - 99\n" in text
    assert "   * - fast sag_v=0.8\n     - 60\n" in text
    assert "   * - slow\n     - 72.5\n" in text


def test_corners_outside_a_row_are_not_run(tmp_path):
    config = CONFIG.replace('unit = "kHz"\n', 'unit = "kHz"\ncorners = ["slow"]\n', 1)
    (tmp_path / "sweep.toml").write_text(config)
    result = record(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.rst").read_text()
    assert "   * - fast\n" not in text.split("Bench ``osc``")[1].split("Samples")[0]


def test_sampled_row_without_corners_runs_at_typical(tmp_path):
    config = CONFIG.replace('name = "fast"\n', 'name = "fast"\nprocess = "tt"\n').replace('corners = ["slow", "fast"]\n', "")
    (tmp_path / "sweep.toml").write_text(config)
    values = VALUES + "duty,fast sample 1,52,%,schematic\n"
    result = record(tmp_path, values)
    assert result.returncode == 0, result.stderr
    samples = (tmp_path / "out.rst").read_text().split("Samples")[1]
    assert "   * - duty\n     - fast\n     - 1\n     - 52\n" in samples
    assert "     - slow\n" not in samples


def test_drawn_cells_are_named(tmp_path):
    (tmp_path / "sweep.toml").write_text(CONFIG + '[[cell]]\nname = "kadro_core"\nlayout = "core.gds"\n')
    result = record(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "with kadro_core extracted from its layout, every other cell from its schematic" in (tmp_path / "out.rst").read_text()
