# the cells of the macro as the sweep configurations list them: kadro_core drawn, the rest from schematics
NETLIST = """\
[library]
cells = ["kadro_ref", "kadro_res", "kadro_mirror", "kadro_det", "kadro_switch", "kadro_cap", "kadro_latch"]
schematic = "cells/{cell}.spice"

# the drawn core, extracted
[[cell]]
name = "kadro_core"
layout = "build/layout/kadro_core.gds"
ports = "VDD VSS en vbp vbc vn ichg idet1 idet2 osc ref_ok trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7"

[spice]
options = "reltol=1e-4 method=gear"
"""
