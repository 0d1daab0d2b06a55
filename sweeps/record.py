#!/usr/bin/env python3
"""Usage: record.py CONFIG RUN_FOLDER LOG OUTPUT [--command TEXT] [--typical CORNER] [--note TEXT]

Writes the figures of a signoff run of a sweep configuration as
reStructuredText: signoff's own table of rows with their status, then every
figure by corner, with every figure that is absent. With --typical, each
figure also gets its minimum, typical and maximum over the corners, beside
signoff's own words for each row; a figure absent anywhere then stops the record.
With --note, a sentence of the maker's follows the first line, such as the
state of the netlist that the run was made on."""
import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path


class RecordError(Exception):
    pass


def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML ({error})") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    typical = [corner["name"] for corner in config.get("corner", []) if corner.get("process") == "tt"]
    rows = config.get("spec", [])
    if not corners or not rows:
        raise RecordError(f"{path}: a sweep needs its own [[corner]] and [[spec]] entries")

    # a row runs at its own corners; one with samples and none named runs at the typical corner
    for row in rows:
        row.setdefault("corners", typical if row.get("samples") else corners)
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return corners, rows, drawn


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file, so the run left no figures") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise RecordError(f"{path}: columns {reader.fieldnames}, not row,where,value,unit,netlist")
    values = []
    for number, entry in enumerate(reader, 2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise RecordError(f"{path}: line {number} holds {entry['value']!r}, not a number") from None
        match = re.fullmatch(r"(\S+((?: \w+=\S+)*))(?: sample (\d+))?", entry["where"] or "")
        if not match or not math.isfinite(value):
            raise RecordError(f"{path}: line {number} cannot be read")
        values.append((entry["row"], match[1], int(match[3]) if match[3] else None, value, entry["netlist"]))
    return values


def read_status(run):
    """signoff's table of rows, limits and status, as it wrote it."""
    path = Path(run) / "spec" / "table.md"
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file, so the run left no status") from None
    rows = [[entry.strip() for entry in line.strip("|").split("|")] for line in lines]
    if len(rows) < 3 or rows[0][0] != "Row" or any(len(row) != len(rows[0]) for row in rows):
        raise RecordError(f"{path}: not a table of rows")
    return [rows[0], *rows[2:]]


def verdict(path):
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file, so the run's verdict is unknown") from None
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise RecordError(f"{path}: the last line is no verdict")
    return lines[-1]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def cell(value):
    return "no figure" if value is None else f"{value:.4g}"


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for entries in [header, *lines]:
        out.append(f"   * - {entries[0]}")
        out += [f"     - {entry}" for entry in entries[1:]]
    return out


def places(corner, values):
    """The corner, or each of its swept conditions (tt sag_v=1.2) in the order met."""
    found = [where for _, where, _, _, _ in values if where.split()[0] == corner]
    return list(dict.fromkeys(found)) or [corner]


def heading(row):
    unit = f" ({row['unit']})" if row.get("unit") else ""
    return f"{row['name']}{unit}, {limit_text(row)}"


def corner_tables(corners, rows, values):
    """One table for each bench, a line for each corner and condition that it ran."""
    out = []
    benches = dict.fromkeys(row["figure"].split(".")[0] for row in rows)
    for bench in benches:
        chosen = [row for row in rows if row["figure"].split(".")[0] == bench]
        names = {row["name"] for row in chosen}
        mine = [entry for entry in values if entry[0] in names]
        found = {(name, where): value for name, where, sample, value, _ in mine if sample is None}
        lines = []
        for corner in corners:
            applies = [corner in row["corners"] for row in chosen]
            if any(applies):
                lines += [[where, *[cell(found.get((row["name"], where))) if runs else "not run"
                                    for row, runs in zip(chosen, applies)]] for where in places(corner, mine)]
        out += [f"Bench ``{bench}``:", ""] + table(["Corner", *map(heading, chosen)], lines) + [""]
    return out


def sample_table(corners, rows, values):
    header = ["Row", "Corner", "Samples", "Least", "Mean", "Greatest", "Sigma"]
    lines = []
    for row in rows:
        for corner in [corner for corner in corners if corner in row["corners"]]:
            drawn = [value for name, where, sample, value, _ in values
                     if name == row["name"] and where == corner and sample is not None]
            if not drawn:
                lines.append([row["name"], corner, "0", "no figure", "", "", ""])
                continue
            mean = sum(drawn) / len(drawn)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in drawn) / max(len(drawn) - 1, 1))
            lines.append([row["name"], corner, str(len(drawn)), f"{min(drawn):.4g}", f"{mean:.4g}",
                          f"{max(drawn):.4g}", f"{sigma:.3g}"])
    return table(header, lines)


def row_points(row, values):
    """The row's figure at each of its corners, where every one must be present."""
    if row.get("at"):
        raise RecordError(f"row {row['name']}: the summary takes rows without at conditions")
    found = {where: value for name, where, sample, value, _ in values if name == row["name"] and sample is None}
    missing = [corner for corner in row["corners"] if corner not in found]
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise RecordError(f"row {row['name']}: no figure at {shown}")
    return {corner: found[corner] for corner in row["corners"]}


def figure_points(corners, rows, values):
    """Each figure at every corner where a row runs it, in the configuration's corner order."""
    figures = {}
    for row in rows:
        points = figures.setdefault(row["figure"], {})
        for corner, value in row_points(row, values).items():
            if corner in points and points[corner] != value:
                raise RecordError(f"{row['figure']} at {corner}: rows give {points[corner]:g} and {value:g}")
            points[corner] = value
    return {figure: [(corner, points[corner]) for corner in corners if corner in points]
            for figure, points in figures.items()}


def extreme_table(corners, rows, values, typical):
    header = ["Figure", "Unit", "Corners", "Minimum", "At", "Typical", "Maximum", "At"]
    units = {row["figure"]: row.get("unit", "") for row in rows}
    lines = []
    for figure, points in figure_points(corners, rows, values).items():
        if typical not in dict(points):
            raise RecordError(f"{figure}: no figure at the typical corner {typical}")

        # ties go to the first corner in the configuration's order
        least = min(points, key=lambda point: point[1])
        greatest = max(points, key=lambda point: point[1])
        lower, upper = (least[0], greatest[0]) if least[1] != greatest[1] else ("every corner", "every corner")
        lines.append([f"``{figure}``", units[figure], str(len(points)), cell(least[1]), lower,
                      cell(dict(points)[typical]), cell(greatest[1]), upper])
    return table(header, lines)


def read_words(run):
    """signoff's own sentence for each row: its worst, its range and how many points lie outside."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        words = {item["name"]: item["text"] for item in items}
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file, so the run left no report") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: no spec items with a name and a text ({error})") from None
    return words


def summary(corners, rows, values, words, typical):
    if typical not in corners:
        raise RecordError(f"the typical corner {typical} is not among the configuration's corners")
    plain = [row for row in rows if not row.get("samples")]
    text = [f"Minimum, typical ({typical}) and maximum of each figure over the corners where it is run. "
            "Each extreme names its corner, and a tie the first in the configuration's order.", ""]
    text += extreme_table(corners, plain, values, typical) + [""]
    missing = [row["name"] for row in plain if row["name"] not in words]
    if missing:
        raise RecordError(f"signoff's report has no item for the rows {', '.join(missing)}")
    lines = [[row["name"], words[row["name"]]] for row in plain]
    text += ["Each row as signoff reported it, with the count of points outside its limit:", ""]
    text += table(["Row", "signoff"], lines) + [""]
    return text


def record(config, run, log, output, command, typical=None, note=None):
    corners, rows, drawn = read_config(config)
    values = read_values(run)
    status = read_status(run)
    last = verdict(log)
    plain = [row for row in rows if not row.get("samples")]
    sampled = [row for row in rows if row.get("samples")]

    text = [f".. generated by sweeps/record.py from the run in {Path(run).as_posix()}; rerun the make target to renew it", ""]
    netlists = (f"{', '.join(drawn)} extracted from its layout, every other cell from its schematic" if drawn
                else "every cell from its schematic")
    text += [f"Made by ``{command}`` on {datetime.date.today().isoformat()}, with {netlists}. "
             f"The run ended with ``{last}``.", ""]
    if note is not None:
        if not note.strip() or "\n" in note:
            raise RecordError("a note is one line of text")
        text += [note.strip(), ""]
    text += ["Rows as signoff judged them:", ""] + table(status[0], status[1:]) + [""]
    if typical:
        text += summary(corners, rows, values, read_words(run), typical)
    if plain:
        text += corner_tables(corners, plain, values)
    if sampled:
        text += sample_table(corners, sampled, values) + [""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("run")
    parser.add_argument("log", help="what signoff printed")
    parser.add_argument("output")
    parser.add_argument("--command", default="make")
    parser.add_argument("--typical", help="corner of the typical column; adds the extremes and signoff's words for each row")
    parser.add_argument("--note", help="a sentence written after the first line")
    arguments = parser.parse_args()
    try:
        record(arguments.config, arguments.run, arguments.log, arguments.output, arguments.command,
               arguments.typical, arguments.note)
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
