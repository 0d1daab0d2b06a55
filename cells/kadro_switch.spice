* kadro_switch: steering pair and discharge pair
.subckt kadro_switch VDD VSS ichg c1 c2 chg1_b chg2_b dis1 dis2

* steering pair, pfet_01v8_lvt 4/0.35: with its gate at VSS the switch passes 0.65 uA once
* its source reaches about 0.65 V (ss, -40 C), so ichg stays near the larger of that and the
* ramp, and the cascode output keeps its headroom; short l keeps the ichg node light
xps1 c1 chg1_b ichg VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xps2 c2 chg2_b ichg VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* discharge pair, nfet_01v8 1/0.5: about 10 kohm empties 4.9 pF in well under a half period
* and leaks only picoamperes off the ramp at ff, 85 C
xnd1 c1 dis1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 c2 dis2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kadro_switch
