#!/usr/bin/env python3
"""Usage: post_osc.py [--dir DIR] [--file osc.txt] [--log run.log] [--settle-us 10] [--threshold V] [--osc v(osc)] [--current i(vdda)]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post
from kadro.oscillator import oscillator_figures
from kadro.wrdata import read_wrdata


def measure(arguments):
    table = read_wrdata(post.input_path(arguments.dir, arguments.file))
    table.check_reaches(post.stop_time(arguments.dir, arguments.log))
    threshold = post.half_supply(arguments.threshold, "SIGNOFF_VDD")
    figures = oscillator_figures(table.scale, table.column(arguments.osc), table.column(arguments.current),
                                 arguments.settle_us * 1e-6, threshold)
    return {
        "freq_khz": figures.frequency_khz,
        "duty_pct": figures.duty_pct,
        "idd_ua": figures.current_ua,
        "period_us": figures.period_us,
        "cycles": figures.cycles,
    }


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--file", default="osc.txt")
    parser.add_argument("--log", default="run.log", help="the deck's output, which gives stop_us")
    parser.add_argument("--settle-us", type=float, default=10.0)
    parser.add_argument("--threshold", type=float, help="volts (default: $SIGNOFF_VDD / 2)")
    parser.add_argument("--osc", default="v(osc)")
    parser.add_argument("--current", default="i(vdda)")
    sys.exit(post.run("post_osc", measure, parser.parse_args()))
