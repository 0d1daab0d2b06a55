import json
import subprocess
import sys
import tomllib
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


def run_with_note(folder, note):
    (folder / "sweep.toml").write_text(CONFIG)
    (folder / "run" / "spec").mkdir(parents=True)
    (folder / "run" / "spec" / "values.csv").write_text(VALUES)
    (folder / "run" / "spec" / "table.md").write_text(TABLE)
    (folder / "run.log").write_text("SIGNOFF FAIL\n")
    return subprocess.run([sys.executable, str(ROOT / "sweeps/record.py"), str(folder / "sweep.toml"), str(folder / "run"),
                           str(folder / "run.log"), str(folder / "out.rst"), "--note", note],
                          capture_output=True, text=True, timeout=60)


def test_note_follows_the_first_line(tmp_path):
    result = run_with_note(tmp_path, "Made on the first ladder.")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.rst").read_text().split("\n")
    assert lines[2].startswith("Made by ``make``") and lines[4] == "Made on the first ladder."


@pytest.mark.parametrize("note", ["", "two\nlines"])
def test_empty_or_broken_note_is_refused(tmp_path, note):
    result = run_with_note(tmp_path, note)
    assert result.returncode != 0 and "one line" in result.stderr
    assert not (tmp_path / "out.rst").exists()


ENUMERATION = """
[[corner]]
name = "tt_typ"
process = "tt"
[[corner]]
name = "ss_cold"
process = "ss"
[[corner]]
name = "ff_hot"
process = "ff"
[[spec]]
name = "freq_typ"
figure = "osc.freq_khz"
min = 95
max = 105
unit = "kHz"
about = "Frequency at typical"
corners = ["tt_typ"]
[[spec]]
name = "freq"
figure = "osc.freq_khz"
min = 75
max = 125
unit = "kHz"
about = "Frequency"
[[spec]]
name = "idd_pd"
figure = "pd.idd_na"
max = 100
unit = "nA"
about = "Power-down current"
corners = ["tt_typ", "ff_hot"]
"""

ENUMERATION_VALUES = """row,where,value,unit,netlist
freq_typ,tt_typ,98,kHz,schematic
freq,tt_typ,98,kHz,schematic
freq,ss_cold,72.5,kHz,schematic
freq,ff_hot,126.25,kHz,schematic
idd_pd,tt_typ,0.2,nA,schematic
idd_pd,ff_hot,23,nA,schematic
"""

ENUMERATION_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at typical | at least 95, at most 105 | 98 | kHz | tt_typ | 98 | 98 | met on the schematic |
| Frequency | at least 75, at most 125 | 72.5 | kHz | ss_cold | 72.5 | 126.25 | missed on the schematic |
| Power-down current | at most 100 | 23 | nA | ff_hot | 0.2 | 23 | met on the schematic |
"""


ENUMERATION_REPORT = {"checks": {"spec": {"items": [
    {"name": "freq_typ", "status": "pass", "text": "98 kHz (at least 95, at most 105) at tt_typ"},
    {"name": "freq", "status": "fail", "text": "72.5 kHz (at least 75, at most 125) at ss_cold; 3 values from 72.5 to 126.25, 2 outside"},
    {"name": "idd_pd", "status": "pass", "text": "23 nA (at most 100) at ff_hot; 2 values from 0.2 to 23"},
]}}}


def enumerate_record(folder, values=ENUMERATION_VALUES, status=ENUMERATION_TABLE, typical="tt_typ", report=ENUMERATION_REPORT):
    if not (folder / "sweep.toml").exists():
        (folder / "sweep.toml").write_text(ENUMERATION)
    (folder / "run" / "spec").mkdir(parents=True)
    (folder / "run" / "spec" / "values.csv").write_text(values)
    (folder / "run" / "spec" / "table.md").write_text(status)
    if report is not None:
        (folder / "run" / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    (folder / "run.log").write_text("SIGNOFF FAIL\n")
    return subprocess.run([sys.executable, str(ROOT / "sweeps/record.py"), str(folder / "sweep.toml"), str(folder / "run"),
                           str(folder / "run.log"), str(folder / "out.rst"), "--command", "make enumeration",
                           "--typical", typical], capture_output=True, text=True, timeout=60)


def extremes(text):
    return text.split("Minimum, typical")[1].split("Each row as signoff reported it")[0]


def test_extremes_and_signoff_words_are_written(tmp_path):
    result = enumerate_record(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.rst").read_text()
    assert ("   * - ``osc.freq_khz``\n     - kHz\n     - 3\n     - 72.5\n     - ss_cold\n     - 98\n"
            "     - 126.2\n     - ff_hot\n") in extremes(text)
    assert "   * - ``pd.idd_na``\n     - nA\n     - 2\n     - 0.2\n     - tt_typ\n     - 0.2\n     - 23\n     - ff_hot\n" in text
    words = text.split("Each row as signoff reported it")[1].split("Bench ``osc``")[0]
    assert "   * - freq\n     - 72.5 kHz (at least 75, at most 125) at ss_cold; 3 values from 72.5 to 126.25, 2 outside\n" in words


def test_extremes_follow_the_values_in_either_order(tmp_path):
    swapped = ENUMERATION_VALUES.replace("ss_cold,72.5,", "ss_cold,126.25,").replace("ff_hot,126.25,", "ff_hot,72.5,")
    result = enumerate_record(tmp_path, swapped)
    assert result.returncode == 0, result.stderr
    assert "     - 72.5\n     - ff_hot\n     - 98\n     - 126.2\n     - ss_cold\n" in extremes((tmp_path / "out.rst").read_text())


def test_a_tie_names_the_first_corner(tmp_path):
    tied = ENUMERATION_VALUES.replace("ss_cold,72.5", "ss_cold,98").replace("ff_hot,126.25", "ff_hot,99")
    status = ENUMERATION_TABLE.replace("missed on the schematic", "met on the schematic")
    result = enumerate_record(tmp_path, tied, status)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.rst").read_text()
    assert "     - 98\n     - tt_typ\n     - 98\n     - 99\n     - ff_hot\n" in extremes(text)


def test_a_constant_figure_names_every_corner(tmp_path):
    flat = ENUMERATION_VALUES.replace("ss_cold,72.5", "ss_cold,98").replace("ff_hot,126.25", "ff_hot,98")
    status = ENUMERATION_TABLE.replace("missed on the schematic", "met on the schematic")
    result = enumerate_record(tmp_path, flat, status)
    assert result.returncode == 0, result.stderr
    assert "     - 98\n     - every corner\n     - 98\n     - 98\n     - every corner\n" in extremes(
        (tmp_path / "out.rst").read_text())


@pytest.mark.parametrize("values, status, typical, words", [
    (ENUMERATION_VALUES.replace("freq,ff_hot,126.25,kHz,schematic\n", ""), ENUMERATION_TABLE, "tt_typ",
     "row freq: no figure at ff_hot"),
    (ENUMERATION_VALUES.replace("idd_pd,tt_typ,0.2,nA,schematic\n", ""), ENUMERATION_TABLE, "tt_typ",
     "row idd_pd: no figure at tt_typ"),
    (ENUMERATION_VALUES.replace("freq_typ,tt_typ,98,", "freq_typ,tt_typ,99,"), ENUMERATION_TABLE, "tt_typ",
     "rows give 99 and 98"),
    (ENUMERATION_VALUES, ENUMERATION_TABLE, "tt", "typical corner tt is not among"),
])
def test_incomplete_or_inconsistent_enumerations_are_refused(tmp_path, values, status, typical, words):
    result = enumerate_record(tmp_path, values, status, typical)
    assert result.returncode != 0
    assert words in result.stderr
    assert not (tmp_path / "out.rst").exists()


@pytest.mark.parametrize("report, words", [
    (None, "no such file, so the run left no report"),
    ("{not json", "no spec items"),
    ({"checks": {}}, "no spec items"),
    ({"checks": {"spec": {"items": ENUMERATION_REPORT["checks"]["spec"]["items"][:2]}}}, "no item for the rows idd_pd"),
])
def test_missing_or_garbled_report_is_refused(tmp_path, report, words):
    result = enumerate_record(tmp_path, report=report)
    assert result.returncode != 0
    assert words in result.stderr
    assert not (tmp_path / "out.rst").exists()


def test_figures_off_the_typical_corner_are_refused(tmp_path):
    (tmp_path / "sweep.toml").write_text(ENUMERATION.replace('corners = ["tt_typ", "ff_hot"]', 'corners = ["ff_hot"]'))
    values = ENUMERATION_VALUES.replace("idd_pd,tt_typ,0.2,nA,schematic\n", "")
    result = enumerate_record(tmp_path, values)
    assert result.returncode != 0
    assert "pd.idd_na: no figure at the typical corner tt_typ" in result.stderr


def test_enumeration_configuration_is_the_script_output(tmp_path):
    output = tmp_path / "enumeration.toml"
    subprocess.run([sys.executable, str(ROOT / "sweeps/enumeration_corners.py"), str(output)], check=True, timeout=60)
    assert output.read_text() == (ROOT / "sweeps/enumeration.toml").read_text()
    config = tomllib.loads(output.read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert len(corners) == 135
    assert all(corner["params"]["vccd"] == corner["vdd"] and corner.get("res") == corner.get("cap")
               for corner in corners.values())
    assert corners["tt_27_1v8"] == {"name": "tt_27_1v8", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"vccd": 1.8}}
    rows = {row["name"]: row for row in config["spec"]}
    assert len(rows["idd_pd"]["corners"]) == 45 and not any("res" in corners[name] for name in rows["idd_pd"]["corners"])
