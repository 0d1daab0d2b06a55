.subckt kadro_mirror VDD VSS en vbp vbc vn ichg idet1 idet2

* cascode bias leg
xnb1 vbc vn nbmid VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two N1 units in series carry Iref/2
xnb2 nbmid vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second N1 unit
* The diode is standard threshold on purpose, so its offset over the cascodes comes from the threshold step
* and holds at low current. A strongly inverted low-threshold diode let the cascodes throttle the reference
* into a partial-current state above the level where the start-up lets go.
xpb vbc vbc VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, its threshold over the cascodes' sets the main drains 0.16 V over Vdsat at ss_cold

* charge current
xpc ichg_mid vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drawn like P1
xpcc ichg vbc ichg_mid VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drawn like P1's cascode

* detector bias
xpd1 idet1_mid vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drawn like P1
xpd1c idet1 vbc idet1_mid VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drawn like P1's cascode
xpd2 idet2_mid vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drawn like P1
xpd2c idet2 vbc idet2_mid VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drawn like P1's cascode

* power-down clamps
xclb vbc en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights leakage
xcln nbmid en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights leakage
xclc ichg_mid en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights leakage
xcl1 idet1_mid en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights leakage
xcl2 idet2_mid en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights leakage

* wire estimates
cw1 vbc VSS 10f
cw2 ichg VSS 10f
cw3 idet1 VSS 10f
cw4 idet2 VSS 10f
.ends kadro_mirror
