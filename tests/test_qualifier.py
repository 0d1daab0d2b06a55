import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_bench(folder, bench, *sources):
    binary = folder / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(Path(bench).parent), "-o", str(binary), str(bench),
                            *map(str, sources)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


def figure(output, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", output)
    assert len(found) == 1, output
    return int(found[0])


def test_every_wake_counts_four_fresh_cycles(tmp_path):
    output = run_bench(tmp_path, ROOT / "tests/qualifier/kadro_qual_wake_tb.sv", ROOT / "rtl/kadro_qual.sv")
    assert figure(output, "wakes") == 4, output
    assert figure(output, "failures") == 0, output


def patched_copy(folder, patch_name):
    copy = folder / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl/kadro_qual.sv").write_text((ROOT / "rtl/kadro_qual.sv").read_text())
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/qualifier" / patch_name)],
                           cwd=copy, capture_output=True, text=True, timeout=60)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    return copy / "rtl/kadro_qual.sv"


def test_bench_catches_a_count_that_survives_pd(tmp_path):
    qualifier = patched_copy(tmp_path, "count_survives_pd.patch")
    output = run_bench(tmp_path, ROOT / "tests/qualifier/kadro_qual_wake_tb.sv", qualifier)
    assert figure(output, "failures") == 3, output
    assert output.count("rising edges of osc since enable, not 4") == 3, output


def test_ref_ok_dip_cuts_no_clk_pulse_and_a_stop_holds_ready(tmp_path):
    output = run_bench(tmp_path, ROOT / "tests/qualifier/kadro_qual_ref_ok_tb.sv", ROOT / "rtl/kadro_qual.sv")
    assert figure(output, "wakes") == 5, output
    assert figure(output, "failures") == 0, output


def test_bench_catches_ref_ok_clearing_ready_at_once(tmp_path):
    qualifier = patched_copy(tmp_path, "ref_ok_clears_ready_at_once.patch")
    output = run_bench(tmp_path, ROOT / "tests/qualifier/kadro_qual_ref_ok_tb.sv", qualifier)
    assert figure(output, "failures") == 10, output
    assert output.count("ready fell apart from a falling edge of osc") == 4, output
    assert output.count("clk fell while osc is high") == 2, output
    assert output.count("clk pulse of 1500.0 ns, shorter than the high phase of osc") == 2, output
    assert "ready low before rst_n, with osc stopped high and ref_ok low" in output
    assert "ready low before rst_n, with osc stopped low and ref_ok low" in output
