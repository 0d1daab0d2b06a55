#!/usr/bin/env python3
"""Usage: flow.py [--dir DIR] [--timeout S]: the stock flow on kadro_qual into DIR/flow (default $SIGNOFF_DIR)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadro import post
from kadro.errors import MeasureError
from kadro.flow_reports import run_figures

LOG_TAIL = 15


def measure(arguments):
    work = post.input_path(arguments.dir, "flow")
    log = work.parent / "flow.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        try:
            run = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT, stdin=subprocess.DEVNULL,
                                 stdout=output, stderr=subprocess.STDOUT, timeout=arguments.timeout)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"flow/run.sh ran past {arguments.timeout} s; its output is in {log}") from None
    if run.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        raise MeasureError(f"flow/run.sh exited with status {run.returncode}; the end of {log}:\n" + "\n".join(tail))

    figures = run_figures(work)

    # violations: the router's, KLayout's DRC items, and the final report's counts of
    # slew, capacitance and fanout violations and of setup and hold violating endpoints
    return {
        "violations": figures.violations,
        "setup_slack_ns": figures.setup_slack_ns,
        "hold_slack_ns": figures.hold_slack_ns,
    }


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--timeout", type=float, default=1800)
    sys.exit(post.run("flow", measure, parser.parse_args()))
