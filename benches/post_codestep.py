#!/usr/bin/env python3
"""Usage: post_codestep.py [--dir DIR] [--log run.log] [--threshold V] [--settled 3]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post
from kadro.codestep import code_step_figures
from kadro.errors import MeasureError
from kadro.logfile import read_log_figures
from kadro.wrdata import read_wrdata

CASES = (("zeros", "step_zeros_us"), ("ones", "step_ones_us"))


def measure(arguments):
    log = post.input_path(arguments.dir, arguments.log)
    stop = post.stop_time(arguments.dir, arguments.log)
    steps = read_log_figures(log, [name for _, name in CASES])
    threshold = post.half_supply(arguments.threshold, "SIGNOFF_VDD")

    figures = {}
    for case, step_name in CASES:
        table = read_wrdata(post.input_path(arguments.dir, f"{case}.txt"))
        table.check_reaches(stop)
        try:
            result = code_step_figures(table.scale, table.column("v(osc)"), table.column("v(ref_ok)"),
                                       steps[step_name] * 1e-6, threshold, threshold, arguments.settled)
        except MeasureError as error:
            raise MeasureError(f"{table.path}: {error}") from None
        figures[f"{case}_min_phase_pct"] = result.min_phase_pct
        figures[f"{case}_period_us"] = result.new_period_us
        figures[f"{case}_ref_ok_drops"] = result.ref_ok_drops
        figures[f"{case}_ref_ok_min_v"] = result.ref_ok_min_v

    figures["min_phase_pct"] = min(figures[f"{case}_min_phase_pct"] for case, _ in CASES)
    figures["ref_ok_drops"] = sum(figures[f"{case}_ref_ok_drops"] for case, _ in CASES)
    return figures


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--log", default="run.log", help="the deck's output, which gives stop_us and the step times")
    parser.add_argument("--threshold", type=float, help="volts (default: $SIGNOFF_VDD / 2)")
    parser.add_argument("--settled", type=int, default=3)
    sys.exit(post.run("post_codestep", measure, parser.parse_args()))
