import argparse
import math
import os
import sys
from pathlib import Path

from kadro.errors import MeasureError
from kadro.logfile import read_log_figures
from kadro.oscillator import settled_cycles
from kadro.wrdata import read_wrdata


def parser(usage):
    arguments = argparse.ArgumentParser(description=usage)
    arguments.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    return arguments


def input_path(folder, name):
    if Path(name).is_absolute():
        return Path(name)
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
    return Path(folder) / name


def half_supply(given, variable):
    if given is not None:
        return given
    value = os.environ.get(variable)
    if not value:
        raise MeasureError(f"no threshold was given and {variable} is not set")
    try:
        return float(value) / 2
    except ValueError:
        raise MeasureError(f"{variable} holds {value!r}, not a voltage") from None


def stop_time(folder, log):
    stop = read_log_figures(input_path(folder, log), ["stop_us"])["stop_us"]
    if stop <= 0:
        raise MeasureError(f"{log} gives stop_us = {stop:g}, not a positive time")
    return stop * 1e-6


def settled_frequency(folder, name, osc, settle, threshold, stop):
    """The settled frequency in kHz of one record, which must reach the deck's stop time."""
    table = read_wrdata(input_path(folder, name))
    table.check_reaches(stop)
    try:
        cycles = settled_cycles(table.scale, table.column(osc), settle, threshold)
    except MeasureError as error:
        raise MeasureError(f"{table.path}: {error}") from None
    return cycles.frequency_khz


def run(program, measure, arguments):
    try:
        figures = measure(arguments)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}, not a finite number")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known, so that a failure leaves no partial set behind
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
