.subckt kadro_mirror VDD VSS en vbp vbc vn ichg idet1 idet2

* cascode bias leg
xnb1 vbc vn nbmid VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two N1 units in series carry Iref/2
xnb2 nbmid vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second N1 unit

* cascode bias
* P1's drain must sit between its own Vdsat and its cascode's. That window is about 0.12 V wide when the
* low-threshold devices are fast and hot and 0.7 V when slow and cold, and one diode's Vsg moves too little
* with their threshold to stay inside it. xpb1 follows the mirror's Vsg; xpb2, wide and short, adds a drop
* of 10 to 25 mV fast and hot, 0.2 V at tt and 0.45 V slow and cold.
xpb1 pbmid pbmid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice P1's density on the bias leg's Iref/2
xpb2 vbc vbc pbmid pbmid sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ in its own well, so no body effect adds to its drop

* charge current
xpc ichg_mid vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=16 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ drawn like P1
xpcc ichg vbc ichg_mid VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ drawn like P1's cascode

* detector bias
xpd1 idet1_mid vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ drawn like P2
xpd1c idet1 vbc idet1_mid VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ P1's cascode at half the length, so the detector has half the channel charge to pull
xpd2 idet2_mid vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ drawn like P2
xpd2c idet2 vbc idet2_mid VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ P1's cascode at half the length, so the detector has half the channel charge to pull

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
