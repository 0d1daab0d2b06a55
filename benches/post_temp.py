#!/usr/bin/env python3
"""Usage: post_temp.py [--dir DIR] [--cold cold.txt] [--reference room.txt] [--hot hot.txt] [--log run.log] [--settle-us 10] [--threshold V] [--osc v(osc)]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post
from kadro.oscillator import temperature_drift


def measure(arguments):
    threshold = post.half_supply(arguments.threshold, "SIGNOFF_VDD")
    stop = post.stop_time(arguments.dir, arguments.log)
    frequencies = {}
    for label in ("cold", "reference", "hot"):
        frequencies[label] = post.settled_frequency(arguments.dir, getattr(arguments, label), arguments.osc,
                                                    arguments.settle_us * 1e-6, threshold, stop)
    worst, drifts = temperature_drift(frequencies, "reference")
    return {
        "drift_cold_pct": drifts["cold"],
        "drift_hot_pct": drifts["hot"],
        "freq_drift_pct": worst,
    }


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--cold", default="cold.txt", help="run at -40 C")
    parser.add_argument("--reference", default="room.txt", help="run at 27 C")
    parser.add_argument("--hot", default="hot.txt", help="run at 85 C")
    parser.add_argument("--log", default="run.log", help="the deck's output, which gives stop_us")
    parser.add_argument("--settle-us", type=float, default=10.0)
    parser.add_argument("--threshold", type=float, help="volts (default: $SIGNOFF_VDD / 2)")
    parser.add_argument("--osc", default="v(osc)")
    sys.exit(post.run("post_temp", measure, parser.parse_args()))
