import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kadro.edges import find_edges
from kadro.errors import MeasureError
from kadro.logfile import read_log_figures
from kadro.trim import BITS, CODES
from kadro.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRIM_REGISTER = ROOT / "benches/trim_register.inc"
RESISTOR = ROOT / "cells/kadro_res.spice"

# The slowest code at high passives, ff and hot runs near 55 kHz. A ramp run lasts nine of
# its halves after the start.
LOWEST_FREQUENCY = 50e3

# The detector is swept this far either side of Vgs1 at the default code. Every DC point of
# the reference takes some hundred Newton steps, so a sweep from 0.2 V costs minutes cold.
TRIP_WINDOW = 0.12

# Slope, current and Cramp are read between these fractions of Vtrip, clear of the step
# that the ichg node gives a fresh ramp and of the bend at the trip.
RAMP_WINDOW = (0.1, 0.9)

# A DC solution of the reference can land on its latched state, with gate2 at VDD and N2 out
# of saturation. A point runs where vbp stands this far over vn, as the loop bench asks.
N2_HEADROOM = 0.1

# The ladder fit must place R within this share of the smallest step at every code, and
# Vgs1 within this many volts, or the model cannot stand for the ladder.
LADDER_RESIDUAL = 0.05
VGS1_RESIDUAL = 3e-3


@dataclass
class RampFigures:
    capacitance: float
    current: float
    slope: float
    step: float
    delay: float
    ramps: int


@dataclass
class LadderFit:
    open_resistance: float
    drops: np.ndarray
    vgs1_open: float
    vgs1_swing: float
    worst_resistance: float
    worst_vgs1: float

    def resistance(self, code):
        return self.open_resistance - float(np.dot(code_bits(code), self.drops))

    def vgs1(self, code):
        return self.vgs1_open + self.vgs1_swing * float(np.log(self.open_resistance / self.resistance(code)))


@dataclass
class BiasFigures:
    vgs1: float
    trips: dict
    ladder: LadderFit
    resistance: np.ndarray
    vn: np.ndarray


# trim codes

def code_bits(code):
    code = np.asarray(code)
    return (code[..., None] >> np.arange(BITS)) & 1


def default_trim_code(path=TRIM_REGISTER):
    """The reset value of the controller's trim register, which every untrimmed figure is judged at."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    found = re.findall(r"(?im)^\.param\s+trim_code\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{path} gives trim_code {len(found)} times, not once")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) >= CODES:
        raise MeasureError(f"{path} gives trim_code = {found[0]}, not a code from 0 to {CODES - 1}")
    return int(found[0])


# measurements

def trip_voltage(vin, trip, threshold):
    """The input at which the detector's output first rises through threshold on a rising sweep."""
    vin = np.asarray(vin, dtype=float)
    trip = np.asarray(trip, dtype=float)
    if vin.size < 2 or np.any(np.diff(vin) <= 0):
        raise MeasureError("the detector is not given on a rising sweep of its input")
    if trip[0] >= threshold:
        raise MeasureError(f"the detector's output starts at {trip[0]:.4g} V, above {threshold:.4g} V, at {vin[0]:g} V in")
    above = np.flatnonzero(trip >= threshold)
    if above.size == 0:
        raise MeasureError(f"the detector never trips between {vin[0]:g} and {vin[-1]:g} V in")
    after = above[0]
    before = after - 1
    return float(vin[before] + (threshold - trip[before]) * (vin[after] - vin[before]) / (trip[after] - trip[before]))


def running(vn, vbp, ref_ok, supply):
    """The points where the reference runs: N2 saturated and ref_ok high."""
    vn, vbp, ref_ok = (np.asarray(values, dtype=float) for values in (vn, vbp, ref_ok))
    return (vbp - vn >= N2_HEADROOM) & (ref_ok >= 0.9 * supply)


def running_trip(vin, trip, runs, threshold):
    """The detector's trip from the points of its sweep where the reference runs, which must hold both sides of it."""
    vin, trip, runs = np.asarray(vin, dtype=float), np.asarray(trip, dtype=float), np.asarray(runs, dtype=bool)
    if vin.shape != trip.shape or vin.shape != runs.shape:
        raise MeasureError("the detector's sweep gives columns of unequal length")
    kept = np.flatnonzero(runs)
    value = trip_voltage(vin[kept], trip[kept], threshold)
    after = int(np.searchsorted(vin, value))
    if after == 0 or after >= vin.size or not (runs[after - 1] and runs[after]):
        raise MeasureError(f"the reference leaves its running state beside the detector's trip at {value:.4g} V")
    return value


def ladder_points(sweeps):
    """R and Vgs1 at every code, each from the first sweep in which the reference runs at that code.

    A sweep gives code (of either sign, as swept), resistance, vn and runs, each an array over every code."""
    resistance = np.full(CODES, np.nan)
    vgs1 = np.full(CODES, np.nan)
    for sweep in sweeps:
        codes = np.abs(np.asarray(sweep["code"], dtype=float))
        if codes.shape != (CODES,) or np.any(np.sort(codes) != np.arange(CODES)):
            raise MeasureError(f"a sweep of the ladder gives {codes.size} points, not each of the {CODES} codes once")
        order = np.argsort(codes)
        fresh = np.isnan(vgs1) & np.asarray(sweep["runs"], dtype=bool)[order]
        resistance[fresh] = np.asarray(sweep["resistance"], dtype=float)[order][fresh]
        vgs1[fresh] = np.asarray(sweep["vn"], dtype=float)[order][fresh]
    missing = np.flatnonzero(np.isnan(vgs1))
    if missing.size:
        raise MeasureError(f"the reference runs at code {missing[0]} in no sweep of the ladder")
    return resistance, vgs1


def ladder_fit(codes, resistance, vgs1):
    """R(code) as R at code 0 less what each closed switch takes out, and Vgs1 as a log law in R, from every code."""
    codes = np.asarray(codes, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    vgs1 = np.asarray(vgs1, dtype=float)
    if codes.shape != (CODES,) or resistance.shape != (CODES,) or vgs1.shape != (CODES,):
        raise MeasureError(f"the ladder is given at {codes.size} codes, not {CODES}")
    if np.any(codes != np.arange(CODES)):
        wrong = int(np.argmax(codes != np.arange(CODES)))
        raise MeasureError(f"entry {wrong} of the ladder is code {codes[wrong]:g}, not {wrong}")
    if np.any(resistance <= 0) or np.any(vgs1 <= 0):
        raise MeasureError(f"the ladder gives R down to {resistance.min():.6g} ohm and Vgs1 down to {vgs1.min():.4g} V")

    # R
    bits = code_bits(np.arange(CODES)).astype(float)
    terms = np.column_stack([np.ones(CODES), -bits])
    solution = np.linalg.lstsq(terms, resistance, rcond=None)[0]
    open_resistance, drops = float(solution[0]), solution[1:]
    if np.any(drops <= 0):
        bit = int(np.argmin(drops))
        raise MeasureError(f"closing the switch of bit {bit} changes R by {-drops[bit]:.4g} ohm, not a drop")
    worst_resistance = float(np.max(np.abs(resistance - terms @ solution)))
    if worst_resistance > LADDER_RESIDUAL * drops.min():
        raise MeasureError(f"the ladder fit misses R by up to {worst_resistance:.4g} ohm, over "
                           f"{LADDER_RESIDUAL:g} of the smallest step ({drops.min():.4g} ohm)")

    # Vgs1
    spread = np.log(open_resistance / (terms @ solution))
    law = np.column_stack([np.ones(CODES), spread])
    vgs1_open, swing = np.linalg.lstsq(law, vgs1, rcond=None)[0]
    worst_vgs1 = float(np.max(np.abs(vgs1 - law @ (vgs1_open, swing))))
    if worst_vgs1 > VGS1_RESIDUAL:
        raise MeasureError(f"Vgs1 leaves its log law in R by up to {worst_vgs1 * 1e3:.3g} mV, "
                           f"over {VGS1_RESIDUAL * 1e3:g} mV")
    return LadderFit(open_resistance, drops, float(vgs1_open), float(swing), worst_resistance, worst_vgs1)


def rising_crossings(time, values, level):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    index = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def charge_between(time, current, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def ramp_figures(time, ramp, osc, current, vtrip, threshold, toward, settle):
    """Cramp, charge current, slope, start step and detector delay of the ramps that begin after settle.

    The ramp ends at the osc edge toward 'rise' or 'fall' and begins at the edge before it. The start
    step is the ramp's line through the window, taken back to the edge that began the ramp."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    low, high = (fraction * vtrip for fraction in RAMP_WINDOW)
    if toward not in ("rise", "fall"):
        raise MeasureError(f"an osc edge is 'rise' or 'fall', not {toward!r}")
    edges = find_edges(time, osc, threshold)
    ends, begins = (edges.rising, edges.falling) if toward == "rise" else (edges.falling, edges.rising)
    highs = rising_crossings(time, ramp, high)
    trips = rising_crossings(time, ramp, vtrip)

    ramps = []
    for crossing in rising_crossings(time, ramp, low):
        begin = begins[begins < crossing]
        top = highs[highs > crossing]
        trip = trips[trips > crossing]
        if begin.size == 0 or begin[-1] < settle or top.size == 0 or trip.size == 0:
            continue
        end = ends[ends > trip[0]]
        if end.size == 0 and time[-1] - trip[0] < trip[0] - begin[-1]:
            continue
        if end.size == 0:
            raise MeasureError(f"no osc edge follows the trip at {trip[0] * 1e6:.4g} us, so the oscillator has stopped")
        if ends[(ends > begin[-1]) & (ends < trip[0])].size:
            raise MeasureError(f"osc ends the ramp that began at {begin[-1] * 1e6:.4g} us before it trips")

        charge = charge_between(time, current, crossing, top[0])
        slope = (high - low) / (top[0] - crossing)
        ramps.append((charge / (high - low), charge / (top[0] - crossing), slope,
                      low - slope * (crossing - begin[-1]), end[0] - trip[0]))
    if len(ramps) < 2:
        raise MeasureError(f"{len(ramps)} whole ramps after {settle * 1e6:g} us, fewer than 2")

    capacitance, mean_current, slope, step, delay = np.mean(ramps, axis=0)
    if not capacitance > 0:
        raise MeasureError(f"the charge current into the ramp averages {mean_current:.4g} A")
    return RampFigures(float(capacitance), float(mean_current), float(slope), float(step), float(delay), len(ramps))


# decks

def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"no subcircuit {name}")
    return found[0]


def kit_cells(*names):
    library = Path(os.environ["PDK_ROOT"], KIT_CELLS).read_text()
    return "\n".join(subcircuit(library, name) for name in names)


def resistor_cell(netlist):
    """kadro_res for a deck, unless the netlist brings it."""
    text = Path(netlist).read_text()
    return "" if re.search(r"(?im)^\.subckt\s+kadro_res\s", text) else f".include {RESISTOR}"


def trim_pins():
    return " ".join(f"trim{bit}" for bit in range(BITS))


def trim_register(code, level="vccd"):
    """The trim pins held at one code, each from a kit buffer on the digital supply, whose level is given."""
    lines = [f"* trim register at code {code}"]
    for bit in range(BITS):
        lines.append(f"vbit{bit} bit{bit} 0 {{{level} * {code >> bit & 1}}}")
        lines.append(f"xbit{bit} bit{bit} 0 0 vdig vdig trim{bit} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def decoded_trim_gates():
    """Trim gates from the voltage of node code, of either sign, so that one dc sweep steps through the codes."""
    return "\n".join(
        f"btrim{bit} trim{bit} 0 v = {{vccd}} * (floor((abs(v(code)) + 0.5) / {2 ** bit})"
        f" - 2 * floor((abs(v(code)) + 0.5) / {2 ** (bit + 1)}))"
        for bit in range(BITS))


def ladder_deck(header, netlist, temperatures, supply):
    """R at every code, biased by the reference at supply, one dc sweep at each temperature into ladder_T.txt."""
    sweeps = "\n".join(f"option temp={temperature:g}\ndc vcode {start} {stop} 1\n"
                        f"let resistance = v(ladder) / i(vsense)\n"
                        f"wrdata {ladder_record(temperature, direction)} resistance v(vn) v(vbp) v(ref_ok)"
                        for temperature in temperatures
                        for direction, start, stop in (("up", 0, CODES - 1), ("down", 1 - CODES, 0)))
    return f"""* kadro block runs: the ladder at every code
.include {header}
.include {netlist}
{resistor_cell(netlist)}

vsupply vdd 0 {supply:g}
vdigital vdig 0 {supply:g}
ven en 0 {supply:g}

xref vdd 0 en vbp vbc vn ref_ok kadro_ref
xmirror vdd 0 en vbp vbc vn ichg idet1 idet2 kadro_mirror
vsense vn ladder 0
xres 0 ladder {trim_pins()} kadro_res
vcharge ichg 0 0.45
vdetector1 idet1 0 0.6
vdetector2 idet2 0 0.6

vcode code 0 0
{decoded_trim_gates()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
{sweeps}
quit
.endc
.end
"""


def ladder_record(temperature, direction):
    return f"ladder_{'m' if temperature < 0 else ''}{abs(temperature):g}c_{direction}.txt"


def bias_deck(header, netlist, codes):
    decoded = decoded_trim_gates()
    trips = "\n".join(f"alter vcode dc={code}\ndc vin $lowest $highest 0.001\n"
                      f"wrdata trip_{code}.txt v(trip1) v(vn) v(vbp) v(ref_ok)"
                      for code in codes)
    return f"""* kadro block runs: ladder, Vgs1 and detector trip
.include {header}
.include {netlist}
{resistor_cell(netlist)}

vsupply vdd 0 {{vdd}}
vdigital vdig 0 {{vccd}}
ven en 0 {{vccd}}

* the reference across the ladder, its current read through vsense
xref vdd 0 en vbp vbc vn ref_ok kadro_ref
xmirror vdd 0 en vbp vbc vn ichg idet1 idet2 kadro_mirror
vsense vn ladder 0
xres 0 ladder {trim_pins()} kadro_res

* trim gates decoded from one code, swept up from 0 and then down from -255
vcode code 0 {codes[0]}
{decoded}

* charge output through its steering switch into a ramp held at mid-range
vsteer1 chg1_b 0 0
vsteer2 chg2_b 0 {{vdd}}
vempty1 dis1 0 0
vempty2 dis2 0 0
xswitch vdd 0 ichg ramp1 ramp2 chg1_b chg2_b dis1 dis2 kadro_switch
vramp1 ramp1 0 0.3
vramp2 ramp2 0 0

* detector at its own bias; its load only matters once it moves, in the ramp runs
vin vin_source 0 0
rin vin_source vin 1k
xdet1 vdd 0 en vin idet1 trip1 kadro_det
xdet2 vdd 0 en 0 idet2 trip2 kadro_det

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print v(vn)
print v(vbp)
print v(ref_ok)
print v(vdd)
let lowest = v(vn) - {TRIP_WINDOW}
let highest = v(vn) + {TRIP_WINDOW}
set lowest = "$&lowest"
set highest = "$&highest"
{trips}
dc vcode 0 {CODES - 1} 1
let resistance = v(ladder) / i(vsense)
wrdata ladder_up.txt resistance v(vn) v(vbp) v(ref_ok)
dc vcode {1 - CODES} 0 1
let resistance = v(ladder) / i(vsense)
wrdata ladder_down.txt resistance v(vn) v(vbp) v(ref_ok)
quit
.endc
.end
"""


def ramp_deck(header, netlist, code, stop, record):
    return f"""* kadro block runs: ramps of the macro at trim code {code}
.include {header}
.include {netlist}
{kit_cells("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")}

vsupply vdd 0 {{vdd}}
vdigital vdig 0 {{vccd}}
ven en_b 0 pwl(0 {{vccd}} 1u {{vccd}} 1.001u 0)
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1
{trim_register(code)}

* the macro as kadro_osc wires it, with an ammeter in ichg
xcore vdd 0 en vbp vbc vn ichg idet1 idet2 osc ref_ok {trim_pins()} kadro_core
xmirror vdd 0 en vbp vbc vn mirror idet1 idet2 kadro_mirror
vcharge mirror ichg 0
xload osc 0 0 vdig vdig osc_out sky130_fd_sc_hd__buf_1
xok ref_ok 0 0 vdig vdig ok_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(en) v(xcore.c1) v(xcore.c2) v(osc) v(ref_ok) i(vcharge)
tran 20n {stop * 1e6:.6g}u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {record} v(en) v(xcore.c1) v(xcore.c2) v(osc) v(ref_ok) i(vcharge)
quit
.endc
.end
"""


def oscillator_deck(header, netlist, stop, code, record="osc.txt", points=None, supply=None, step=20e-9):
    """kadro_osc at one code: one run at the corner into record, or one run at each (temperature, supply,
    record) of points, with both supplies following the point. A point of four entries adds its own code. With
    supply, both supplies stand at it from the start in place of the corner's. step is the longest time step."""
    if supply is None:
        analog, digital, level = "{vdd}", "{vccd}", "vccd"
    else:
        analog = digital = level = f"{supply:g}"
    if points is None:
        runs = [f"tran {step * 1e9:g}n {stop * 1e6:.6g}u 0 {step * 1e9:g}n\nwrdata {record} v(osc)"]
    else:
        runs = []
        for point in points:
            temperature, supply, name = point[:3]
            bits = "".join(f"alter vbit{bit} dc={supply * (point[3] >> bit & 1):g}\n" for bit in range(BITS)) \
                if len(point) > 3 else ""
            runs.append(f"""option temp={temperature:g}
alter vdda dc={supply:g}
alter vdig dc={supply:g}
alter @ven[pwl] = [ 0 {supply:g} 1u {supply:g} 1.001u 0 ]
{bits}tran {step * 1e9:g}n {stop * 1e6:.6g}u 0 {step * 1e9:g}n
wrdata {name} v(osc)""")
    newline = "\n"
    return f"""* kadro oscillator, transistors, at trim code {code}
.include {header}
.include {netlist}
.include {ROOT / "cells/kadro_osc.spice"}
{kit_cells("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")}

vdda vdda 0 {analog}
vdig vdig 0 {digital}
ven en_b 0 pwl(0 {digital} 1u {digital} 1.001u 0)
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1
{trim_register(code, level)}
xdut vdda 0 en osc ref_ok {trim_pins()} kadro_osc
xload osc 0 0 vdig vdig osc_out sky130_fd_sc_hd__buf_1
croute osc_out 0 20f

.control
set num_threads=1
* At reltol=1e-4 some cycles come out 0.23% short, so the period is taken at 3e-5
option reltol=3e-5
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(osc)
{newline.join(runs)}
quit
.endc
.end
"""


# runs

def simulate(folder, name, text):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|simulation\(s\) aborted|[Tt]imestep too small", run.stdout + run.stderr):
        raise MeasureError(f"ngspice failed on {name}.sp, see {log}")
    return log


def bias_figures(folder, header, netlist, supply, default, codes):
    """The operating point at the default code, the detector's trip at each of codes, and the ladder at every code."""
    folder = Path(folder)
    codes = list(dict.fromkeys([default, *codes]))
    log = simulate(folder, "bias", bias_deck(header, netlist, codes))
    point = read_log_figures(log, ["v(vn)", "v(vbp)", "v(ref_ok)", "v(vdd)"])
    if not running(point["v(vn)"], point["v(vbp)"], point["v(ref_ok)"], supply):
        raise MeasureError(f"the reference is not running at the operating point: {point}")

    def runs(table):
        return running(table.column("v(vn)"), table.column("v(vbp)"), table.column("v(ref_ok)"), supply)

    trips = {}
    for code in codes:
        sweep = read_wrdata(folder / f"trip_{code}.txt", scale="v-sweep")
        try:
            trips[code] = running_trip(sweep.scale, sweep.column("v(trip1)"), runs(sweep), supply / 2)
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None

    sweeps = []
    for direction in ("up", "down"):
        table = read_wrdata(folder / f"ladder_{direction}.txt", scale="v-sweep")
        sweeps.append({"code": table.scale, "resistance": table.column("resistance"), "vn": table.column("v(vn)"),
                       "runs": runs(table)})
    resistance, vn = ladder_points(sweeps)
    fit = ladder_fit(np.arange(CODES), resistance, vn)
    return BiasFigures(point["v(vn)"], trips, fit, resistance, vn)


def ladder_resistance(folder, header, netlist, temperatures, supply):
    """R at every code at each temperature, each code from a sweep in which the reference runs there."""
    folder = Path(folder)
    simulate(folder, "ladder", ladder_deck(header, netlist, temperatures, supply))
    resistance = {}
    for temperature in temperatures:
        sweeps = []
        for direction in ("up", "down"):
            table = read_wrdata(folder / ladder_record(temperature, direction), scale="v-sweep")
            runs = running(table.column("v(vn)"), table.column("v(vbp)"), table.column("v(ref_ok)"), supply)
            sweeps.append({"code": table.scale, "resistance": table.column("resistance"), "vn": table.column("v(vn)"),
                           "runs": runs})
        try:
            resistance[temperature] = ladder_points(sweeps)[0]
        except MeasureError as error:
            raise MeasureError(f"{temperature:g} C: {error}") from None
    return resistance


def ramp_run(folder, header, netlist, code, vtrip, supply):
    """Ramp figures of the macro at one code, both capacitors together, and the reference's start."""
    stop = 1e-6 + 9 / LOWEST_FREQUENCY / 2
    name = f"ramps_{code}"
    simulate(folder, name, ramp_deck(header, netlist, code, stop, f"{name}.txt"))
    table = read_wrdata(Path(folder) / f"{name}.txt")
    table.check_reaches(stop)

    osc, current = table.column("v(osc)"), table.column("i(vcharge)")
    halves = [ramp_figures(table.scale, table.column(f"v(xcore.{node})"), osc, current, vtrip, supply / 2, toward,
                           settle=stop / 4)
              for node, toward in (("c1", "rise"), ("c2", "fall"))]
    count = sum(half.ramps for half in halves)
    mean = {field: sum(getattr(half, field) * half.ramps for half in halves) / count
            for field in ("capacitance", "current", "step", "delay")}
    figures = RampFigures(mean["capacitance"], mean["current"], mean["current"] / mean["capacitance"],
                          mean["step"], mean["delay"], count)

    enable = find_edges(table.scale, table.column("v(en)"), supply / 2).rising
    ready = find_edges(table.scale, table.column("v(ref_ok)"), supply / 2).rising
    if enable.size != 1 or ready.size == 0 or ready[0] <= enable[0]:
        raise MeasureError(f"the ramp run at code {code} shows no single rise of en followed by ref_ok")
    return figures, float(ready[0] - enable[0])


def block_runs(folder, header, netlist):
    """The model's parameters from block runs at the corner of header, and the figures behind them."""
    folder = Path(folder)
    supply = float(os.environ.get("SIGNOFF_VDD") or re.search(r"(?m)^\.param vdd=(\S+)", Path(header).read_text())[1])
    default = default_trim_code()
    codes = (0, default, CODES - 1)
    if len(set(codes)) != len(codes):
        raise MeasureError(f"the default code {default} leaves no three distinct codes for the slopes")

    bias = bias_figures(folder, header, netlist, supply, default, codes)
    runs = [ramp_run(folder, header, netlist, code, bias.trips[code], supply) for code in codes]
    ramps = [ramp for ramp, _ in runs]
    low, mid, high = ramps
    ref_start = runs[1][1]
    if not low.slope < mid.slope < high.slope:
        raise MeasureError(f"the slopes at codes {codes} are {low.slope:.4g}, {mid.slope:.4g}, {high.slope:.4g} V/s, "
                           "not rising with the code")

    # Vtrip and Ic at the default code are the measured ones, and the other codes follow the ladder.
    fit = bias.ladder
    resistance, vgs1 = fit.resistance(default), fit.vgs1(default)
    parameters = {"R_OPEN": fit.open_resistance}
    parameters.update({f"R_BIT{bit}": float(fit.drops[bit]) for bit in range(BITS)})
    parameters.update({
        "VGS1_OPEN": fit.vgs1_open,
        "VGS1_SWING": fit.vgs1_swing,
        "VTRIP_OPEN": bias.trips[default] - vgs1 + fit.vgs1_open,
        "MIRROR": mid.current * resistance / vgs1,
        "CRAMP": mid.capacitance,
    })
    for name, ramp in zip(("LOW", "MID", "HIGH"), ramps):
        parameters[f"SLOPE_{name}"] = ramp.slope
        parameters[f"STEP_{name}"] = ramp.step
        parameters[f"DELAY_{name}"] = ramp.delay
    parameters["REF_START"] = ref_start

    figures = {
        "trim_default": default,
        "vgs1_v": bias.vgs1,
        "vtrip_v": bias.trips[default],
        "vtrip_offset_mv": 1e3 * (bias.trips[default] - bias.vgs1),
        "r_default_kohm": float(bias.resistance[default]) / 1e3,
        "ladder_residual_ohm": fit.worst_resistance,
        "vgs1_residual_mv": 1e3 * fit.worst_vgs1,
        "icharge_ua": mid.current * 1e6,
        "cramp_pf": mid.capacitance * 1e12,
        "ref_start_us": ref_start * 1e6,
    }
    for name, code, ramp in zip(("low", "mid", "high"), codes, ramps):
        figures[f"vtrip_offset_{name}_mv"] = 1e3 * (bias.trips[code] - float(bias.vn[code]))
        figures[f"mirror_{name}"] = ramp.current * float(bias.resistance[code]) / float(bias.vn[code])
        figures[f"slope_{name}_v_per_us"] = ramp.slope * 1e-6
        figures[f"step_{name}_mv"] = ramp.step * 1e3
        figures[f"delay_{name}_ns"] = ramp.delay * 1e9
    return parameters, figures


def block_parameters(folder, header, netlist):
    return block_runs(folder, header, netlist)[0]
