import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro.blocks import N2_HEADROOM, simulate, trim_pins
from kadro.errors import MeasureError
from kadro.logfile import NUMBER
from kadro.second_state import normal_current, recovery
from kadro.trim import BITS, CODES
from kadro.wrdata import read_wrdata

WAKE_STOP = 40e-6
WAKE_SETTLE = 30e-6
KICK_AT = 5e-6
STOP = 100e-6
HOLD = 10e-6

# 60 fC as a 6 uA pulse of 10 ns with 1 ns edges
KICK_CHARGE = 60e-15
KICK_WIDTH = 10e-9
KICK_EDGE = 1e-9

# charge into vn, charge out of vn, and none
CASES = {"kick_in": 1, "kick_out": -1, "hold": 0}

# The state lies within about 2 mV of vbp above the level where ref_ok falls, so the search
# steps vbp finely from this far above VSS to this far under the supply.
SEARCH_FLOOR = 0.3
SEARCH_CEILING = 0.4
SEARCH_STEP = 0.2e-3

# a node within this much of the supply counts as at the supply
RAIL = 0.05

# nodes that the deck's own sources set
DRIVEN = {"vdd", "en", "ichg", "idet1", "idet2", *(f"trim{bit}" for bit in range(BITS))}


def fail(message):
    print(f"second_state: {message}", file=sys.stderr)
    sys.exit(1)


def circuit(header, netlist, code, enable="{vccd}", held=None):
    bits = "\n".join(f"vbit{bit} trim{bit} 0 {{vccd * {code >> bit & 1}}}" for bit in range(BITS))
    hold = "" if held is None else f"\n* vbp held, which breaks the loop through N2\nvhold vbp 0 {held:.9g}\n"
    return f""".include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
ven en 0 {enable}
{bits}

* the reference across the ladder, its current read through vsense
xref vdd 0 en vbp vbc vn ref_ok kadro_ref
xmirror vdd 0 en vbp vbc vn ichg idet1 idet2 kadro_mirror
vsense vn ladder 0
xres 0 ladder {trim_pins()} kadro_res

* mirror outputs into a ramp node held at mid-range and the detector drains
vchg ichg 0 0.45
vdet1 idet1 0 0.6
vdet2 idet2 0 0.6
{hold}"""


def search_deck(header, netlist, code, supply):
    """vbp held and stepped: every DC state of the reference is a zero of the current into vhold."""
    return f"""* kadro reference with vbp held, at trim code {code}
{circuit(header, netlist, code, held=SEARCH_FLOOR)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vhold {SEARCH_FLOOR:g} {supply - SEARCH_CEILING:.6g} {SEARCH_STEP:g}
wrdata search.txt i(vhold) v(xref.gate2) v(vn) v(ref_ok)
quit
.endc
.end
"""


def point_deck(header, netlist, code, title, held=None, guess=None):
    guesses = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in (guess or {}).items())
    return f"""* kadro reference, {title}, at trim code {code}
{circuit(header, netlist, code, held=held)}
{guesses}

.control
set num_threads=1
option numdgt=10
op
print all
quit
.endc
.end
"""


def wake_deck(header, netlist, code):
    return f"""* kadro reference woken from power-down at trim code {code}
{circuit(header, netlist, code, enable="pwl(0 0 1u 0 1.001u {vccd})")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vsense) v(xref.gate2) v(vbp) v(vn) v(ref_ok)
tran 20n {WAKE_STOP * 1e6:g}u 0 20n
wrdata wake.txt i(vsense) v(xref.gate2) v(vbp) v(vn) v(ref_ok)
quit
.endc
.end
"""


def kick_source(sign):
    current = sign * KICK_CHARGE / KICK_WIDTH
    points = [(0, 0), (KICK_AT, 0), (KICK_AT + KICK_EDGE, current), (KICK_AT + KICK_WIDTH, current),
              (KICK_AT + KICK_WIDTH + KICK_EDGE, 0)]
    return " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)


def kick_deck(header, netlist, code, state):
    """The reference started at the state's own solution, once for each case of the kick on vn."""
    forced = "\n".join(f".ic v({node})={value:.9g}" for node, value in state.items())
    runs = "\n".join(f"""alter @ikick[pwl] = [ {kick_source(sign)} ]
tran 2n {STOP * 1e6:g}u 0 20n
wrdata {case}.txt i(vsense) v(xref.gate2) v(vbp) v(vn) v(ref_ok)""" for case, sign in CASES.items())
    return f"""* kadro reference kicked out of its second state at trim code {code}
{circuit(header, netlist, code)}
* the kick, a current pulse into vn from an ideal source, which loads vn with nothing
ikick 0 vn pwl({kick_source(0)})

{forced}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save i(vsense) v(xref.gate2) v(vbp) v(vn) v(ref_ok)
{runs}
quit
.endc
.end
"""


def operating_point(log):
    """Every node voltage and Iref that print all gives after op."""
    text = Path(log).read_text(errors="replace")
    found = {name.lower(): float(value)
             for name, value in re.findall(rf"(?m)^\s*([A-Za-z_][\w.#]*)\s*=\s*({NUMBER})\s*$", text)}
    if "vsense#branch" not in found:
        raise MeasureError(f"{log}: the operating point gives no current through vsense")
    nodes = {name: value for name, value in found.items() if "#" not in name}
    for name in ("xref.gate2", "vbp", "vn", "ref_ok"):
        if name not in nodes:
            raise MeasureError(f"{log}: the operating point gives no voltage at {name}")
    return nodes, found["vsense#branch"]


def in_state(gate2, vbp, vn, ref_ok, supply):
    """gate2 at the supply, N2 out of saturation and ref_ok high."""
    return (np.asarray(gate2) >= supply - RAIL) & (np.asarray(vbp) - np.asarray(vn) < N2_HEADROOM) \
        & (np.asarray(ref_ok) >= 0.9 * supply)


def held_level(path, supply):
    """vbp at the one zero of the current into vhold where the reference stands in the second state."""
    table = read_wrdata(path, scale="v-sweep")
    vbp, current = table.scale, table.column("i(vhold)")
    state = in_state(table.column("v(xref.gate2)"), vbp, table.column("v(vn)"), table.column("v(ref_ok)"), supply)
    crossing = np.flatnonzero((np.sign(current[:-1]) != np.sign(current[1:])) & state[:-1] & state[1:])
    if crossing.size != 1:
        raise MeasureError(f"{path}: {crossing.size} zeros of the current into vbp with gate2 at the supply, "
                           "N2 out of saturation and ref_ok high, not one")
    index = int(crossing[0])
    return float(vbp[index] - current[index] * (vbp[index + 1] - vbp[index]) / (current[index + 1] - current[index]))


def check_state(nodes, supply, where):
    if not in_state(nodes["xref.gate2"], nodes["vbp"], nodes["vn"], nodes["ref_ok"], supply):
        raise MeasureError(f"{where} settles with gate2 at {nodes['xref.gate2']:.4g} V, vbp "
                           f"{nodes['vbp'] - nodes['vn']:.4g} V over vn and ref_ok at {nodes['ref_ok']:.4g} V, "
                           "so it is not the second state")


def free_nodes(nodes):
    return {node: value for node, value in nodes.items() if node not in DRIVEN}


def trim_code():
    given = os.environ.get("SIGNOFF_TRIM_CODE", "")
    try:
        code = float(given)
    except ValueError:
        fail(f"SIGNOFF_TRIM_CODE holds {given!r}, not a trim code")
    if code != int(code) or not 0 <= code < CODES:
        fail(f"trim code {given} is not a whole code from 0 to {CODES - 1}")
    return int(code)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    code = trim_code()

    try:
        # the state's own DC solution: found with vbp held, then released from there
        simulate(folder, "search", search_deck(header, netlist, code, supply))
        level = held_level(folder / "search.txt", supply)
        held, _ = operating_point(simulate(folder, "held", point_deck(header, netlist, code, "vbp held", level)))
        log = simulate(folder, "state", point_deck(header, netlist, code, "second state", guess=free_nodes(held)))
        nodes, state_iref = operating_point(log)
        check_state(nodes, supply, f"the operating point at code {code}")

        # the normal state, as a wake from power-down reaches it
        simulate(folder, "wake", wake_deck(header, netlist, code))
        wake = read_wrdata(folder / "wake.txt")
        wake.check_reaches(WAKE_STOP)
        normal = normal_current(wake.scale, wake.column("i(vsense)"), WAKE_SETTLE)

        simulate(folder, "kick", kick_deck(header, netlist, code, free_nodes(nodes)))
        cases = {}
        for case in CASES:
            table = read_wrdata(folder / f"{case}.txt")
            table.check_reaches(STOP)
            cases[case] = recovery(table.scale, table.column("i(vsense)"), table.column("v(ref_ok)"), normal,
                                   KICK_AT, supply / 2, HOLD)
    except MeasureError as error:
        fail(str(error))

    figures = {
        "state_iref_ua": state_iref * 1e6,
        "state_gate2_v": nodes["xref.gate2"],
        "state_n2_headroom_v": nodes["vbp"] - nodes["vn"],
        "state_vn_v": nodes["vn"],
        "state_ref_ok_v": nodes["ref_ok"],
        "normal_iref_ua": normal * 1e6,
    }
    for case, found in cases.items():
        figures[f"{case}_returned"] = found.returned
        figures[f"{case}_state_us"] = found.state_us
        figures[f"{case}_ref_ok_falls"] = found.ref_ok_falls
        figures[f"{case}_ref_ok_min_v"] = found.ref_ok_min_v
        figures[f"{case}_iref_end_ua"] = found.iref_end_ua
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
