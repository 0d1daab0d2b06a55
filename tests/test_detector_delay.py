import importlib.util
import shutil
from pathlib import Path

import pytest

from kadro import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "detector_delay" / "tt"
SPEC = importlib.util.spec_from_file_location("detector_delay", ROOT / "sweeps/detector_delay.py")
detector_delay = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(detector_delay)


def test_eq_30_by_hand():
    # 20 fF, 3.3 V, Vt = 26.0 mV at 28.57 C, 1 MHz, Vth 0.6 V, Id 1 uA, k = 0.7:
    # 20e-15 * 3.3 * 0.026 * 1e6 / (0.6 * 1e-6 * 0.7) = 4.086e-3, whose root is 6.392%
    assert detector_delay.relative_error(20e-15, 3.3, 28.57, 1e6, 0.6, 1e-6) == pytest.approx(0.06392, rel=1e-3)


def test_eq_30_scales_as_a_root():
    base = detector_delay.relative_error(25e-15, 1.8, 27, 100e3, 0.64, 0.64e-6)
    assert detector_delay.relative_error(100e-15, 1.8, 27, 100e3, 0.64, 0.64e-6) == pytest.approx(2 * base)
    assert detector_delay.relative_error(25e-15, 1.8, 27, 100e3, 0.64, 2.56e-6) == pytest.approx(base / 2)
    assert detector_delay.relative_error(25e-15, 1.8, 27, 400e3, 0.64, 0.64e-6) == pytest.approx(2 * base)


@pytest.mark.parametrize("arguments", [(0, 1.8, 27, 1e5, 0.6, 1e-6), (25e-15, 1.8, 27, 1e5, 0.6, -1e-6),
                                       (25e-15, 1.8, -300, 1e5, 0.6, 1e-6)])
def test_eq_30_refuses_what_is_not_positive(arguments):
    with pytest.raises(MeasureError, match="positive"):
        detector_delay.relative_error(*arguments)


def test_rows_from_a_model_run(tmp_path):
    # tt: Vth 0.6425 V, Id = 0.642035 V / 1010.14 kohm, 96.92 kHz, td 335.5 ns
    output = tmp_path / "record.rst"
    detector_delay.record(output, [CASE], "make detector-delay")
    text = output.read_text()
    assert "   * - eq. (30) with a 25 fF node, share of the period (%)\n     - 1.99\n" in text
    assert "   * - eq. (30) with a 55 fF node, share of the period (%)\n     - 2.95\n" in text
    assert "   * - measured td, each half period (ns)\n     - 335\n" in text
    assert "   * - measured 2 td over the period (%)\n     - 6.50\n" in text
    assert "   * - Id, Vgs1/R at the default code (uA)\n     - 0.6356\n" in text


def garbled(tmp_path, edit):
    run = tmp_path / "tt"
    shutil.copytree(CASE, run)
    edit(run / "spec" / "model" / "tt")
    return run


@pytest.mark.parametrize("edit, words", [
    (lambda folder: (folder / "command.log").unlink(), "no such file"),
    (lambda folder: (folder / "header.spice").unlink(), "no such file"),
    (lambda folder: (folder / "command.log").write_text((folder / "command.log").read_text().replace(
        "delay_mid_ns = 335.491\n", "")), "delay_mid_ns"),
    (lambda folder: (folder / "command.log").write_text((folder / "command.log").read_text().replace(
        "vtrip_v = 0.642516", "vtrip_v = nan")), "vtrip_v"),
    (lambda folder: (folder / "header.spice").write_text(".param vdd=1.8\n"), "temperature"),
    (lambda folder: (folder.parent / "ss_cold").mkdir(), "2 corner folders"),
])
def test_missing_or_garbled_run_is_refused(tmp_path, edit, words):
    run = garbled(tmp_path, edit)
    output = tmp_path / "record.rst"
    with pytest.raises(MeasureError, match=words):
        detector_delay.record(output, [run], "make detector-delay")
    assert not output.exists()


def test_one_corner_twice_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="two runs at the corner tt"):
        detector_delay.record(tmp_path / "record.rst", [CASE, CASE], "make detector-delay")
