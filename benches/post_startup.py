#!/usr/bin/env python3
"""Usage: post_startup.py [--dir DIR] [--log run.log] [--cases en,ramp,stuck,dip]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post
from kadro.logfile import read_log_figures
from kadro.startup import slowest_start


def measure(arguments):
    names = [f"ref_start_{case}_us" for case in arguments.cases.split(",")]
    times = read_log_figures(post.input_path(arguments.dir, arguments.log), names)
    _, slowest = slowest_start(times)
    return {"ref_start_us": slowest}


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--cases", default="en,ramp,stuck,dip")
    sys.exit(post.run("post_startup", measure, parser.parse_args()))
