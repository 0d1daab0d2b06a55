import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kadro.blocks import default_trim_code, kit_cells, simulate, subcircuit, trim_pins, trim_register
from kadro.errors import MeasureError
from kadro.loop import loop_figures
from kadro.wrdata import read_wrdata

BREAK_INDUCTANCE = "1e9"
BREAK_CAPACITANCE = "1e3"
INVERTER = "sky130_fd_sc_hd__inv_1"


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def joined_lines(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def broken_reference(text):
    """kadro_ref with N2's gate moved to its own net, fed back through an inductor and driven through a capacitor."""
    lines = joined_lines(subcircuit(text, "kadro_ref"))
    follower = [index for index, line in enumerate(lines)
                if re.match(r"(?i)x\S*\s+vbp\s+\S+\s+vn\s+\S+\s+sky130_fd_pr__nfet_01v8_lvt\b", line)]
    if len(follower) != 1:
        fail(f"expected one nfet_01v8_lvt from vbp to vn in kadro_ref, found {len(follower)}")
    words = lines[follower[0]].split()
    gate = words[2]
    words[2] = f"{gate}_loop"
    lines[follower[0]] = " ".join(words)

    header = lines[0].split()
    lines[0] = " ".join([header[0], "kadro_ref_loop", *header[2:], "loop_in"])
    lines[-1] = "\n".join([f"lbreak {gate} {gate}_loop {BREAK_INDUCTANCE}",
                           f"cbreak loop_in {gate}_loop {BREAK_CAPACITANCE}",
                           ".ends kadro_ref_loop"])
    return "\n".join(lines), gate


def deck(header, cells, reference, gate, code):
    return f"""* kadro reference loop gain
.include {header}
{kit_cells(INVERTER, "sky130_fd_sc_hd__buf_1")}
{subcircuit(cells, "kadro_mirror")}
{subcircuit(cells, "kadro_res")}
{reference}

vsupply vdd 0 {{vdd}}
vdigital vdig 0 {{vccd}}
ven en_src 0 {{vdd}}
xen1 en_src 0 0 vdd vdd en_n {INVERTER}
xen2 en_n 0 0 vdd vdd en {INVERTER}
vloop loop_in 0 dc 0 ac 1

xref vdd 0 en vbp vbc vn ref_ok loop_in kadro_ref_loop
xmir vdd 0 en vbp vbc vn ichg idet1 idet2 kadro_mirror
xres 0 vn {trim_pins()} kadro_res
{trim_register(code)}
xlc ichg ichg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1 idet1 idet1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 idet2 idet2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok ref_ok 0 0 vdd vdd ok_load {INVERTER}

.control
set num_threads=1
op
print v(vn)
print v(vbp)
print v(ref_ok)
print v(vdd)
save v(xref.{gate}) v(xref.{gate}_loop)
ac dec 40 0.1 1e9
let returned = -v(xref.{gate})/v(xref.{gate}_loop)
let return_real = real(returned)
let return_imag = imag(returned)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop_gain.txt return_real return_imag
quit
.endc
.end
"""


def operating_point(log):
    values = {}
    for name, value in re.findall(r"(?m)^(v\(\w+\))\s*=\s*(\S+)", log):
        values[name] = float(value)
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        reference, gate = broken_reference(cells)
        log = simulate(folder, "loop", deck(os.environ["SIGNOFF_HEADER"], cells, reference, gate,
                                            default_trim_code())).read_text()
    except MeasureError as error:
        fail(str(error))

    # The ac analysis linearises whatever operating point ngspice found. Refuse one without current in R,
    # without ref_ok, or with N2 out of saturation, as in a state throttled by the cascodes.
    values = operating_point(log)
    supply = values.get("v(vdd)", 0)
    running = values.get("v(vn)", 0) > 0.3 and values.get("v(ref_ok)", 0) > 0.9 * supply
    if not running or values.get("v(vbp)", 0) - values.get("v(vn)", 0) < 0.1:
        fail(f"the operating point is not the running reference: {values}")

    try:
        table = read_wrdata(folder / "loop_gain.txt", scale="frequency")
        figures = loop_figures(table.scale, table.column("return_real") + 1j * table.column("return_imag"))
    except MeasureError as error:
        fail(str(error))
    print(f"phase_margin_deg = {figures.phase_margin_deg:.2f}")
    print(f"unity_gain_mhz = {figures.unity_gain_mhz:.4f}")
    print(f"dc_gain_db = {figures.dc_gain_db:.2f}")


if __name__ == "__main__":
    main()
