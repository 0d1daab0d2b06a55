#!/usr/bin/env python3
"""Usage: post_jitter.py [--dir DIR] [--file noise.txt] [--column inoise_spectrum] [--gain G] [--log run.log]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post
from kadro.errors import MeasureError
from kadro.jitter import noise_rms, period_jitter
from kadro.logfile import read_log_figures
from kadro.wrdata import read_wrdata

# an estimate from .noise, because ngspice has no periodic noise analysis


def measure(arguments):
    table = read_wrdata(post.input_path(arguments.dir, arguments.file), scale="frequency")
    density = table.column(arguments.column)

    # refer output noise to the input
    if arguments.gain is None and not arguments.column.lower().startswith("inoise"):
        raise MeasureError(f"{arguments.column} needs --gain to be referred to the detector input")
    if arguments.gain is not None:
        if arguments.gain == 0:
            raise MeasureError("a gain of zero cannot refer the noise to the input")
        density = density / abs(arguments.gain)

    log = read_log_figures(post.input_path(arguments.dir, arguments.log), ["slope_v_per_us", "period_us"])
    figures = period_jitter(noise_rms(table.scale, density), log["slope_v_per_us"] * 1e6, log["period_us"] * 1e-6)
    return {
        "vn_rms_uv": figures.noise_rms_uv,
        "sigma_trip_ns": figures.trip_sigma_ns,
        "period_jitter_pct": figures.period_jitter_pct,
    }


if __name__ == "__main__":
    parser = post.parser(__doc__)
    parser.add_argument("--file", default="noise.txt")
    parser.add_argument("--column", default="inoise_spectrum")
    parser.add_argument("--gain", type=float, help="gain from the detector input to the output noise node")
    parser.add_argument("--log", default="run.log")
    sys.exit(post.run("post_jitter", measure, parser.parse_args()))
