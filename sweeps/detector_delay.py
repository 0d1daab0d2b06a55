#!/usr/bin/env python3
"""Usage: detector_delay.py OUTPUT RUN... [--command TEXT]

Writes the detector delay of the model bench beside the estimate of
Relaxation Oscillators, section 1.3.1, eq. (30), as reStructuredText. Each
RUN is the folder of one `signoff sim signoff/kadro.toml model` run at one
corner."""
import argparse
import datetime
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro.errors import MeasureError
from kadro.logfile import NUMBER, read_log_figures

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# k of eq. (24), the share of the gate's coupling to the channel, as the reference takes it
SLOPE_FACTOR = 0.7

# the detector's drain alone, and with the drains of the 64 um detector-bias cascodes
NODES = (25e-15, 55e-15)

FIGURES = ["vtrip_v", "vgs1_v", "r_default_kohm", "tran_freq_khz", "delay_mid_ns"]


def relative_error(load, supply, temperature, frequency, threshold, current, k=SLOPE_FACTOR):
    """Eq. (30): the share of the period that the detector's two delays take."""
    for name, value in (("load", load), ("supply", supply), ("frequency", frequency), ("threshold", threshold),
                        ("current", current), ("k", k), ("absolute temperature", temperature + KELVIN)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"eq. (30) needs a positive {name}, not {value:g}")
    thermal = BOLTZMANN * (temperature + KELVIN) / CHARGE
    return math.sqrt(load * supply * thermal * frequency / (threshold * current * k))


def read_condition(header, pattern, name):
    found = re.findall(pattern, header)
    if len(found) != 1:
        raise MeasureError(f"the run's header gives {name} {len(found)} times, not once")
    return float(found[0])


def read_run(folder):
    """The corner, supply, temperature and the model bench's figures of one run."""
    bench = Path(folder) / "spec" / "model"
    corners = sorted(path for path in bench.glob("*") if path.is_dir()) if bench.is_dir() else []
    if len(corners) != 1:
        raise MeasureError(f"{bench}: {len(corners)} corner folders of the model bench, not one")
    corner = corners[0]
    try:
        header = (corner / "header.spice").read_text()
    except FileNotFoundError:
        raise MeasureError(f"{corner / 'header.spice'}: no such file") from None
    supply = read_condition(header, rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", "vdd")
    temperature = read_condition(header, rf"(?im)^\.temp\s+({NUMBER})\s*$", "the temperature")
    figures = read_log_figures(corner / "command.log", FIGURES)
    return corner.name, supply, temperature, figures


def corner_rows(supply, temperature, figures):
    """The inputs of eq. (30) and the figures of the datasheet's rows at one corner."""
    frequency = figures["tran_freq_khz"] * 1e3
    current = figures["vgs1_v"] / (figures["r_default_kohm"] * 1e3)
    delay = figures["delay_mid_ns"] * 1e-9
    if not delay > 0:
        raise MeasureError(f"the measured delay is {figures['delay_mid_ns']:g} ns, not positive")
    rows = {
        "supply": supply,
        "temperature": temperature,
        "thermal_mv": 1e3 * BOLTZMANN * (temperature + KELVIN) / CHARGE,
        "vtrip_v": figures["vtrip_v"],
        "current_ua": current * 1e6,
        "frequency_khz": frequency / 1e3,
    }
    for load in NODES:
        rows[f"estimate_{load * 1e15:.0f}_pct"] = 100 * relative_error(load, supply, temperature, frequency,
                                                                      figures["vtrip_v"], current)
    rows["delay_ns"] = delay * 1e9
    rows["measured_pct"] = 100 * 2 * delay * frequency
    return rows


LINES = [
    ("supply", "Supply (V)", "{:.3g}"),
    ("temperature", "Temperature (C)", "{:g}"),
    ("thermal_mv", "Vt = kT/q (mV)", "{:.2f}"),
    ("vtrip_v", "Vth, the detector's trip at the default code (V)", "{:.4f}"),
    ("current_ua", "Id, Vgs1/R at the default code (uA)", "{:.4f}"),
    ("frequency_khz", "f, transistors at the default code (kHz)", "{:.2f}"),
    *[(f"estimate_{load * 1e15:.0f}_pct", f"eq. (30) with a {load * 1e15:.0f} fF node, share of the period (%)",
       "{:.2f}") for load in NODES],
    ("delay_ns", "measured td, each half period (ns)", "{:.0f}"),
    ("measured_pct", "measured 2 td over the period (%)", "{:.2f}"),
]


def table(corners, rows):
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"] + [f"     - {corner}" for corner in corners]
    for key, title, form in LINES:
        out.append(f"   * - {title}")
        out += [f"     - {form.format(rows[corner][key])}" for corner in corners]
    return out


def record(output, runs, command):
    corners, rows = [], {}
    for run in runs:
        corner, supply, temperature, figures = read_run(run)
        if corner in rows:
            raise MeasureError(f"two runs at the corner {corner}")
        corners.append(corner)
        rows[corner] = corner_rows(supply, temperature, figures)

    folders = ", ".join(Path(run).as_posix() for run in runs)
    text = [f".. generated by sweeps/detector_delay.py from the runs in {folders}; rerun the make target to renew it", "",
            f"Made by ``{command}`` on {datetime.date.today().isoformat()} from ``signoff sim signoff/kadro.toml "
            "model`` at each corner. The trip, Vgs1 and R come from the bench's block runs of the reference, "
            "ladder and detector schematics, and the frequency and delay from the macro with kadro_core "
            "extracted from its layout and the mirror from its schematic.", "",
            f"The estimate is Relaxation Oscillators, section 1.3.1, eq. (30), with k = {SLOPE_FACTOR:g}, "
            "at the corner's supply and temperature. Id is Iref, which the detector bias copies. The measured "
            "delay runs from the trip to the edge of osc at the default code's slope.", ""]
    text += table(corners, rows) + [""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--command", default="make detector-delay")
    arguments = parser.parse_args()
    try:
        record(arguments.output, arguments.runs, arguments.command)
    except MeasureError as error:
        print(f"detector_delay: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
