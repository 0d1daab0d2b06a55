#!/usr/bin/env python3
"""Usage: curves.py CONFIG RUN_FOLDER OUTPUT_FOLDER

Draws the datasheet's curves from a signoff run of plots/curves.toml:
waves.png, freq.png, code.png, wake.png and trim.png."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro import post, tracking
from kadro.edges import find_edges
from kadro.errors import MeasureError
from kadro.trim import read_trim_runs
from kadro.wrdata import read_wrdata

TYPICAL = "tt"
CORNERS = ["tt", "ss_cold", "ff_hot"]
WAVES = ["v(xdut.xcore.c1)", "v(xdut.xcore.c2)", "v(xdut.xcore.trip1)", "v(xdut.xcore.trip2)", "v(osc)"]
WAKE = ["v(pd)", "v(osc)", "v(ready)", "v(clk)"]
SWEEPS = {"freq_vdd": "vdd", "freq_temp": "temp", "freq_code": "trim_code"}
TRIM_TEMPERATURES = (-40, -20, 0, 27, 45, 65, 85)
TARGET_KHZ = 100


class CurveError(Exception):
    pass


def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CurveError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CurveError(f"{path}: not TOML ({error})") from None
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    rows = {row["name"]: row for row in config.get("spec", [])}
    for name in CORNERS:
        if name not in corners:
            raise CurveError(f"{path}: no corner {name}")
    for name, condition in SWEEPS.items():
        if not rows.get(name, {}).get("at", {}).get(condition):
            raise CurveError(f"{path}: no row {name} swept over {condition}")
    return corners, rows


def record(run, bench, corner, name, columns):
    """The named columns of one run's wrdata file, which must reach the deck's stop time."""
    folder = Path(run) / "spec" / bench / corner
    try:
        table = read_wrdata(folder / name)
        table.check_reaches(post.stop_time(folder, "run.log"))
        return table.scale, [table.column(column) for column in columns]
    except MeasureError as error:
        raise CurveError(str(error)) from None


def two_periods(time, osc, threshold):
    """From the third-last to the last rising edge of osc."""
    rising = find_edges(time, osc, threshold).rising
    if rising.size < 3:
        raise CurveError(f"osc rises {rising.size} times, fewer than the three that bound two periods")
    return float(rising[-3]), float(rising[-1])


def sweep_points(path, row, corner, condition, expected):
    """The row's figure at each swept value of the condition, in the order of the values."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CurveError(f"{path}: no such file, so the run left no figures") from None
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise CurveError(f"{path}: columns {reader.fieldnames}, without row, where and value")

    found = {}
    for number, entry in enumerate(reader, 2):
        if entry["row"] != row or not (entry["where"] or "").startswith(f"{corner} {condition}="):
            continue
        try:
            setting = float(entry["where"].split("=", 1)[1])
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise CurveError(f"{path}: line {number} cannot be read") from None
        if not math.isfinite(value) or setting in found:
            raise CurveError(f"{path}: line {number} repeats {row} at {entry['where']} or is not finite")
        found[setting] = value

    missing = [setting for setting in expected if setting not in found]
    if missing:
        raise CurveError(f"{path}: no {row} at {corner} {condition}={', '.join(f'{value:g}' for value in missing)}")
    return np.array(expected, dtype=float), np.array([found[setting] for setting in expected])


def tracked_points(path, supply, temperatures, constants):
    """The error against 100 kHz at each temperature at supply, with the tracked code and with the 27 C code, from
    one trim run's trim.json."""
    try:
        quarters, runs = read_trim_runs(path)
        code27 = constants.code(constants.reference_temp, quarters)
        codes = [(constants.code(temperature, quarters), code27) for temperature in temperatures]
    except MeasureError as error:
        raise CurveError(str(error)) from None
    errors = []
    for temperature, pair in zip(temperatures, codes):
        found = [runs.get((float(temperature), float(supply), code)) for code in pair]
        if None in found:
            raise CurveError(f"{path}: no run at {temperature} C, {supply:g} V with code {pair[found.index(None)]}")
        errors.append([100 * (frequency / 1e3 - TARGET_KHZ) / TARGET_KHZ for frequency in found])
    tracked, fixed = np.array(errors).T
    return np.array(temperatures, dtype=float), tracked, fixed


def read_run(config, run):
    corners, rows = read_config(config)
    typical = corners[TYPICAL]
    data = {"vdd": typical["vdd"]}

    time, columns = record(run, "waves", TYPICAL, "waves.txt", WAVES)
    first, last = two_periods(time, columns[-1], typical["vdd"] / 2)

    # the window opens a tenth of a period early so that neither edge sits on the frame
    lead = 0.05 * (last - first)
    start, stop = first - lead, last - lead
    window = (time >= start) & (time <= stop)
    data["waves"] = ((time[window] - start) * 1e6, [column[window] for column in columns])

    time, columns = record(run, "wake", TYPICAL, "wake.txt", WAKE)
    data["wake"] = (time * 1e6, columns)

    values = Path(run) / "spec" / "values.csv"
    data["freq"] = {row: {corner: sweep_points(values, row, corner, condition, rows[row]["at"][condition])
                          for corner in CORNERS}
                    for row, condition in SWEEPS.items()}
    try:
        constants = tracking.load()
    except MeasureError as error:
        raise CurveError(str(error)) from None
    data["trim"] = {corner: tracked_points(Path(run) / "spec" / "tracked" / corner / "trim.json", corners[corner]["vdd"],
                                           TRIM_TEMPERATURES, constants)
                    for corner in CORNERS}
    return data


def draw(data, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    saved = []

    def save(figure, name):
        path = output / name
        figure.savefig(path, dpi=100, metadata={"Software": None})
        plt.close(figure)
        saved.append(path)

    # ramps, trips and osc
    time, (c1, c2, trip1, trip2, osc) = data["waves"]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 5.6), constrained_layout=True)
    for axis, traces, title in [(axes[0], [(c1, "c1"), (c2, "c2")], "capacitor ramps"),
                                (axes[1], [(trip1, "trip1"), (trip2, "trip2")], "detector outputs"),
                                (axes[2], [(osc, "osc")], "latch output")]:
        for trace, label in traces:
            axis.plot(time, trace, label=label, linewidth=1.2)
        axis.set_ylabel("V")
        axis.set_title(title, loc="left", fontsize=9)
        axis.legend(loc="upper right", fontsize=8)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("kadro_osc at tt, 1.8 V, 27 C, two periods, extracted core", fontsize=10)
    save(figure, "waves.png")

    # frequency against supply and temperature
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(8, 3.6), constrained_layout=True)
    for axis, row, label in [(axes[0], "freq_vdd", "supply (V)"), (axes[1], "freq_temp", "temperature (C)")]:
        for corner in CORNERS:
            settings, frequency = data["freq"][row][corner]
            axis.plot(settings, frequency, marker="o", markersize=3, linewidth=1.2, label=corner)
        for limit in (75, 125):
            axis.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_xlabel(label)
    axes[0].set_ylabel("frequency (kHz)")
    axes[0].legend(loc="upper left", bbox_to_anchor=(0.01, 0.8), fontsize=8)
    figure.suptitle("kadro_osc frequency at the locked corners, extracted core; dashed: 75 and 125 kHz", fontsize=10)
    save(figure, "freq.png")

    # frequency against trim code
    figure, axis = plt.subplots(figsize=(8, 3.6), constrained_layout=True)
    for corner in CORNERS:
        codes, frequency = data["freq"]["freq_code"][corner]
        axis.plot(codes, frequency, marker="o", markersize=3, linewidth=1.2, label=corner)
    axis.axhline(100, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (kHz)")
    axis.set_xlim(0, 255)
    axis.legend(loc="upper left", fontsize=8)
    figure.suptitle("kadro_osc frequency against trim code at the locked corners, extracted core; dashed: 100 kHz",
                    fontsize=10)
    save(figure, "code.png")

    # trimmed error against temperature
    figure, axis = plt.subplots(figsize=(8, 3.6), constrained_layout=True)
    for index, corner in enumerate(CORNERS):
        temperatures, tracked, fixed = data["trim"][corner]
        color = f"C{index}"
        axis.plot(temperatures, tracked, marker="o", markersize=3, linewidth=1.2, color=color,
                  label=f"{corner}, tracked code")
        axis.plot(temperatures, fixed, marker="o", markersize=3, linewidth=1.0, color=color, linestyle=":",
                  label=f"{corner}, 27 C code alone")
    for limit in (-1, 1):
        axis.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error against 100 kHz (%)")
    axis.legend(loc="lower left", fontsize=7, ncol=3)
    figure.suptitle("kadro_osc trimmed at 27 C, 1.8 V, each corner at its own supply, extracted core; dashed: 1%",
                    fontsize=10)
    save(figure, "trim.png")

    # wake-up sequence
    time, columns = data["wake"]
    figure, axes = plt.subplots(len(WAKE), 1, sharex=True, figsize=(8, 4.8), constrained_layout=True)
    for axis, trace, name in zip(axes, columns, WAKE):
        axis.plot(time, trace, linewidth=1.0)
        axis.set_ylabel(name[2:-1], rotation=0, ha="right", va="center")
        axis.set_yticks([0, data["vdd"]])
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("kadro_osc with the qualifier at tt, 1.8 V, 27 C: wake-up and shut-down, extracted core",
                    fontsize=10)
    save(figure, "wake.png")
    return saved


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("run")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        data = read_run(arguments.config, arguments.run)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    for path in draw(data, arguments.output):
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
