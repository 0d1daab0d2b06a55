import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from kadro.errors import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/qualifier_ready_at_once.patch"

# 0.6 V across 1.2 Mohm fills 5 pF at 0.1 V/us from 10 mV to 0.51 V in 5 us, whatever the code,
# so the period is 10.2 us
KNOWN = {
    "R_OPEN": 1.2e6, **{f"R_BIT{bit}": 1e-6 for bit in range(8)},
    "VGS1_OPEN": 0.6, "VGS1_SWING": 0.05, "VTRIP_OPEN": 0.51, "MIRROR": 1.0, "CRAMP": 5e-12,
    "SLOPE_LOW": 0.6e5, "SLOPE_MID": 1.2e5, "SLOPE_HIGH": 2.4e5,
    "STEP_LOW": 10e-3, "STEP_MID": 10e-3, "STEP_HIGH": 10e-3,
    "DELAY_LOW": 100e-9, "DELAY_MID": 100e-9, "DELAY_HIGH": 100e-9,
    "REF_START": 2e-6,
}


def load_script():
    spec = importlib.util.spec_from_file_location("logic_script", ROOT / "benches/logic.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


logic = load_script()


def failed_checks(folder):
    return re.findall(r"(?m)^FAIL at [\d.]+ us: (.*)$", (folder / "logic/kadro_logic_tb.log").read_text())


def test_product_passes(tmp_path):
    figures = logic.logic_figures(tmp_path, KNOWN)
    assert failed_checks(tmp_path) == []
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 4000
    assert figures["param_CRAMP"] == 5e-12
    assert "settled_period_ns = 10200.000" in (tmp_path / "logic/kadro_logic_tb.log").read_text()


def test_pd_clearing_ready_at_once_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl/kadro_qual.sv").write_text((ROOT / "rtl/kadro_qual.sv").read_text())
    patch = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True, timeout=60)
    assert patch.returncode == 0, patch.stdout + patch.stderr

    figures = logic.logic_figures(tmp_path / "run", KNOWN, qualifier=copy / "rtl/kadro_qual.sv")
    failed = failed_checks(tmp_path / "run")
    assert figures["failures"] == len(failed) > 0
    assert "ready fell while osc was high" in failed
    assert any(re.fullmatch(r"clk high for [\d.]+ ns, 5\.0% of the settled period", line) for line in failed)
    assert any(line.startswith("ready fell 0.0 ns after pd rose") for line in failed)


def test_missing_block_figure_fails(tmp_path):
    parameters = {name: value for name, value in KNOWN.items() if name != "REF_START"}
    with pytest.raises(MeasureError, match="no REF_START"):
        logic.logic_figures(tmp_path, parameters)
