#!/usr/bin/env python3
"""Usage: supply_term_record.py CONFIG RUN_FOLDER LOG OUTPUT [--command TEXT]

Writes the supply terms of a signoff run of sweeps/supply_term.toml as reStructuredText: for each corner,
every block figure at both supplies, each term's change of the period and its share of the loop's change."""
import argparse
import datetime
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro.errors import MeasureError
from kadro.logfile import read_log_figures
from kadro.supply_term import SHARE_FLOOR, STEP, TERMS, shares

BENCH = "supply_term"
PLACES = ("1v62", "1v98")

# figure, words, unit, and the term that it sets
FIGURES = [
    ("iref", "Iref = Vgs1/R, DC", "nA", "iref"),
    ("vgs1", "Vgs1, DC", "mV", None),
    ("mirror", "Ic/Iref, charge output held at 0.3 V, DC", "", "mirror"),
    ("vtrip", "Detector trip, mean of both, DC sweep at their own bias", "mV", "vtrip"),
    ("step", "Start step, ideal charge current", "mV", "step"),
    ("delay", "td, trip to the osc edge, ideal charge current", "ns", "delay"),
    ("cramp", "Cramp, ideal charge current", "pF", None),
    ("half", "Half period from the terms", "us", None),
    ("freq", "Loop frequency, kadro_osc", "kHz", None),
]
WORDS = {"iref": "Iref", "mirror": "Ic/Iref", "vtrip": "Detector trip", "step": "Start step", "delay": "td",
         "rest": "Rest"}


class RecordError(Exception):
    pass


def read_corners(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML ({error})") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners or BENCH not in [bench.get("name") for bench in config.get("bench", [])]:
        raise RecordError(f"{path}: needs [[corner]] entries and the bench {BENCH}")
    return corners


def verdict(path):
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file, so the run's verdict is unknown") from None
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise RecordError(f"{path}: the last line is no verdict")
    return lines[-1]


def figure_names():
    names = ["trim_default", "loop_change_pct"]
    for name, _, unit, _ in FIGURES:
        suffix = f"_{unit.lower()}" if unit else ""
        names += [f"{name}_{place}{suffix}" for place in PLACES]
    return names + [f"{term}_term_pct" for term in TERMS]


def corner_figures(run, corner):
    path = Path(run) / "spec" / BENCH / corner / "command.log"
    try:
        figures = read_log_figures(path, figure_names())
        figures["shares"] = shares({term: figures[f"{term}_term_pct"] for term in TERMS}, figures["loop_change_pct"])
    except MeasureError as error:
        raise RecordError(str(error)) from None
    return figures


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for entries in [header, *lines]:
        out.append(f"   * - {entries[0]}")
        out += [f"     - {entry}" for entry in entries[1:]]
    return out


def share(figures, term):
    return "" if figures["shares"] is None else f"{figures['shares'][term]:.0f}"


def corner_table(figures):
    header = ["Figure", "Unit", "1.62 V", "1.98 V", "Period change (%)", "Share of the loop's change (%)"]
    lines = []
    for name, words, unit, term in FIGURES:
        suffix = f"_{unit.lower()}" if unit else ""
        low, high = (figures[f"{name}_{place}{suffix}"] for place in PLACES)
        change = [f"{figures[f'{term}_term_pct']:.3f}", share(figures, term)] if term else ["", ""]
        lines.append([words, unit, f"{low:.5g}", f"{high:.5g}", *change])
    lines.append(["Rest, the loop beyond the terms", "", "", "", f"{figures['rest_term_pct']:.3f}",
                  share(figures, "rest")])
    lines.append(["Loop", "", "", "", f"{figures['loop_change_pct']:.3f}",
                  "" if figures["shares"] is None else "100"])
    return table(header, lines)


def summary_table(corners, figures):
    header = ["Term", *corners]
    lines = [[WORDS[term], *[f"{figures[corner][f'{term}_term_pct']:.3f}" for corner in corners]] for term in TERMS]
    lines.append(["Loop", *[f"{figures[corner]['loop_change_pct']:.3f}" for corner in corners]])
    return table(header, lines)


def record(config, run, log, output, command):
    corners = read_corners(config)
    last = verdict(log)
    figures = {corner: corner_figures(run, corner) for corner in corners}
    codes = {int(figures[corner]["trim_default"]) for corner in corners}
    if len(codes) != 1:
        raise RecordError(f"the corners ran at the codes {sorted(codes)}, not at one default code")
    codes = codes.pop()

    text = [f".. generated by sweeps/supply_term_record.py from the run in {Path(run).as_posix()}; "
            "rerun the make target to renew it", "",
            "Supply terms of the frequency", "=============================", "",
            f"Made by ``{command}`` on {datetime.date.today().isoformat()}, with kadro_core extracted from its "
            f"layout and every other cell from its schematic, at the default code {codes}. "
            f"The run ended with ``{last}``.", "",
            "At each corner the bench runs kadro_osc at 1.62 and 1.98 V and splits the change of its period into "
            "terms, each from a block run at both supplies. A DC run of kadro_ref, kadro_res, kadro_mirror, "
            "kadro_switch and kadro_det gives Iref through R, the charge output's current into a ramp held at "
            "0.3 V, and the trips of both detectors, swept together about Vgs1 at their bias from the reference. "
            "A transient of the extracted core, its charge input fed by an ideal current equal to that DC output, "
            "gives Cramp, the start step of each ramp and td, the delay from the ramp crossing its detector's DC "
            "trip to the osc edge. "
            "Each term is the period's change from that figure alone, in percent, weighted by its share of the "
            "half period. The rest is the loop's change less the terms, which covers Cramp and the charge "
            "output's own node, left out by the ideal current. A positive term lengthens the period at "
            f"1.98 V. A share is given where the loop changes by {SHARE_FLOOR:g}% or more. Every transient "
            f"takes steps of at most {STEP * 1e9:g} ns, since at longer ones the latch can flip before its "
            "trip.", ""]
    text += ["Period change from 1.62 to 1.98 V by term (%):", ""] + summary_table(corners, figures) + [""]
    for corner in corners:
        text += [f"Corner ``{corner}``:", ""] + corner_table(figures[corner]) + [""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("run")
    parser.add_argument("log", help="what signoff printed")
    parser.add_argument("output")
    parser.add_argument("--command", default="make supply-term")
    arguments = parser.parse_args()
    try:
        record(arguments.config, arguments.run, arguments.log, arguments.output, arguments.command)
    except RecordError as error:
        print(f"supply_term_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
