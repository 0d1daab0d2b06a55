import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kadro.edges import find_edges
from kadro.errors import MeasureError
from kadro.logfile import read_log_figures
from kadro.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ramp currents of the three in-situ runs, against the charge output's own
SLOPE_SCALES = (0.7, 1.0, 1.4)

# Cramp is read between these fractions of Vtrip, clear of the head start that
# the ichg node gives a fresh ramp and of the trip itself
RAMP_WINDOW = (0.1, 0.9)


@dataclass
class RampFigures:
    capacitance: float
    delay: float
    slope: float
    ramps: int


# measurements

def effective_current(voltage, current, vtrip):
    """The constant current that fills a capacitor from 0 to vtrip in the same time as current(voltage)."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 2 or np.any(np.diff(voltage) <= 0):
        raise MeasureError("the charge current is not given on a rising sweep of the ramp voltage")
    if voltage[0] > 0 or voltage[-1] < vtrip:
        raise MeasureError(f"the sweep from {voltage[0]:g} to {voltage[-1]:g} V does not cover 0 to {vtrip:g} V")
    inside = (voltage > 0) & (voltage < vtrip)
    points = np.concatenate(([0.0], voltage[inside], [vtrip]))
    samples = np.interp(points, voltage, current)
    if np.any(samples <= 0):
        raise MeasureError(f"the charge output delivers {samples.min():.4g} A somewhere from 0 to {vtrip:g} V")
    seconds_per_farad = np.sum(np.diff(points) * (1 / samples[1:] + 1 / samples[:-1]) / 2)
    return vtrip / seconds_per_farad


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


def rising_crossings(time, values, level):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    index = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def ramp_figures(time, ramp, osc, current, vtrip, threshold, toward, settle):
    """Cramp, the delay from the ramp's trip to the osc edge toward 'rise' or 'fall', and the slope, over ramps after settle."""
    low, high = (fraction * vtrip for fraction in RAMP_WINDOW)
    if toward not in ("rise", "fall"):
        raise MeasureError(f"an osc edge is 'rise' or 'fall', not {toward!r}")
    edges = find_edges(time, osc, threshold)
    targets = edges.rising if toward == "rise" else edges.falling
    ends = rising_crossings(time, ramp, high)
    trips = rising_crossings(time, ramp, vtrip)

    capacitances, delays = [], []
    for start in rising_crossings(time, ramp, low):
        if start < settle:
            continue
        end = ends[ends > start]
        trip = trips[trips > start]
        if end.size == 0 or trip.size == 0:
            continue
        edge = targets[targets > trip[0]]
        if edge.size == 0 and time[-1] - trip[0] < trip[0] - start:
            continue
        if edge.size == 0:
            raise MeasureError(f"no osc edge follows the trip at {trip[0] * 1e6:.4g} us, so the oscillator has stopped")
        capacitances.append(current * (end[0] - start) / (high - low))
        delays.append(edge[0] - trip[0])
    if len(capacitances) < 2:
        raise MeasureError(f"{len(capacitances)} whole ramps after {settle * 1e6:g} us, fewer than 2")

    capacitance = float(np.mean(capacitances))
    return RampFigures(capacitance, float(np.mean(delays)), current / capacitance, len(capacitances))


def delay_at(slopes, delays, slope):
    """The detector delay at one slope, linear between the measured points and extrapolated beyond them."""
    slopes = np.asarray(slopes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if slopes.size < 2 or np.any(np.diff(slopes) <= 0):
        raise MeasureError("the delay is not given at rising slopes")
    segment = int(np.clip(np.searchsorted(slopes, slope) - 1, 0, slopes.size - 2))
    fraction = (slope - slopes[segment]) / (slopes[segment + 1] - slopes[segment])
    return float(delays[segment] + fraction * (delays[segment + 1] - delays[segment]))


# decks

def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"no subcircuit {name}")
    return found[0]


def kit_cells(*names):
    library = Path(os.environ["PDK_ROOT"], KIT_CELLS).read_text()
    return "\n".join(subcircuit(library, name) for name in names)


def bias_deck(header, netlist):
    return f"""* kadro block runs: charge current and detector trip
.include {header}
.include {netlist}
{kit_cells("sky130_fd_sc_hd__inv_1")}

vsupply vdd 0 {{vdd}}
vdigital vdig 0 {{vccd}}
ven en_b 0 0
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1

xref vdd 0 en vbp vbc vn ref_ok kadro_ref
xmirror vdd 0 en vbp vbc vn ichg idet1 idet2 kadro_mirror

* charge output through its steering switch into the ramp
vsteer1 chg1_b 0 0
vsteer2 chg2_b 0 {{vdd}}
vempty1 dis1 0 0
vempty2 dis2 0 0
xswitch vdd 0 ichg ramp1 ramp2 chg1_b chg2_b dis1 dis2 kadro_switch
vramp1 ramp1 0 0
vramp2 ramp2 0 0

* detector at its own bias; its load only matters once it moves, in the ramp runs
vin vin_source 0 0
rin vin_source vin 1k
xdet1 vdd 0 en vin idet1 trip1 kadro_det
xdet2 vdd 0 en 0 idet2 trip2 kadro_det

.control
set num_threads=1
op
print v(vn)
print v(ref_ok)
print v(vdd)
dc vramp1 0 1.2 0.01
let charge = i(vramp1)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata charge.txt charge
dc vin 0.2 1.2 0.001
wrdata trip.txt v(trip1)
quit
.endc
.end
"""


def ramp_deck(header, netlist, icharge, stop):
    copies = []
    for index, scale in enumerate(SLOPE_SCALES, 1):
        copies.append(f"""* ramp {index}, {scale:g} times the charge current
icharge{index} vdd ichg{index} {icharge * scale:.9g}
xcore{index} vdd 0 en vbp{index} vbc{index} vn{index} ichg{index} idet1_{index} idet2_{index} osc{index} ref_ok{index} kadro_core
xmirror{index} vdd 0 en vbp{index} vbc{index} vn{index} spare{index} idet1_{index} idet2_{index} kadro_mirror
xspare{index} spare{index} spare{index} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload{index} osc{index} 0 0 vdig vdig osc_out{index} sky130_fd_sc_hd__buf_1
xok{index} ref_ok{index} 0 0 vdig vdig ok_out{index} sky130_fd_sc_hd__inv_1
""")
    saved = " ".join(f"v(xcore{index}.c1) v(xcore{index}.c2) v(osc{index}) v(ref_ok{index})" for index in range(1, 4))
    return f"""* kadro block runs: ramps of the drawn capacitor pair at three slopes
.include {header}
.include {netlist}
{kit_cells("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")}

vsupply vdd 0 {{vdd}}
vdigital vdig 0 {{vccd}}
ven en_b 0 pwl(0 {{vccd}} 1u {{vccd}} 1.001u 0)
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1

{"".join(copies)}
.control
set num_threads=1
save v(en) {saved}
tran 20n {stop * 1e6:.6g}u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata ramps.txt v(en) {saved}
quit
.endc
.end
"""


def oscillator_deck(header, netlist, stop):
    return f"""* kadro oscillator, transistors
.include {header}
.include {netlist}
.include {ROOT / "cells/kadro_osc.spice"}
{kit_cells("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")}

vdda vdda 0 {{vdd}}
vdig vdig 0 {{vccd}}
ven en_b 0 pwl(0 {{vccd}} 1u {{vccd}} 1.001u 0)
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1
xdut vdda 0 en osc ref_ok kadro_osc
xload osc 0 0 vdig vdig osc_out sky130_fd_sc_hd__buf_1
croute osc_out 0 20f

.control
set num_threads=1
save v(osc)
tran 20n {stop * 1e6:.6g}u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata osc.txt v(osc)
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


def bias_figures(folder, header, netlist):
    log = simulate(folder, "bias", bias_deck(header, netlist))
    point = read_log_figures(log, ["v(vn)", "v(ref_ok)", "v(vdd)"])
    supply = point["v(vdd)"]
    if point["v(vn)"] < 0.3 or point["v(ref_ok)"] < 0.9 * supply:
        raise MeasureError(f"the reference is not running at the operating point: {point}")

    trip = read_wrdata(Path(folder) / "trip.txt", scale="v-sweep")
    vtrip = trip_voltage(trip.scale, trip.column("v(trip1)"), supply / 2)
    charge = read_wrdata(Path(folder) / "charge.txt", scale="v-sweep")
    icharge = effective_current(charge.scale, charge.column("charge"), vtrip)
    return {"vgs1": point["v(vn)"], "vtrip": vtrip, "icharge": icharge}


def ramp_runs(folder, header, netlist, icharge, vtrip, supply):
    # 80 kHz at the slow end and the slowest ramp at 0.7 of it: seven halves after the first
    stop = 1e-6 + 8 * (1 / 80e3 / 2) / min(SLOPE_SCALES)
    simulate(folder, "ramps", ramp_deck(header, netlist, icharge, stop))
    table = read_wrdata(Path(folder) / "ramps.txt")
    table.check_reaches(stop)

    figures = []
    for index, scale in enumerate(SLOPE_SCALES, 1):
        osc = table.column(f"v(osc{index})")
        halves = [ramp_figures(table.scale, table.column(f"v(xcore{index}.{node})"), osc, icharge * scale, vtrip,
                               supply / 2, toward, settle=stop / 4)
                  for node, toward in (("c1", "rise"), ("c2", "fall"))]
        capacitance = np.mean([half.capacitance for half in halves])
        figures.append(RampFigures(float(capacitance), float(np.mean([half.delay for half in halves])),
                                   icharge * scale / capacitance, sum(half.ramps for half in halves)))

    enable = find_edges(table.scale, table.column("v(en)"), supply / 2).rising
    ready = find_edges(table.scale, table.column("v(ref_ok1)"), supply / 2).rising
    if enable.size != 1 or ready.size == 0 or ready[0] <= enable[0]:
        raise MeasureError("the ramp run shows no single rise of en followed by ref_ok")
    return figures, float(ready[0] - enable[0])


def block_runs(folder, header, netlist):
    """The model's parameters from block runs at the corner of header, and the bias figures beside them."""
    folder = Path(folder)
    supply = float(os.environ.get("SIGNOFF_VDD") or re.search(r"(?m)^\.param vdd=(\S+)", Path(header).read_text())[1])
    bias = bias_figures(folder, header, netlist)
    ramps, start = ramp_runs(folder, header, netlist, bias["icharge"], bias["vtrip"], supply)
    nominal = ramps[SLOPE_SCALES.index(1.0)]
    return {
        "VTRIP": bias["vtrip"],
        "ICHARGE": bias["icharge"],
        "CRAMP": nominal.capacitance,
        "SLOPE_LOW": ramps[0].slope,
        "SLOPE_MID": ramps[1].slope,
        "SLOPE_HIGH": ramps[2].slope,
        "DELAY_LOW": ramps[0].delay,
        "DELAY_MID": ramps[1].delay,
        "DELAY_HIGH": ramps[2].delay,
        "REF_START": start,
    }, bias


def block_parameters(folder, header, netlist):
    return block_runs(folder, header, netlist)[0]
