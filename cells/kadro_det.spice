* kadro_det: current-starved detector
.subckt kadro_det VDD VSS en vin idet trip

* input device, drawn like n1 so that at n1's current it trips at vgs1
xn5 idet vin VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pull-up, l=0.35 to keep its off leakage in picoamperes at ff, 85 C
xpu idet en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* inverter, l=0.5 to limit crowbar while idet recovers slowly on 0.5 uA
xpi trip idet VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni trip idet VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kadro_det
