.subckt kadro_ref VDD VSS en vbp vbc vn ref_ok

* threshold device and resistor
xn1 gate2 vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the unit the detectors copy, long for matching
xr1 vn r1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ ten equal segments give 1.00 Mohm with their heads
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ segment
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ segment
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ segment
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ segment
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ segment
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ segment
xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ segment
xr9 r8 r9 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ segment
xr10 r9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ segment

* follower and mirror input
xn2 vbp gate2 vn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so its low Vgs leaves P2 margin at ss_cold
xp1c vbp vbc p1mid VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the output cascodes
xp1 p1mid vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low Vsg, so N2 keeps 0.15 V at ss_cold
xp2 gate2 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal to P1, so N1 runs at Iref

* compensation
xcc VSS gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.85 pF, 78 deg or more at every corner

* enable inverter
xinvp en_b en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long to cut leakage
xinvn en_b en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to cut leakage

* current sense
* The pull-up is gated by vn itself, so it is strong while no current flows in R and falls to about 25 nA at tt
* once vn reaches Vgs1. The pull-down is far stronger than N1, so sense drops well before vn gets there.
xsp1 spmid vn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard threshold, two in series for about 25 nA
xsp2 sense vn spmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the pull-up
xsn sense vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight times N1's W/L

* ready output
xokp ref_ok sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long to cut leakage
xokn ref_ok sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to cut leakage

* start-up gate
xsbp1 start_b sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long to cut leakage
xsbp2 start_b en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long to cut leakage
xsbn1 start_b sense sbmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on top, so sbmid follows start_b in power-down
xsbn2 sbmid en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to cut leakage
xstp start start_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long to cut leakage
xstn start start_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to cut leakage

* start-up drive
xkick gate2 start_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of uA, lifts the compensation in well under 1 us
xcasc vbc start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ overrides the bias diode, limits its current to a few uA

* power-down clamps
* The gate2 clamp must win against P2 fully on. A minimum clamp lets power-down latch at ff_hot with gate2
* high, N2 on and vbp low, drawing about 150 uA.
xclp1 vbp en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights leakage once gate2 is held
xclp2 p1mid en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights leakage
xclp3 vbc en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights leakage
xcln1 gate2 en_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the width that still breaks the latch
xcln2 vn en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights leakage

* wire estimates
cw1 gate2 VSS 5f
cw2 vn VSS 5f
cw3 vbp VSS 10f
cw4 vbc VSS 10f
.ends kadro_ref
