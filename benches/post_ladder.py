#!/usr/bin/env python3
"""Usage: post_ladder.py [--dir DIR] [--file ladder.txt] [--default CODE]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post
from kadro.blocks import default_trim_code
from kadro.ladder import ladder_figures
from kadro.wrdata import read_wrdata


def measure(arguments):
    table = read_wrdata(post.input_path(arguments.dir, arguments.file), scale="v-sweep")
    figures = ladder_figures(table.scale, table.column("resistance"))
    code = default_trim_code() if arguments.default is None else arguments.default
    return {
        "step_min": figures.step_min,
        "step_max": figures.step_max,
        "step_min_code": figures.code_min,
        "step_max_code": figures.code_max,
        "step_kohm": figures.step_ohm / 1e3,
        "r_code0_kohm": figures.r_top_ohm / 1e3,
        "r_code255_kohm": figures.r_bottom_ohm / 1e3,
        "r_default_kohm": float(table.column("resistance")[code]) / 1e3,
        "range_ratio": figures.r_top_ohm / figures.r_bottom_ohm,
    }


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--file", default="ladder.txt")
    parser.add_argument("--default", type=int, help="the default code (default: benches/trim_register.inc)")
    sys.exit(post.run("post_ladder", measure, parser.parse_args()))
