* KADRO frequency with both supplies at {vdd}, 80 us from enable
.include ../cells/kadro_core.spice
.include ../cells/kadro_osc.spice
.include ../benches/trim_register.inc

* the enable and the load follow the swept supply, as in the supply bench
vdda vdda 0 {vdd}
vdig vdig 0 {vdd}

ven en_b 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1

xdut vdda 0 en osc ref_ok trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_osc
xtrim vdig 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim_register

xload osc 0 0 vdig vdig osc_out sky130_fd_sc_hd__buf_1
croute osc_out 0 20f

.control
set num_threads=1
* At reltol=1e-4 some cycles come out 0.23% short, so the period is taken at 3e-5
option reltol=3e-5
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(osc) i(vdda)
echo stop_us = 81
tran 20n 81u 0 20n
wrdata osc.txt v(osc) i(vdda)
.endc
