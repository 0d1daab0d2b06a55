* kadro_cap: the two timing capacitors
.subckt kadro_cap c1 c2 VSS

* c1: four unit mims, common centroid with c2 (abba / baab)
* 24.2 um squares: 4 x 593 um2 at 2 fF/um2 gives 4.74 pF, large enough that the edge term stays under 1%
* top plate (capm) on the ramp node keeps its parasitic small; the bottom plate goes to VSS
xc1a c1 VSS sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
xc1b c1 VSS sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
xc1c c1 VSS sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
xc1d c1 VSS sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2

* c2: the same four units
xc2a c2 VSS sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
xc2b c2 VSS sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
xc2c c2 VSS sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
xc2d c2 VSS sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
.ends kadro_cap
