#!/usr/bin/env python3
"""Usage: post_supply.py [--dir DIR] [--low low.txt] [--high high.txt] [--log run.log] [--vdd-low 1.62] [--vdd-high 1.98] [--settle-us 10] [--osc v(osc)]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post
from kadro.oscillator import supply_change


def frequency(arguments, name, vdd, stop):
    return post.settled_frequency(arguments.dir, name, arguments.osc, arguments.settle_us * 1e-6, vdd / 2, stop)


def measure(arguments):
    stop = post.stop_time(arguments.dir, arguments.log)
    low = frequency(arguments, arguments.low, arguments.vdd_low, stop)
    high = frequency(arguments, arguments.high, arguments.vdd_high, stop)
    return {"freq_low_khz": low, "freq_high_khz": high, "freq_min_khz": min(low, high), "freq_max_khz": max(low, high),
            "freq_change_pct": supply_change(low, high)}


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--low", default="low.txt")
    parser.add_argument("--high", default="high.txt")
    parser.add_argument("--log", default="run.log", help="the deck's output, which gives stop_us")
    parser.add_argument("--vdd-low", type=float, default=1.62)
    parser.add_argument("--vdd-high", type=float, default=1.98)
    parser.add_argument("--settle-us", type=float, default=10.0)
    parser.add_argument("--osc", default="v(osc)")
    sys.exit(post.run("post_supply", measure, parser.parse_args()))
