#!/usr/bin/env python3
"""Usage: tracking_fit.py CONFIG RUN_FOLDER CONSTANTS RECORD [--command TEXT]

Fits the temperature-tracked code on the drift runs of a signoff run of CONFIG: for every corner, code and
temperature, the relative change of R that brings the frequency back to its 27 C value, over N0 - code units.
Writes the controller's integer constants to CONSTANTS and the fit with its residuals to RECORD."""
import argparse
import datetime
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kadro import tracking
from kadro.errors import MeasureError
from kadro.trim import FRACTION_BITS, TOP
from record import table

REFERENCE = 27
SCALE_BITS = 40

# powers of t = T - 27 and of the code in d(T, code); every term carries t, so d(27, code) = 0
TERMS = ((1, 0), (1, 1), (2, 0), (2, 1))


def read_runs(config, run):
    try:
        corners = [corner["name"] for corner in tomllib.loads(Path(config).read_text())["corner"]]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: no corners to read ({error})") from None
    runs = {}
    for corner in corners:
        path = Path(run) / "spec" / "drift" / corner / "drift.json"
        try:
            runs[corner] = json.loads(path.read_text())
        except FileNotFoundError:
            raise MeasureError(f"{path}: no such file, so corner {corner} left no drift run") from None
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: not JSON ({error})") from None
        if sorted(runs[corner]) != ["codes", "freq_khz", "r_all_kohm", "r_kohm", "supply", "temperatures"]:
            raise MeasureError(f"{path}: keys {sorted(runs[corner])}")
    return runs


def needed_changes(run):
    """(t, code, d, k) at every temperature but 27 C and every code of one corner's run, and N0 at 27 C."""
    temperatures = run["temperatures"]
    if REFERENCE not in temperatures or len(temperatures) < 3:
        raise MeasureError(f"the drift run has temperatures {temperatures}, not 27 C and two more")
    codes = run["codes"]
    ladder = {int(t): np.asarray(values) * 1e3 for t, values in run["r_all_kohm"].items()}
    for t, values in ladder.items():
        if values.shape != (TOP + 1,) or not np.all(np.diff(values) < 0):
            raise MeasureError(f"the ladder at {t} C is not {TOP + 1} falling values")
    n0 = lambda t: TOP * ladder[t][0] / (ladder[t][0] - ladder[t][TOP])
    points = []
    for temperature in temperatures:
        if temperature == REFERENCE:
            continue
        resistance = ladder[temperature]
        unit = (resistance[0] - resistance[TOP]) / TOP
        logs = np.log([resistance[code] for code in codes.values()])
        frequencies = np.log([run["freq_khz"][label][str(temperature)] for label in codes])
        curve = np.polyfit(logs, frequencies, 2)
        for label, code in codes.items():
            goal = math.log(run["freq_khz"][label][str(REFERENCE)])
            # the root of the curve at the frequency of 27 C, nearest this code's own R
            roots = np.roots(curve - np.array([0, 0, goal]))
            roots = roots[np.isreal(roots)].real
            if roots.size == 0:
                raise MeasureError(f"no R at {temperature} C gives the 27 C frequency of code {code}")
            here = math.log(resistance[code])
            needed = math.exp(roots[np.argmin(np.abs(roots - here))])
            slope = -(2 * curve[0] * here + curve[1])
            points.append((temperature - REFERENCE, code, needed, resistance[code], unit, slope))
    return points, n0(REFERENCE)


def trimmed_points(run, target_khz=100.0):
    """The code that gives target_khz at 27 C, from a quadratic in log f against log R through the three codes and
    the ladder, and the needed change of R at that code at every other temperature, quadratic in the code."""
    points, _ = needed_changes(run)
    codes = list(run["codes"].values())
    ladder = np.asarray(run["r_all_kohm"][str(REFERENCE)]) * 1e3
    logs = np.log([ladder[code] for code in codes])
    curve = np.polyfit(logs, np.log([run["freq_khz"][label][str(REFERENCE)] for label in run["codes"]]), 2)
    roots = np.roots(curve - np.array([0, 0, math.log(target_khz)]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= math.log(ladder[TOP]) - 0.1) & (roots <= math.log(ladder[0]) + 0.1)]
    if roots.size != 1:
        raise MeasureError(f"{roots.size} resistances near the ladder give {target_khz:g} kHz at 27 C")
    # fractional code from the ladder, linear between neighbouring codes, run on past its ends
    wanted = math.exp(roots[0])
    step = (ladder[0] - ladder[TOP]) / TOP
    below = int(np.clip(np.searchsorted(-ladder, -wanted) - 1, 0, TOP - 1))
    code27 = below + (ladder[below] - wanted) / (ladder[below] - ladder[below + 1]) if ladder[TOP] <= wanted <= ladder[0] \
        else (ladder[0] - wanted) / step
    trimmed = []
    for temperature in sorted({t for t, *_ in points}):
        entries = [entry for entry in points if entry[0] == temperature]
        shares = [(needed - resistance) / resistance for _, _, needed, resistance, _, _ in entries]
        slopes = [entry[5] for entry in entries]
        trimmed.append((temperature, code27, float(np.polyval(np.polyfit(codes, shares, 2), code27)),
                        float(np.polyval(np.polyfit(codes, slopes, 2), code27))))
    return code27, trimmed


def basis(t, code):
    return np.array([t ** power_t * code ** power_q for power_t, power_q in TERMS], dtype=float)


def solve(rows, targets):
    rows, targets = np.array(rows), np.array(targets)
    return np.linalg.lstsq(rows, targets, rcond=None)[0]


def fit(runs):
    """The constants from the needed change of R at each corner's trimmed code, with the worst residual of that fit
    and of one over the fixed codes 0, default and 255 beside it."""
    n0_by_corner, trimmed, fixed = {}, {}, {}
    for corner, run in runs.items():
        fixed[corner], n0_by_corner[corner] = needed_changes(run)
        trimmed[corner] = trimmed_points(run)
    n0_quarters = round(float(np.mean(list(n0_by_corner.values()))) * (1 << FRACTION_BITS))
    n0 = n0_quarters / (1 << FRACTION_BITS)

    # the d that the formula needs with the one N0: the needed share of R times R / (N0 - code) units
    def needed(share, resistance, unit, code):
        return share * resistance / (unit * (n0 - code))

    rows, targets, where = [], [], []
    for corner, (code27, entries) in trimmed.items():
        ladder = np.asarray(runs[corner]["r_all_kohm"][str(REFERENCE)]) * 1e3
        unit = (ladder[0] - ladder[TOP]) / TOP
        resistance = float(np.interp(code27, np.arange(TOP + 1), ladder))
        for t, code, share, slope in entries:
            rows.append(basis(t, code))
            targets.append(needed(share, resistance, unit, code))
            where.append((corner, t + REFERENCE, code, slope))
    coefficients = solve(rows, targets)

    # integer constants for d * 2**SCALE_BITS in powers of t and of code27 in quarters
    integers = [round(value * 2 ** SCALE_BITS / (1 << FRACTION_BITS) ** power_q)
                for value, (_, power_q) in zip(coefficients, TERMS)]
    temperatures = [t for run in runs.values() for t in run["temperatures"]]
    constants = tracking.Tracking(REFERENCE, min(temperatures), max(temperatures), FRACTION_BITS, SCALE_BITS, n0_quarters,
                                  tuple((power_t, power_q, value) for (power_t, power_q), value in zip(TERMS, integers)))

    # residual as a frequency error, the fit's d against the needed one times the slope of f against R
    residuals = []
    for (corner, temperature, code, slope), target in zip(where, targets):
        drift = sum(value * (temperature - REFERENCE) ** power_t * code ** power_q
                    for value, (power_t, power_q) in zip(coefficients, TERMS))
        residuals.append((corner, temperature, code, 100 * slope * (drift - target), 100 * target))

    # the same form fitted at the fixed codes instead, judged at the trimmed codes
    rows_fixed, targets_fixed = [], []
    for corner, entries in fixed.items():
        for t, code, goal, resistance, unit, slope in entries:
            rows_fixed.append(basis(t, code))
            targets_fixed.append(needed((goal - resistance) / resistance, resistance, unit, code))
    other = solve(rows_fixed, targets_fixed)
    worst_fixed = max(abs(100 * slope * (float(basis(temperature - REFERENCE, code) @ other) - target))
                      for (corner, temperature, code, slope), target in zip(where, targets))
    return constants, n0_by_corner, residuals, worst_fixed


def code_range(constants):
    """The code27 over which the correction stays inside the ladder from -40 to 85 C, from the real formula."""
    inside = []
    for quarters in range(constants.quarters_top + 1):
        code = quarters / (1 << constants.fraction_bits)
        low = code - (constants.n0_quarters / 4 - code) * constants.drift(-40, quarters)
        high = code - (constants.n0_quarters / 4 - code) * constants.drift(85, quarters)
        if low >= -0.5 and high <= TOP + 0.5:
            inside.append(code)
    if not inside:
        raise MeasureError("the correction leaves the ladder at every code27")
    return min(inside), max(inside)


def constants_text(constants, command):
    lines = [f"# Generated by sweeps/tracking_fit.py from the run of `{command}`; rerun that target to renew it.",
             "# d(T, q) * 2**scale_bits is the sum of coefficient * (T - reference_temp)**t * q**q over the terms,",
             "# with q = code27 * 2**fraction_bits and N0 likewise in n0_quarters; T is held to lowest_temp to highest_temp.",
             f"reference_temp = {constants.reference_temp}",
             f"lowest_temp = {constants.lowest_temp}",
             f"highest_temp = {constants.highest_temp}",
             f"fraction_bits = {constants.fraction_bits}",
             f"scale_bits = {constants.scale_bits}",
             f"n0_quarters = {constants.n0_quarters}"]
    for power_t, power_q, value in constants.terms:
        lines += ["", "[[term]]", f"t = {power_t}", f"q = {power_q}", f"coefficient = {value}"]
    return "\n".join(lines) + "\n"


def record_text(constants, n0_by_corner, residuals, worst_fixed, runs, command):
    low, high = code_range(constants)
    worst = max(residuals, key=lambda entry: abs(entry[3]))
    temperatures = sorted({entry[1] for entry in residuals})
    lines = [".. generated by sweeps/tracking_fit.py from the run in build/sweeps/tracking; rerun the make target to "
             "renew it", "",
             f"Made by ``{command}`` on {datetime.date.today().isoformat()}, with kadro_core extracted from its layout "
             "and every other cell from its schematic. Each of the 15 process and passive corners ran the oscillator "
             "at codes 0, the default and 255 at 1.8 V at " + ", ".join(f"{t:g}" for t in runs[next(iter(runs))]["temperatures"])
             + " C, and the ladder at every code at the same temperatures.", "",
             "At each corner the fit finds code27, the code that gives 100 kHz at 27 C, from a quadratic in log f "
             "against log R through the three codes and the ladder. At every other temperature it finds, the same "
             "way, the change of R that gives each code its 27 C frequency again, and takes that change at code27 "
             "from a quadratic in the code. d is that change over R, rescaled to the one N0 of the constants, and "
             "the constants are its least-squares fit over the corners and temperatures. A residual is the fitted d "
             "less the needed one, times the slope of log f against log R, as an error of frequency.", "",
             "Constants (``kadro/tracking.toml``):", ""]
    lines += table(["Constant", "Value"],
                   [["N0 (codes)", f"{constants.n0_quarters / 4:g}"], ["scale_bits", str(constants.scale_bits)]] +
                   [[f"coefficient of t^{power_t} q^{power_q}", str(value)] for power_t, power_q, value in constants.terms])
    lines += ["", f"N0 from the ladder at 27 C runs from {min(n0_by_corner.values()):.2f} to "
              f"{max(n0_by_corner.values()):.2f} codes over the corners. The correction stays inside the ladder "
              f"from -40 to 85 C for code27 from {low:g} to {high:g}.", "",
              f"The largest residual is {worst[3]:+.3f}% at {worst[0]}, {worst[1]:g} C, code27 {worst[2]:.2f}. The "
              f"same terms fitted at the fixed codes instead would leave {worst_fixed:.3f}% at the trimmed codes.", "",
              "Needed d and the fit's residual at each corner's code27 (%):", ""]
    header = ["Corner", "code27"] + [f"d at {t:g} C" for t in temperatures] + [f"residual at {t:g} C" for t in temperatures]
    body = []
    for corner in runs:
        entries = {entry[1]: entry for entry in residuals if entry[0] == corner}
        body.append([corner, f"{entries[temperatures[0]][2]:.2f}"] + [f"{entries[t][4]:+.3f}" for t in temperatures]
                    + [f"{entries[t][3]:+.3f}" for t in temperatures])
    lines += table(header, body)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("run")
    parser.add_argument("constants")
    parser.add_argument("record")
    parser.add_argument("--command", default="make tracking")
    arguments = parser.parse_args()
    try:
        runs = read_runs(arguments.config, arguments.run)
        constants, n0_by_corner, residuals, worst_fixed = fit(runs)
        text = constants_text(constants, arguments.command)
        record = record_text(constants, n0_by_corner, residuals, worst_fixed, runs, arguments.command)
    except MeasureError as error:
        print(f"tracking_fit: {error}", file=sys.stderr)
        return 1
    Path(arguments.constants).write_text(text)
    tracking.load(arguments.constants)
    Path(arguments.record).write_text(record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
