#!/usr/bin/env python3
"""Usage: drift.py: the frequency and R at codes 0, the default and 255 over temperature at 1.8 V, at the process
and passives of the corner, for the fit of the temperature-tracked code. Writes drift.json in $SIGNOFF_DIR."""
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadro import post
from kadro.blocks import default_trim_code, ladder_resistance, oscillator_deck, simulate
from kadro.errors import MeasureError
from kadro.trim import TOP

SUPPLY = 1.8
TEMPERATURES = (-40, -10, 27, 55, 85)
REFERENCE = 27
STOP = 81e-6
SETTLE = 10e-6


def place(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature)}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    codes = {"code0": 0, "default": default_trim_code(), "code255": TOP}
    try:
        resistance = ladder_resistance(folder, header, netlist, TEMPERATURES, SUPPLY)
        frequency = {}
        for label, code in codes.items():
            runs = [(temperature, SUPPLY, f"{label}_{place(temperature)}.txt") for temperature in TEMPERATURES]
            simulate(folder, label, oscillator_deck(header, netlist, STOP, code, points=runs))
            frequency[label] = {temperature: post.settled_frequency(folder, record, "v(osc)", SETTLE, SUPPLY / 2, STOP)
                                for temperature, _, record in runs}
    except MeasureError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)

    record = {
        "supply": SUPPLY,
        "temperatures": list(TEMPERATURES),
        "codes": codes,
        "freq_khz": {label: {str(t): f for t, f in values.items()} for label, values in frequency.items()},
        "r_kohm": {label: {str(t): float(resistance[t][code]) / 1e3 for t in TEMPERATURES}
                   for label, code in codes.items()},
        "r_all_kohm": {str(t): [float(value) / 1e3 for value in resistance[t]] for t in TEMPERATURES},
    }
    (folder / "drift.json").write_text(json.dumps(record, indent=1))

    figures = {f"freq_{label}_khz": frequency[label][REFERENCE] for label in codes}
    for label in codes:
        for temperature in TEMPERATURES:
            if temperature != REFERENCE:
                drift = 100 * (frequency[label][temperature] / frequency[label][REFERENCE] - 1)
                figures[f"drift_{label}_{place(temperature)}_pct"] = drift
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
