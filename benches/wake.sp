* KADRO wake-up: the analog macro with the qualifier cosimulated
.include ../cells/kadro_core.spice
.include ../cells/kadro_osc.spice
.include trim_register.inc

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* rst_n released at 2 us, pd falls at 5 us; pd rises again in the second pass,
* 10% into the second clk high phase after ready, which the first pass finds
vrst rst_src 0 pwl(0 {vccd} 2u {vccd} 2.001u 0)
vpd pd_src 0 pwl(0 0 5u 0 5.001u {vccd})
xrst rst_src 0 0 vccd vccd rst_n sky130_fd_sc_hd__inv_1
xpd pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__inv_1

.include wake_qualifier.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(pd) v(osc) v(clk) v(ready) v(vccd) v(vdda)
echo stop_us = 100

* first pass: find the second clk pulse and the settled period
tran 20n 100u 0 20n
let logic_half = v(vccd)[0]/2
let osc_half = v(vdda)[0]/2
let rail = v(vccd)[0]
meas tran clk_rise when v(clk)=$&logic_half rise=2
meas tran osc_a when v(osc)=$&osc_half rise=6
meas tran osc_b when v(osc)=$&osc_half rise=7
let pd_at = clk_rise + 0.1*(osc_b - osc_a)
let pd_edge = pd_at + 1n
alter @vpd[pwl] = [ 0 0 5u 0 5.001u $&rail $&pd_at $&rail $&pd_edge 0 ]

* second pass: the whole sequence with the shut-down
tran 20n 100u 0 20n
wrdata wake.txt v(pd) v(osc) v(clk) v(ready)
.endc
