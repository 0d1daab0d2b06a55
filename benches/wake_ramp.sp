* KADRO wake-up from a ramp of both supplies, with the qualifier cosimulated
.include ../cells/kadro_core.spice
.include ../cells/kadro_osc.spice
.include trim_register.inc

* both supplies ramp over 100 us; rst_n is held low until 105 us and pd stays
* low until the shut-down at 190 us
vdda vdda 0 pwl(0 0 100u {vdd})
vccd vccd 0 pwl(0 0 100u {vccd})
vrst rst_src 0 pwl(0 0 100u {vccd} 105u {vccd} 105.001u 0)
vpd pd_src 0 pwl(0 0 100u {vccd} 190u {vccd} 190.001u 0)
xrst rst_src 0 0 vccd vccd rst_n sky130_fd_sc_hd__inv_1
xpd pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__inv_1

.include wake_qualifier.inc
xtrim vccd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim_register

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(rst_n) v(pd) v(osc) v(clk) v(ready)
echo stop_us = 220
tran 20n 220u 0 20n
wrdata wake.txt v(rst_n) v(pd) v(osc) v(clk) v(ready)
.endc
