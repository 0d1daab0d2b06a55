#!/usr/bin/env python3
"""Usage: post_wake.py [--dir DIR] [--file wake.txt] [--log run.log] [--write NAME] [--pd v(pd)] [--osc v(osc)] [--clk v(clk)] [--ready v(ready)] [--rst-n v(rst_n)] [--logic-threshold V] [--osc-threshold V] [--settled-cycles 3]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post
from kadro.logfile import read_log_figures
from kadro.wake import wake_figures
from kadro.wrdata import read_wrdata


def measure(arguments):
    table = read_wrdata(post.input_path(arguments.dir, arguments.file))
    table.check_reaches(post.stop_time(arguments.dir, arguments.log))
    write = None
    if arguments.write:
        log = post.input_path(arguments.dir, arguments.log)
        write = read_log_figures(log, [arguments.write])[arguments.write] * 1e-6
    columns = [table.column(name) for name in (arguments.pd, arguments.osc, arguments.clk, arguments.ready)]
    logic = post.half_supply(arguments.logic_threshold, "SIGNOFF_VCCD")
    analog = post.half_supply(arguments.osc_threshold, "SIGNOFF_VDD")
    reset = table.column(arguments.rst_n) if arguments.rst_n else None
    figures = wake_figures(table.scale, *columns, logic, analog, arguments.settled_cycles, reset, write)
    found = {
        "ready_us": figures.ready_us,
        "early_pulses": figures.early_pulses,
        "min_phase_pct": figures.min_phase_pct,
        "stray_pulses": figures.stray_pulses,
        "ready_fall_late": figures.ready_fall_late,
        "ready_drops": figures.ready_drops,
    }
    if write is not None:
        found["old_period_us"] = figures.old_period_us
        found["new_period_us"] = figures.settled_period_us
    return found


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--file", default="wake.txt")
    parser.add_argument("--log", default="run.log", help="the deck's output, which gives stop_us and the write time")
    parser.add_argument("--write", metavar="NAME", help="figure of the log that gives the time of a code write in us")
    parser.add_argument("--pd", default="v(pd)")
    parser.add_argument("--osc", default="v(osc)")
    parser.add_argument("--clk", default="v(clk)")
    parser.add_argument("--ready", default="v(ready)")
    parser.add_argument("--rst-n", help="reset column, where the wake starts at the later of its rise and the fall of pd")
    parser.add_argument("--logic-threshold", type=float, help="volts for pd, clk and ready (default: $SIGNOFF_VCCD / 2)")
    parser.add_argument("--osc-threshold", type=float, help="volts (default: $SIGNOFF_VDD / 2)")
    parser.add_argument("--settled-cycles", type=int, default=3)
    sys.exit(post.run("post_wake", measure, parser.parse_args()))
