.subckt kadro_ref VDD VSS en vbp vbc vn ref_ok

* threshold device; R from vn to VSS is kadro_res
xn1 gate2 vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the unit the detectors copy, long for matching

* follower and mirror input
* P1 and the charge output are the one matched pair. P2 and the detector outputs are small: an error in their
* ratio to P1 moves Vgs1 and the detector trip together and cancels in f.
xn2 vbp gate2 vn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so its low Vgs leaves P2 margin at ss_cold
xp1c vbp vbc p1mid VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ W/L 32 for a low Vdsat, drawn like the charge output's cascode
xp1 p1mid vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=16 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1280 um2 for 0.7% in Ic; W/L 5 keeps N2 0.15 V at ss_cold
xp2 gate2 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ carries about Iref at l=4, drawn like the detector outputs

* compensation
xcc VSS gate2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.85 pF, 82 deg at tt, ss_cold and ff_hot

* enable inverter
xinvp en_b en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long to cut leakage
xinvn en_b en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to cut leakage

* current sense
* The pull-up is gated by vn itself, so it is strong while no current flows in R and falls to about 25 nA at tt
* once vn reaches Vgs1. The pull-down is drawn like N1, so sense falls once vn passes about 80% of Vgs1.
xsp1 spmid vn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard threshold, two in series for about 25 nA
xsp2 sense vn spmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the pull-up
xsn sense vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drawn like N1, still six times the pull-up at ff_hot
* Below about 0.9 V the pull-up gives picoamperes and cannot follow a supply ramp, so sense would lag and
* ref_ok read high with no current. The capacitor carries sense up with VDD until vn turns the pull-down on.
xcs sense VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about five times the rest of the node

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

* start-up pull on the mirror gates
xkickp vbp start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA; at l=1 it pulls vbp under vn at ss_cold and the start-up never lets go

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
.ends kadro_ref
