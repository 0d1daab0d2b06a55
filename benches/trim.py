#!/usr/bin/env python3
"""Usage: trim.py [--grid]: a tester's trim at 27 C and 1.8 V, then the chosen code over supply and at the corner's
own point; with --grid, also at every temperature and supply of the operating range."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadro import post
from kadro.blocks import oscillator_deck, simulate
from kadro.errors import MeasureError
from kadro.trim import successive_approximation, worst_error_pct

TARGET = 100e3
TRIM_TEMP = 27
TRIM_VDD = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 85)
STOP = 81e-6
SETTLE = 10e-6


def frequencies(folder, header, netlist, code, points, name):
    runs = [(temperature, supply, f"{name}_{index}.txt") for index, (temperature, supply) in enumerate(points)]
    simulate(folder, name, oscillator_deck(header, netlist, STOP, code, points=runs))
    return [post.settled_frequency(folder, record, "v(osc)", SETTLE, supply / 2, STOP) * 1e3
            for (_, supply, record) in runs]


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--grid", action="store_true")
    grid = arguments.parse_args().grid
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    own = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    try:
        def measure(code):
            return frequencies(folder, header, netlist, code, [(TRIM_TEMP, TRIM_VDD)], f"search_{code}")[0]

        result = successive_approximation(measure, TARGET)
        over_supply = frequencies(folder, header, netlist, result.code,
                                  [(TRIM_TEMP, supply) for supply in SUPPLIES] + [own], "trimmed")
        # the 27 C points are run already
        others = [(temperature, supply) for temperature in TEMPERATURES if temperature != TRIM_TEMP for supply in SUPPLIES]
        points = [(TRIM_TEMP, supply) for supply in SUPPLIES] + others
        over_range = over_supply[:len(SUPPLIES)] + frequencies(folder, header, netlist, result.code, others, "range") if grid else []
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)

    figures = {
        "code": result.code,
        "runs": len(result.frequencies),
        "freq_khz": result.frequency / 1e3,
        "error_pct": abs(result.error_pct(TARGET)),
        "signed_error_pct": result.error_pct(TARGET),
        "supply_error_pct": abs(worst_error_pct(over_supply[:len(SUPPLIES)], TARGET)),
        "freq_1v62_khz": over_supply[0] / 1e3,
        "freq_1v98_khz": over_supply[2] / 1e3,
        "own_freq_khz": over_supply[-1] / 1e3,
        "own_error_pct": 100 * (over_supply[-1] - TARGET) / TARGET,
    }
    if grid:
        figures["range_error_pct"] = worst_error_pct(over_range, TARGET)
        for (temperature, supply), frequency in zip(points, over_range):
            place = f"{'m' if temperature < 0 else ''}{abs(temperature)}c_" + f"{supply:.2f}".replace(".", "v")
            figures[f"error_{place}_pct"] = 100 * (frequency - TARGET) / TARGET
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
