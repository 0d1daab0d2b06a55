import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kadro import MeasureError
from kadro.flow_reports import corner_timing, drc_items, flow_figures, run_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"
FILES = ["5_2_route.log", "5_2_route.json", "6_report.json", "6_drc.lyrdb", "6_timing_slow.rpt", "6_timing_fast.rpt"]


@pytest.fixture
def clean(tmp_path):
    folder = tmp_path / "clean"
    shutil.copytree(CASES / "clean", folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


def corner_report(corner, setup, hold):
    lines = [f"corner {corner} sky130_fd_sc_hd.lib",
             f"worst slack max {setup:.3f}",
             f"worst slack min {hold:.3f}",
             f"tns max {min(setup, 0):.3f}",
             f"tns min {min(hold, 0):.3f}",
             f"setup violation count {int(setup < 0)}",
             f"hold violation count {int(hold < 0)}"]
    return "\n".join(lines) + "\n"


def test_clean_run(clean):
    figures = flow_figures(clean, clean)
    assert figures.violations == 0
    assert figures.setup_slack_ns == 0.0
    assert figures.hold_slack_ns == pytest.approx(0.232906)
    assert figures.corners["slow"].hold_ns == pytest.approx(0.884096)
    assert figures.corners["fast"].hold_ns == pytest.approx(0.234222)


def test_failing_run_counts_items_not_values():
    figures = flow_figures(CASES / "failing", CASES / "failing")
    assert figures.router_violations == 2
    assert figures.drc_items == 3
    assert figures.drv_violations == 3
    assert figures.violations == 8
    assert figures.setup_slack_ns == pytest.approx(-0.150)
    assert figures.hold_slack_ns == pytest.approx(-0.044)


@pytest.mark.parametrize("slow, fast, worst", [
    ((-0.2, 0.4), (0.1, 0.3), (-0.2, 0.3)),
    ((0.1, 0.3), (-0.2, 0.4), (-0.2, 0.3)),
    ((0.5, 0.05), (0.2, 0.9), (0.0, 0.05)),
    ((0.2, 0.9), (0.5, 0.05), (0.0, 0.05)),
])
def test_worst_corner_in_either_order(clean, slow, fast, worst):
    (clean / "6_timing_slow.rpt").write_text(corner_report("slow", *slow))
    (clean / "6_timing_fast.rpt").write_text(corner_report("fast", *fast))
    edit(clean / "6_report.json", '"finish__timing__hold__ws": 0.232906', '"finish__timing__hold__ws": 1.5')
    figures = flow_figures(clean, clean)
    assert (figures.setup_slack_ns, figures.hold_slack_ns) == pytest.approx(worst)


def test_final_report_can_be_the_worst(clean):
    edit(clean / "6_report.json", '"finish__timing__hold__ws": 0.232906', '"finish__timing__hold__ws": 0.1')
    assert flow_figures(clean, clean).hold_slack_ns == pytest.approx(0.1)


@pytest.mark.parametrize("name", FILES)
def test_missing_report_fails(clean, name):
    (clean / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        flow_figures(clean, clean)


@pytest.mark.parametrize("name, old, new, words", [
    ("5_2_route.log", "[INFO DRT-0199]", "[INFO DRT-0999]", "DRT-0199"),
    ("5_2_route.log", "Number of violations = 0.", "Number of violations = none.", "not a count"),
    ("5_2_route.log", "Number of violations = 0.", "Number of violations = 3.", "gives 3 router violations"),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 0,', "not JSON"),
    ("5_2_route.json", '"detailedroute__route__drc_errors": 0', '"drc_errors": 0', "no metric"),
    ("6_report.json", '"finish__timing__setup__ws": 0,', '"finish__timing__setup__ws": "N/A",', "not a number"),
    ("6_report.json", '"finish__timing__setup__ws": 0,', '"finish__timing__setup__ws": 1e+30,', "no path was timed"),
    ("6_report.json", '"finish__timing__setup__ws": 0,', "", "no metric finish__timing__setup__ws"),
    ("6_report.json", '"finish__timing__drv__max_slew": 0,', '"finish__timing__drv__max_slew": 0.5,', "not a count"),
    ("6_report.json", '"finish__timing__drv__max_cap": 0,', "", "no metric finish__timing__drv__max_cap"),
    ("6_report.json", '"finish__timing__setup__tns": 0,', '"finish__timing__setup__tns": -0.3,', "disagrees"),
    ("6_report.json", '"finish__timing__drv__hold_violation_count": 0',
     '"finish__timing__drv__hold_violation_count": 2', "disagrees"),
    ("6_drc.lyrdb", "</report-database>", "", "not a KLayout report database"),
    ("6_drc.lyrdb", "<items>\n </items>", "", "no <items>"),
    ("6_drc.lyrdb", "report-database>", "report>", "not <report-database>"),
    ("6_timing_slow.rpt", "worst slack max 0.000000", "worst slack max INF", "not a finite number"),
    ("6_timing_slow.rpt", "worst slack min 0.884096\n", "", "0 lines give 'worst slack min'"),
    ("6_timing_slow.rpt", "tns min 0.000000", "tns min 0.000000\ntns min 0.000000", "2 lines give 'tns min'"),
    ("6_timing_slow.rpt", "hold violation count 0", "hold violation count -", "not a count"),
    ("6_timing_fast.rpt", "tns max 0.000000", "Error: sta.tcl, 5 cannot open '6_final.spef'.", "cannot open"),
    ("6_timing_fast.rpt", "corner fast", "corner slow", "no heading for the fast corner"),
    ("6_timing_fast.rpt", "worst slack min 0.234222", "worst slack min -0.234222", "disagrees"),
])
def test_garbled_report_fails(clean, name, old, new, words):
    edit(clean / name, old, new)
    with pytest.raises(MeasureError, match=re.escape(words)):
        flow_figures(clean, clean)


def test_empty_files_fail(clean):
    (clean / "6_drc.lyrdb").write_text("")
    with pytest.raises(MeasureError, match="not a KLayout report database"):
        drc_items(clean / "6_drc.lyrdb")
    (clean / "6_timing_slow.rpt").write_text("")
    with pytest.raises(MeasureError, match="no heading"):
        corner_timing(clean / "6_timing_slow.rpt", "slow")


def test_run_folder_layout(tmp_path):
    tail = Path("sky130hd", "kadro_qual", "base")
    for kind in ("logs", "reports"):
        shutil.copytree(CASES / "clean", tmp_path / kind / tail)
    assert run_figures(tmp_path).violations == 0


def test_bench_fails_when_the_flow_cannot_run(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "no_flow"), SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches/flow.py")], env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "flow/run.sh exited with status" in run.stderr
