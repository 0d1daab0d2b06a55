#!/usr/bin/env python3
"""Usage: supply_term.py: the frequency's change from 1.62 to 1.98 V at the corner, split into Iref, the
charge mirror, the detector trip, the start step and the detector delay, each from a block run at both
supplies."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadro import post
from kadro.blocks import default_trim_code, oscillator_deck, simulate
from kadro.errors import MeasureError
from kadro.supply_term import STEP, SupplyPoint, dc_figures, ramp_point, supply_terms

SUPPLIES = (1.62, 1.98)
STOP = 81e-6
SETTLE = 10e-6


def loop_frequency(folder, header, netlist, code, supply):
    name = f"loop_{supply * 100:.0f}"
    simulate(folder, name, oscillator_deck(header, netlist, STOP, code, f"{name}.txt", supply=supply, step=STEP))
    return post.settled_frequency(folder, f"{name}.txt", "v(osc)", SETTLE, supply / 2, STOP) * 1e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        code = default_trim_code()
        points = []
        for supply in SUPPLIES:
            frequency = loop_frequency(folder, header, netlist, code, supply)
            vgs1, iref, mirror, trips = dc_figures(folder, header, netlist, code, supply)
            capacitance, step, delay = ramp_point(folder, header, netlist, code, supply, mirror * iref, trips,
                                                  1 / frequency)
            points.append(SupplyPoint(supply, vgs1, iref, mirror, sum(trips) / 2, capacitance, step, delay,
                                      frequency))
        terms, loop = supply_terms(*points)
    except MeasureError as error:
        print(f"supply_term: {error}", file=sys.stderr)
        sys.exit(1)

    figures = {"trim_default": code, "loop_change_pct": loop}
    for point in points:
        place = f"{point.supply:.2f}".replace(".", "v")
        figures.update({
            f"freq_{place}_khz": point.loop_frequency / 1e3,
            f"vgs1_{place}_mv": point.vgs1 * 1e3,
            f"iref_{place}_na": point.iref * 1e9,
            f"mirror_{place}": point.mirror,
            f"vtrip_{place}_mv": point.vtrip * 1e3,
            f"cramp_{place}_pf": point.capacitance * 1e12,
            f"step_{place}_mv": point.step * 1e3,
            f"delay_{place}_ns": point.delay * 1e9,
            f"half_{place}_us": point.half * 1e6,
        })
    figures.update({f"{name}_term_pct": value for name, value in terms.items()})
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
