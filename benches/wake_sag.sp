* KADRO wake-up with a VDDA sag while osc is high, with the qualifier cosimulated
.include ../cells/kadro_core.spice
.include ../cells/kadro_osc.spice
.include trim_register.inc

.param sag_v=1.2

vdda vdda 0 pwl(0 {vdd} 140u {vdd})
vccd vccd 0 {vccd}
vsag sag_level 0 {sag_v}

* rst_n released at 2 us, pd falls at 5 us. The second pass drops VDDA to
* sag_v for 20 us from 10% into the second clk high phase after ready, and
* raises pd 10 us into the sag.
vrst rst_src 0 pwl(0 {vccd} 2u {vccd} 2.001u 0)
vpd pd_src 0 pwl(0 0 5u 0 5.001u {vccd})
xrst rst_src 0 0 vccd vccd rst_n sky130_fd_sc_hd__inv_1
xpd pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__inv_1

.include wake_qualifier.inc
xtrim vccd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim_register

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(pd) v(osc) v(clk) v(ready) v(ref_ok) v(vccd) v(vdda) v(sag_level)
echo stop_us = 140

* first pass: find the second clk pulse and the settled period
tran 20n 100u 0 20n
let logic_half = v(vccd)[0]/2
let osc_half = v(vdda)[0]/2
let rail = v(vccd)[0]
let supply = v(vdda)[0]
let low = v(sag_level)[0]
meas tran clk_rise when v(clk)=$&logic_half rise=2
meas tran osc_a when v(osc)=$&osc_half rise=6
meas tran osc_b when v(osc)=$&osc_half rise=7
let sag_at = clk_rise + 0.1*(osc_b - osc_a)
let sag_bottom = sag_at + 1u
let sag_end = sag_at + 19u
let sag_top = sag_at + 20u
let pd_at = sag_at + 10u
let pd_edge = pd_at + 1n
alter @vdda[pwl] = [ 0 $&supply $&sag_at $&supply $&sag_bottom $&low $&sag_end $&low $&sag_top $&supply ]
alter @vpd[pwl] = [ 0 0 5u 0 5.001u $&rail $&pd_at $&rail $&pd_edge 0 ]

* second pass: the sag and the shut-down
tran 20n 140u 0 20n
wrdata wake.txt v(pd) v(osc) v(clk) v(ready) v(ref_ok) v(vdda)
.endc
