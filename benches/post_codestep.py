#!/usr/bin/env python3
"""Usage: post_codestep.py [--dir DIR] [--log run.log] [--threshold V] [--settled 3] [--clock-lag-ns 10]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post
from kadro.codestep import code_step_figures
from kadro.errors import MeasureError
from kadro.logfile import read_log_figures
from kadro.wrdata import read_wrdata

MID_PHASE = ("zeros", "ones")
CLOCKED = ("clocked_zeros", "clocked_ones")


def measure(arguments):
    log = post.input_path(arguments.dir, arguments.log)
    stop = post.stop_time(arguments.dir, arguments.log)
    steps = read_log_figures(log, [f"step_{case}_us" for case in MID_PHASE + CLOCKED])
    threshold = post.half_supply(arguments.threshold, "SIGNOFF_VDD")

    figures = {}
    for case in MID_PHASE + CLOCKED:
        table = read_wrdata(post.input_path(arguments.dir, f"{case}.txt"))
        table.check_reaches(stop)
        lag = arguments.clock_lag_ns * 1e-9 if case in CLOCKED else None
        try:
            result = code_step_figures(table.scale, table.column("v(osc)"), table.column("v(ref_ok)"),
                                       steps[f"step_{case}_us"] * 1e-6, threshold, threshold, arguments.settled, lag)
        except MeasureError as error:
            raise MeasureError(f"{table.path}: {error}") from None
        figures[f"{case}_min_phase_pct"] = result.min_phase_pct
        figures[f"{case}_period_us"] = result.new_period_us
        figures[f"{case}_ref_ok_drops"] = result.ref_ok_drops
        figures[f"{case}_ref_ok_min_v"] = result.ref_ok_min_v

    for prefix, cases in (("", MID_PHASE), ("clocked_", CLOCKED)):
        figures[f"{prefix}min_phase_pct"] = min(figures[f"{case}_min_phase_pct"] for case in cases)
        figures[f"{prefix}ref_ok_drops"] = sum(figures[f"{case}_ref_ok_drops"] for case in cases)
    return figures


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--log", default="run.log", help="the deck's output, which gives stop_us and the step times")
    parser.add_argument("--threshold", type=float, help="volts (default: $SIGNOFF_VDD / 2)")
    parser.add_argument("--settled", type=int, default=3)
    parser.add_argument("--clock-lag-ns", type=float, default=10,
                        help="longest time from a rising edge of osc to a clocked write")
    sys.exit(post.run("post_codestep", measure, parser.parse_args()))
