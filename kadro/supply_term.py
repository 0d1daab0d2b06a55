from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kadro.blocks import TRIP_WINDOW, kit_cells, ramp_figures, resistor_cell, running, running_trip, simulate, trim_pins
from kadro.errors import MeasureError
from kadro.logfile import read_log_figures
from kadro.trim import BITS
from kadro.wrdata import read_wrdata

# the charge output is held at the middle of a ramp, which runs from 0 to about 0.6 V
MIRROR_OUTPUT = 0.3

# The ramp run lasts this many of the loop's periods after the reference has started, and
# its ramps are read after the first two.
RAMP_PERIODS = 6
RAMP_START = 1e-6

# At the benches' 20 ns the latch can flip in a single step with its trip input still low, a half period
# up to 26 ns short in some cycles, which scatters a supply change by about 0.2%. 2 ns resolves it, and
# 1 ns gives the same frequencies within 0.003%.
STEP = 2e-9

TERMS = ("iref", "mirror", "vtrip", "step", "delay", "rest")

# Shares of a loop change smaller than this, in % of the period, say more about the rounding of the
# terms than about their weight.
SHARE_FLOOR = 0.1


@dataclass
class SupplyPoint:
    supply: float
    vgs1: float
    iref: float
    mirror: float
    vtrip: float
    capacitance: float
    step: float
    delay: float
    loop_frequency: float

    @property
    def charge(self):
        return self.mirror * self.iref

    @property
    def ramp(self):
        return self.capacitance * (self.vtrip - self.step) / self.charge

    @property
    def half(self):
        return self.ramp + self.delay


def fixed_trim(code, level):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {level * (code >> bit & 1):g}" for bit in range(BITS))


def dc_deck(header, netlist, code, supply, record):
    return f"""* kadro supply term: Iref, Ic and the detector trip at {supply:g} V, trim code {code}
.include {header}
.include {netlist}
{resistor_cell(netlist)}

vsupply vdd 0 {supply:g}
ven en 0 {supply:g}
{fixed_trim(code, supply)}

* the reference across the ladder, its current read through vsense
xref vdd 0 en vbp vbc vn ref_ok kadro_ref
xmirror vdd 0 en vbp vbc vn ichg idet1 idet2 kadro_mirror
vsense vn ladder 0
xres 0 ladder {trim_pins()} kadro_res

* charge output through its steering switch into a ramp held at mid-range
xswitch vdd 0 ichg ramp1 ramp2 0 vdd 0 0 kadro_switch
vramp1 ramp1 0 {MIRROR_OUTPUT:g}
vramp2 ramp2 0 0

* both detectors at their own bias, swept together about Vgs1
vin vin_source 0 0
rin vin_source vin 1k
xdet1 vdd 0 en vin idet1 trip1 kadro_det
xdet2 vdd 0 en vin idet2 trip2 kadro_det

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print v(vn)
print v(vbp)
print v(ref_ok)
print i(vsense)
print i(vramp1)
let lowest = v(vn) - {TRIP_WINDOW}
let highest = v(vn) + {TRIP_WINDOW}
set lowest = "$&lowest"
set highest = "$&highest"
dc vin $lowest $highest 0.001
wrdata {record} v(trip1) v(trip2) v(vn) v(vbp) v(ref_ok)
quit
.endc
.end
"""


def ramp_deck(header, netlist, code, supply, current, stop, record):
    return f"""* kadro supply term: detector and latch on an ideal charge current, {supply:g} V, trim code {code}
.include {header}
.include {netlist}
{kit_cells("sky130_fd_sc_hd__buf_1")}

vsupply vdd 0 {supply:g}
ven en 0 pwl(0 0 {RAMP_START * 1e6:g}u 0 {RAMP_START * 1e6 + 0.001:g}u {supply:g})
{fixed_trim(code, supply)}

* the core as kadro_osc wires it, with ichg fed at the mirror's DC current and read through vcharge
xcore vdd 0 en vbp vbc vn ichg idet1 idet2 osc ref_ok {trim_pins()} kadro_core
xmirror vdd 0 en vbp vbc vn mirror idet1 idet2 kadro_mirror
vdump mirror 0 {MIRROR_OUTPUT:g}
icharge vdd feed {current:.9g}
vcharge feed ichg 0
xload osc 0 0 vdd vdd osc_out sky130_fd_sc_hd__buf_1
croute osc_out 0 20f

.control
set num_threads=1
save v(xcore.c1) v(xcore.c2) v(osc) i(vcharge)
tran {STEP * 1e9:g}n {stop * 1e6:.6g}u 0 {STEP * 1e9:g}n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {record} v(xcore.c1) v(xcore.c2) v(osc) i(vcharge)
quit
.endc
.end
"""


def dc_figures(folder, header, netlist, code, supply):
    """Vgs1, Iref, Ic over Iref and the trips of both detectors at one supply."""
    name = f"dc_{supply * 100:.0f}"
    log = simulate(folder, name, dc_deck(header, netlist, code, supply, f"{name}_trip.txt"))
    point = read_log_figures(log, ["v(vn)", "v(vbp)", "v(ref_ok)", "i(vsense)", "i(vramp1)"])
    if not running(point["v(vn)"], point["v(vbp)"], point["v(ref_ok)"], supply):
        raise MeasureError(f"the reference is not running at {supply:g} V: {point}")
    iref, charge = point["i(vsense)"], point["i(vramp1)"]
    if not iref > 0 or not charge > 0:
        raise MeasureError(f"at {supply:g} V Iref is {iref:.4g} A and the charge output gives {charge:.4g} A")

    sweep = read_wrdata(Path(folder) / f"{name}_trip.txt", scale="v-sweep")
    runs = running(sweep.column("v(vn)"), sweep.column("v(vbp)"), sweep.column("v(ref_ok)"), supply)
    trips = tuple(running_trip(sweep.scale, sweep.column(f"v({trip})"), runs, supply / 2) for trip in ("trip1", "trip2"))
    return point["v(vn)"], iref, charge / iref, trips


def ramp_point(folder, header, netlist, code, supply, current, trips, loop_period):
    """Cramp, start step and delay over both ramps on an ideal charge current, each ramp read at its own
    detector's trip."""
    stop = RAMP_START + RAMP_PERIODS * loop_period
    name = f"ramps_{supply * 100:.0f}"
    simulate(folder, name, ramp_deck(header, netlist, code, supply, current, stop, f"{name}.txt"))
    table = read_wrdata(Path(folder) / f"{name}.txt")
    table.check_reaches(stop)
    osc = table.column("v(osc)")
    halves = [ramp_figures(table.scale, table.column(f"v(xcore.{node})"), osc, table.column("i(vcharge)"), vtrip,
                           supply / 2, toward, settle=RAMP_START + 2 * loop_period)
              for node, toward, vtrip in zip(("c1", "c2"), ("rise", "fall"), trips)]
    count = sum(half.ramps for half in halves)
    capacitance, step, delay = (sum(getattr(half, field) * half.ramps for half in halves) / count
                                for field in ("capacitance", "step", "delay"))
    return capacitance, step, delay


def supply_terms(low, high):
    """Each term's change of the period from the low supply to the high one, and the loop's, in %.

    A term is its change alone, weighted by its share of the half period at the mean of the two supplies.
    The rest is what the loop shows beyond them: Cramp, and the charge output's own node, which the ideal
    current of the ramp run leaves out."""
    if not high.supply > low.supply:
        raise MeasureError(f"the supplies are {low.supply:g} and {high.supply:g} V, not low then high")
    for point in (low, high):
        fields = {name: getattr(point, name) for name in ("iref", "mirror", "capacitance", "loop_frequency")}
        if not all(value > 0 for value in fields.values()) or not 0 < point.delay:
            raise MeasureError(f"at {point.supply:g} V the figures {fields} and delay {point.delay:.4g} s "
                               "do not make a half period")
        if not point.vtrip > point.step:
            raise MeasureError(f"at {point.supply:g} V the ramp starts at {point.step:.4g} V, not under Vtrip {point.vtrip:.4g} V")

    half = (low.half + high.half) / 2
    ramp = (low.ramp + high.ramp) / 2
    swing = (low.vtrip - low.step + high.vtrip - high.step) / 2
    terms = {
        "iref": -ramp / half * np.log(high.iref / low.iref),
        "mirror": -ramp / half * np.log(high.mirror / low.mirror),
        "vtrip": ramp / half * (high.vtrip - low.vtrip) / swing,
        "step": -ramp / half * (high.step - low.step) / swing,
        "delay": (high.delay - low.delay) / half,
    }
    loop = np.log(low.loop_frequency / high.loop_frequency)
    terms = {name: 100 * float(value) for name, value in terms.items()}
    terms["rest"] = 100 * float(loop) - sum(terms.values())
    return terms, 100 * float(loop)


def shares(terms, loop):
    """Each term as a share of the loop's change in %, or None where the loop barely changes."""
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise MeasureError(f"no figure for the terms {', '.join(missing)}")
    if abs(loop) < SHARE_FLOOR:
        return None
    return {name: 100 * terms[name] / loop for name in TERMS}
