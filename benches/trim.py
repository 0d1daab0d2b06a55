#!/usr/bin/env python3
"""Usage: trim.py [--grid] [--curve]: a tester's trim at 27 C and 1.8 V, then the chosen code over supply, and the
temperature-tracked code at -40 and 85 C at the corner's own supply; with --grid, both codes at every temperature
and supply of the operating range, and the tracked code with the temperature read 3 C off either way; with --curve,
both codes from -40 to 85 C at the corner's own supply. Every run is kept in trim.json in $SIGNOFF_DIR."""
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadro import post, tracking
from kadro.blocks import default_trim_code, ladder_resistance, oscillator_deck, simulate
from kadro.errors import MeasureError
from kadro.trim import production_trim, worst_error_pct

TARGET = 100e3
TRIM_TEMP = 27
TRIM_VDD = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 85)
READING_ERROR = 3
CURVE_TEMPERATURES = (-40, -20, 0, 27, 45, 65, 85)
STOP = 81e-6
SETTLE = 10e-6


class Runs:
    """Frequencies at (temperature, supply, code), each run once, each batch one ngspice run."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.frequencies = {}
        self.batches = 0

    def measure(self, points):
        fresh = [point for point in dict.fromkeys(points) if point not in self.frequencies]
        if fresh:
            name = f"batch_{self.batches}"
            runs = [(temperature, supply, f"{name}_{index}.txt", code)
                    for index, (temperature, supply, code) in enumerate(fresh)]
            simulate(self.folder, name, oscillator_deck(self.header, self.netlist, STOP, fresh[0][2], points=runs))
            self.batches += 1
            for point, (_, supply, record, _) in zip(fresh, runs):
                self.frequencies[point] = post.settled_frequency(self.folder, record, "v(osc)", SETTLE, supply / 2,
                                                                 STOP) * 1e3
        return [self.frequencies[point] for point in points]


def error_pct(frequency):
    return 100 * (frequency - TARGET) / TARGET


def place(temperature, supply):
    return f"{'m' if temperature < 0 else ''}{abs(temperature)}c_" + f"{supply:.2f}".replace(".", "v")


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--grid", action="store_true")
    arguments.add_argument("--curve", action="store_true")
    options = arguments.parse_args()
    grid = options.grid
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    own_temp, own_vdd = round(float(os.environ["SIGNOFF_TEMP"])), float(os.environ["SIGNOFF_VDD"])
    runs = Runs(folder, header, netlist)
    try:
        constants = tracking.load()
        default = default_trim_code()
        resistance = ladder_resistance(folder, header, netlist, [TRIM_TEMP], TRIM_VDD)[TRIM_TEMP]
        result = production_trim(lambda codes: runs.measure([(TRIM_TEMP, TRIM_VDD, code) for code in codes]),
                             resistance, default, TARGET)
        quarters = result.quarters
        code27 = constants.code(TRIM_TEMP, quarters)

        def tracked(temperature, reading=0):
            return constants.code(temperature + reading, quarters)

        # 27 C over supply; both codes at -40 and 85 C at the corner's own supply
        supply_points = [(TRIM_TEMP, supply, code27) for supply in SUPPLIES]
        own_tracked = [(temperature, own_vdd, tracked(temperature)) for temperature in TEMPERATURES]
        own_fixed = [(temperature, own_vdd, code27) for temperature in TEMPERATURES]
        own_point = (own_temp, own_vdd, tracked(own_temp))
        wanted = supply_points + own_tracked + own_fixed + [own_point]
        grid_points = [(temperature, supply) for temperature in TEMPERATURES for supply in SUPPLIES]
        if grid:
            wanted += [(temperature, supply, code) for temperature, supply in grid_points
                       for code in (code27, *(tracked(temperature, reading)
                                              for reading in (0, -READING_ERROR, READING_ERROR)))]
        curve_points = [(temperature, own_vdd, code) for temperature in CURVE_TEMPERATURES
                        for code in (code27, tracked(temperature))] if options.curve else []
        runs.measure(wanted + curve_points)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)

    at = runs.frequencies
    over_supply = [at[point] for point in supply_points]
    temp_tracked = [at[point] for point in own_tracked]
    temp_fixed = [at[point] for point in own_fixed]
    figures = {
        "code": code27,
        "code27": result.code27,
        "runs": len(at),
        "batches": runs.batches,
        "freq_khz": at[(TRIM_TEMP, TRIM_VDD, code27)] / 1e3,
        "error_pct": abs(error_pct(at[(TRIM_TEMP, TRIM_VDD, code27)])),
        "signed_error_pct": error_pct(at[(TRIM_TEMP, TRIM_VDD, code27)]),
        "supply_error_pct": abs(worst_error_pct(over_supply, TARGET)),
        "freq_1v62_khz": over_supply[0] / 1e3,
        "freq_1v98_khz": over_supply[2] / 1e3,
        "code_m40": tracked(-40),
        "code_85": tracked(85),
        "temp_error_pct": abs(worst_error_pct(temp_tracked, TARGET)),
        "temp_signed_error_pct": worst_error_pct(temp_tracked, TARGET),
        "untracked_temp_error_pct": abs(worst_error_pct(temp_fixed, TARGET)),
        "untracked_temp_signed_error_pct": worst_error_pct(temp_fixed, TARGET),
        "own_freq_khz": at[own_point] / 1e3,
        "own_error_pct": error_pct(at[own_point]),
    }
    for temperature, point in zip(TEMPERATURES, own_tracked):
        figures[f"error_{place(temperature, own_vdd)}_pct"] = error_pct(at[point])
    if grid:
        tracked_grid = [at[(temperature, supply, tracked(temperature))] for temperature, supply in grid_points]
        reading_grid = [at[(temperature, supply, tracked(temperature, reading))]
                        for temperature, supply in grid_points for reading in (-READING_ERROR, READING_ERROR)]
        codes = [tracked(temperature, reading) for temperature in TEMPERATURES
                 for reading in (0, -READING_ERROR, READING_ERROR)]
        figures.update({
            "range_error_pct": worst_error_pct(tracked_grid, TARGET),
            "untracked_range_error_pct": worst_error_pct([at[(temperature, supply, code27)]
                                                          for temperature, supply in grid_points], TARGET),
            "reading_error_pct": worst_error_pct(reading_grid, TARGET),
            "code_lowest": min(codes),
            "code_highest": max(codes),
        })
        for (temperature, supply), frequency in zip(grid_points, tracked_grid):
            figures[f"error_{place(temperature, supply)}_pct"] = error_pct(frequency)
            figures[f"untracked_error_{place(temperature, supply)}_pct"] = error_pct(at[(temperature, supply, code27)])
    if options.curve:
        for temperature in CURVE_TEMPERATURES:
            figures[f"curve_{place(temperature, own_vdd)}_pct"] = error_pct(at[(temperature, own_vdd, tracked(temperature))])
            figures[f"curve_untracked_{place(temperature, own_vdd)}_pct"] = error_pct(at[(temperature, own_vdd, code27)])

    (folder / "trim.json").write_text(json.dumps({
        "quarters": quarters,
        "code27": result.code27,
        "runs": [[temperature, supply, code, frequency] for (temperature, supply, code), frequency in at.items()],
    }, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
