* KADRO power-down current, entered from a running oscillator
.include ../cells/kadro_core.spice
.include ../cells/kadro_osc.spice
.include trim_register.inc

vdda vdda 0 {vdd}
vdig vdig 0 {vccd}

* runs from 1 us to 25 us, then power-down; leakage is taken over the last 10 us
ven en_b 0 pwl(0 {vccd} 1u {vccd} 1.001u 0 25u 0 25.001u {vccd})
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1

xdut vdda 0 en osc ref_ok trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_osc
xtrim vdig 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim_register

xload osc 0 0 vdig vdig osc_out sky130_fd_sc_hd__buf_1
croute osc_out 0 20f

.control
set num_threads=1
save v(osc) i(vdda) v(xdut.ichg)
tran 50n 45u 0 50n
meas tran idd_avg avg i(vdda) from=35u to=45u
meas tran osc_max max v(osc) from=35u to=45u
* the charge node rests on the empty c1 through its steering switch
meas tran ichg_max max v(xdut.ichg) from=35u to=45u
let idd_na = -idd_avg*1e9
print idd_na
print osc_max
print ichg_max
.endc
