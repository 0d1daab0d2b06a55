* kadro reference start-up and headroom

.param tramp=20u

* supplies
vsupply_en sup_en 0 {vdd}
vsupply_ramp sup_ramp 0 pwl(0 0 {tramp} {vdd})
vsupply_stuck sup_stuck 0 {vdd}
vsupply_dip sup_dip 0 pwl(0 {vdd} 14u {vdd} 14.5u 0.6 17.5u 0.6 18u {vdd})
vsupply_off sup_off 0 {vdd}
vmeter_en sup_en vdd_en 0
vmeter_ramp sup_ramp vdd_ramp 0
vmeter_stuck sup_stuck vdd_stuck 0
vmeter_dip sup_dip vdd_dip 0
vmeter_off sup_off vdd_off 0

* enable drivers
venable en_src 0 pwl(0 0 2u 0 2.002u {vdd})
xdrive1_en en_src 0 0 sup_en sup_en en_n_en sky130_fd_sc_hd__inv_1
xdrive2_en en_n_en 0 0 sup_en sup_en en_en sky130_fd_sc_hd__inv_1
xdrive1_ramp sup_ramp 0 0 sup_ramp sup_ramp en_n_ramp sky130_fd_sc_hd__inv_1
xdrive2_ramp en_n_ramp 0 0 sup_ramp sup_ramp en_ramp sky130_fd_sc_hd__inv_1
xdrive1_stuck sup_stuck 0 0 sup_stuck sup_stuck en_n_stuck sky130_fd_sc_hd__inv_1
xdrive2_stuck en_n_stuck 0 0 sup_stuck sup_stuck en_stuck sky130_fd_sc_hd__inv_1
xdrive1_dip sup_dip 0 0 sup_dip sup_dip en_n_dip sky130_fd_sc_hd__inv_1
xdrive2_dip en_n_dip 0 0 sup_dip sup_dip en_dip sky130_fd_sc_hd__inv_1
xdrive1_off 0 0 0 sup_off sup_off en_n_off sky130_fd_sc_hd__inv_1
xdrive2_off en_n_off 0 0 sup_off sup_off en_off sky130_fd_sc_hd__inv_1

* devices under test
xref_en vdd_en 0 en_en vbp_en vbc_en vn_en ok_en kadro_ref
xmir_en vdd_en 0 en_en vbp_en vbc_en vn_en ichg_en idet1_en idet2_en kadro_mirror
xref_ramp vdd_ramp 0 en_ramp vbp_ramp vbc_ramp vn_ramp ok_ramp kadro_ref
xmir_ramp vdd_ramp 0 en_ramp vbp_ramp vbc_ramp vn_ramp ichg_ramp idet1_ramp idet2_ramp kadro_mirror
xref_stuck vdd_stuck 0 en_stuck vbp_stuck vbc_stuck vn_stuck ok_stuck kadro_ref
xmir_stuck vdd_stuck 0 en_stuck vbp_stuck vbc_stuck vn_stuck ichg_stuck idet1_stuck idet2_stuck kadro_mirror
xref_dip vdd_dip 0 en_dip vbp_dip vbc_dip vn_dip ok_dip kadro_ref
xmir_dip vdd_dip 0 en_dip vbp_dip vbc_dip vn_dip ichg_dip idet1_dip idet2_dip kadro_mirror
xref_off vdd_off 0 en_off vbp_off vbc_off vn_off ok_off kadro_ref
xmir_off vdd_off 0 en_off vbp_off vbc_off vn_off ichg_off idet1_off idet2_off kadro_mirror

* loads
* Each output sinks into a diode drawn like N1, which sits where the ramp and the detector bias settle.
vmeter_ichg ichg_en load_ichg 0
xload_ichg load_ichg load_ichg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter_idet1 idet1_en load_idet1 0
xload_idet1 load_idet1 load_idet1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeter_idet2 idet2_en load_idet2 0
xload_idet2 load_idet2 load_idet2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc_ramp ichg_ramp ichg_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1_ramp idet1_ramp idet1_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2_ramp idet2_ramp idet2_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc_stuck ichg_stuck ichg_stuck 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1_stuck idet1_stuck idet1_stuck 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2_stuck idet2_stuck idet2_stuck 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc_dip ichg_dip ichg_dip 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1_dip idet1_dip idet1_dip 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2_dip idet2_dip idet2_dip 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc_off ichg_off ichg_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1_off idet1_off idet1_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2_off idet2_off idet2_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_en ok_en 0 0 sup_en sup_en okl_en sky130_fd_sc_hd__inv_1
xok_ramp ok_ramp 0 0 sup_ramp sup_ramp okl_ramp sky130_fd_sc_hd__inv_1
xok_stuck ok_stuck 0 0 sup_stuck sup_stuck okl_stuck sky130_fd_sc_hd__inv_1
xok_dip ok_dip 0 0 sup_dip sup_dip okl_dip sky130_fd_sc_hd__inv_1
xok_off ok_off 0 0 sup_off sup_off okl_off sky130_fd_sc_hd__inv_1

* stuck state: cascode gate high, no current anywhere
.ic v(vbc_stuck)={vdd} v(vbp_stuck)=0 v(vn_stuck)=0

.control
set num_threads=1
option method=gear

save v(sup_en) v(en_en) v(sup_ramp) v(sup_dip) v(ok_en) v(ok_ramp) v(ok_stuck) v(ok_dip) v(ok_off) v(vbp_off) v(vbc_off) v(vn_off) v(xref_off.gate2)
save i(vmeter_en) i(vmeter_off) i(vmeter_ichg) i(vmeter_idet1) i(vmeter_idet2)
save @m.xref_en.xn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xref_ramp.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xref_stuck.xn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xref_dip.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xref_en.xn1.msky130_fd_pr__nfet_01v8[id] @m.xmir_en.xnb1.msky130_fd_pr__nfet_01v8[id] @m.xref_en.xsp2.msky130_fd_pr__pfet_01v8[id]
save @m.xref_en.xn1.msky130_fd_pr__nfet_01v8[vds] @m.xref_en.xn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xref_en.xn2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xref_en.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xref_en.xp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xref_en.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xref_en.xp1c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xref_en.xp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xref_en.xp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xref_en.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir_en.xpc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir_en.xpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir_en.xpcc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir_en.xpcc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir_en.xpd1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir_en.xpd1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir_en.xpd1c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir_en.xpd1c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir_en.xpd2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir_en.xpd2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir_en.xpd2c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmir_en.xpd2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmir_en.xnb1.msky130_fd_pr__nfet_01v8[vds] @m.xmir_en.xnb1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmir_en.xnb2.msky130_fd_pr__nfet_01v8[vds]
tran 10n 40u 0 20n

* settled values
let iref_en = @m.xref_en.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
let iref_ramp = @m.xref_ramp.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
let iref_stuck = @m.xref_stuck.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
let iref_dip = @m.xref_dip.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran iref_end_en avg iref_en from=36u to=40u
meas tran iref_end_ramp avg iref_ramp from=36u to=40u
meas tran iref_end_stuck avg iref_stuck from=36u to=40u
meas tran iref_end_dip avg iref_dip from=36u to=40u
meas tran ic_end avg i(vmeter_ichg) from=36u to=40u
meas tran idet1_end avg i(vmeter_idet1) from=36u to=40u
meas tran idet2_end avg i(vmeter_idet2) from=36u to=40u
meas tran in1_end avg @m.xref_en.xn1.msky130_fd_pr__nfet_01v8[id] from=36u to=40u
meas tran ibias_end avg @m.xmir_en.xnb1.msky130_fd_pr__nfet_01v8[id] from=36u to=40u
meas tran isense_end avg @m.xref_en.xsp2.msky130_fd_pr__pfet_01v8[id] from=36u to=40u
meas tran idd_end avg i(vmeter_en) from=36u to=40u

* ready flags at the end
meas tran ref_ok_en_v find v(ok_en) at=40u
meas tran ref_ok_ramp_v find v(ok_ramp) at=40u
meas tran ref_ok_stuck_v find v(ok_stuck) at=40u
meas tran ref_ok_dip_v find v(ok_dip) at=40u

* events
let half = 0.5*v(sup_en)[0]
let high = 0.9*v(sup_en)[0]
meas tran t_enable when v(en_en)=$&half rise=1
meas tran t_ramp_top when v(sup_ramp)=$&high rise=1
meas tran t_dip_end when v(sup_dip)=$&high rise=1 td=15u

* reference at 90%
let level_en = 0.9*iref_end_en
let level_ramp = 0.9*iref_end_ramp
let level_stuck = 0.9*iref_end_stuck
let level_dip = 0.9*iref_end_dip
meas tran t90_en when iref_en=$&level_en rise=last
meas tran t90_ramp when iref_ramp=$&level_ramp rise=last
meas tran t90_stuck when iref_stuck=$&level_stuck rise=last
meas tran t90_dip when iref_dip=$&level_dip rise=last td=15u

* start-up times
* Each time runs to the later of the 90% crossing and the last moment outside 10% of the settled current,
* so an overshoot that rings back down counts. A reference already up before the ramp reaches 90% counts
* as zero, not as a negative time.
let last_en = vecmax(time*(abs(iref_en - iref_end_en) gt 0.1*iref_end_en))
let last_ramp = vecmax(time*(abs(iref_ramp - iref_end_ramp) gt 0.1*iref_end_ramp))
let last_stuck = vecmax(time*(abs(iref_stuck - iref_end_stuck) gt 0.1*iref_end_stuck))
let last_dip = vecmax(time*(abs(iref_dip - iref_end_dip) gt 0.1*iref_end_dip))
if last_en > t90_en
  let t90_en = last_en
end
if last_ramp > t90_ramp
  let t90_ramp = last_ramp
end
if last_stuck > t90_stuck
  let t90_stuck = last_stuck
end
if last_dip > t90_dip
  let t90_dip = last_dip
end
let ref_start_en_us = (t90_en - t_enable)*1e6
let ref_start_ramp_us = (t90_ramp - t_ramp_top)*1e6
if ref_start_ramp_us < 0
  let ref_start_ramp_us = 0
end
let ref_start_stuck_us = t90_stuck*1e6
let ref_start_dip_us = (t90_dip - t_dip_end)*1e6
if ref_start_dip_us < 0
  let ref_start_dip_us = 0
end

* A case that ends without a running reference or without ref_ok is given 1000 us, since its 90% level
* is then a fraction of a leakage current and the crossing above means nothing.
if iref_end_en < 0.2u
  let ref_start_en_us = 1000
end
if ref_ok_en_v < half
  let ref_start_en_us = 1000
end
if iref_end_ramp < 0.2u
  let ref_start_ramp_us = 1000
end
if ref_ok_ramp_v < half
  let ref_start_ramp_us = 1000
end
if iref_end_stuck < 0.2u
  let ref_start_stuck_us = 1000
end
if ref_ok_stuck_v < half
  let ref_start_stuck_us = 1000
end
if iref_end_dip < 0.2u
  let ref_start_dip_us = 1000
end
if ref_ok_dip_v < half
  let ref_start_dip_us = 1000
end

print ref_start_en_us
print ref_start_ramp_us
print ref_start_stuck_us
print ref_start_dip_us

* currents
let iref_ua = iref_end_en*1e6
let ic_ua = ic_end*1e6
let idet1_ua = idet1_end*1e6
let idet2_ua = idet2_end*1e6
let in1_ua = in1_end*1e6
let ibias_ua = ibias_end*1e6
let isense_ua = isense_end*1e6
let idd_ua = idd_end*1e6
let ic_over_iref = ic_end/iref_end_en
let idet_over_in1 = idet1_end/in1_end
print iref_ua
print ic_ua
print idet1_ua
print idet2_ua
print in1_ua
print ibias_ua
print isense_ua
print idd_ua
print ic_over_iref
print idet_over_in1

* headroom, enable case
define margin(vds, vdsat) abs(vds) - abs(vdsat)
meas tran n1_vds find @m.xref_en.xn1.msky130_fd_pr__nfet_01v8[vds] at=40u
meas tran n1_vdsat find @m.xref_en.xn1.msky130_fd_pr__nfet_01v8[vdsat] at=40u
meas tran n2_vds find @m.xref_en.xn2.msky130_fd_pr__nfet_01v8_lvt[vds] at=40u
meas tran n2_vdsat find @m.xref_en.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=40u
meas tran p1_vds find @m.xref_en.xp1.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran p1_vdsat find @m.xref_en.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
meas tran p1c_vds find @m.xref_en.xp1c.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran p1c_vdsat find @m.xref_en.xp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
meas tran p2_vds find @m.xref_en.xp2.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran p2_vdsat find @m.xref_en.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
meas tran pc_vds find @m.xmir_en.xpc.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran pc_vdsat find @m.xmir_en.xpc.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
meas tran pcc_vds find @m.xmir_en.xpcc.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran pcc_vdsat find @m.xmir_en.xpcc.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
meas tran pd1_vds find @m.xmir_en.xpd1.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran pd1_vdsat find @m.xmir_en.xpd1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
meas tran pd1c_vds find @m.xmir_en.xpd1c.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran pd1c_vdsat find @m.xmir_en.xpd1c.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
meas tran pd2_vds find @m.xmir_en.xpd2.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran pd2_vdsat find @m.xmir_en.xpd2.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
meas tran pd2c_vds find @m.xmir_en.xpd2c.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran pd2c_vdsat find @m.xmir_en.xpd2c.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
meas tran nb1_vds find @m.xmir_en.xnb1.msky130_fd_pr__nfet_01v8[vds] at=40u
meas tran nb1_vdsat find @m.xmir_en.xnb1.msky130_fd_pr__nfet_01v8[vdsat] at=40u
meas tran nb2_vds find @m.xmir_en.xnb2.msky130_fd_pr__nfet_01v8[vds] at=40u
let hr_n1 = margin(n1_vds, n1_vdsat)
let hr_n2 = margin(n2_vds, n2_vdsat)
let hr_p1 = margin(p1_vds, p1_vdsat)
let hr_p1_cas = margin(p1c_vds, p1c_vdsat)
let hr_p2 = margin(p2_vds, p2_vdsat)
let hr_ichg = margin(pc_vds, pc_vdsat)
let hr_ichg_cas = margin(pcc_vds, pcc_vdsat)
let hr_idet1 = margin(pd1_vds, pd1_vdsat)
let hr_idet1_cas = margin(pd1c_vds, pd1c_vdsat)
let hr_idet2 = margin(pd2_vds, pd2_vdsat)
let hr_idet2_cas = margin(pd2c_vds, pd2c_vdsat)
* the bias leg is two N1 units in series, taken as one device of twice the length
let hr_bias = margin(nb1_vds + nb2_vds, nb1_vdsat)
print hr_n1
print hr_n2
print hr_p1
print hr_p1_cas
print hr_p2
print hr_ichg
print hr_ichg_cas
print hr_idet1
print hr_idet1_cas
print hr_idet2
print hr_idet2_cas
print hr_bias

* power-down
meas tran pd_idd avg i(vmeter_off) from=30u to=40u
meas tran pd_vbp find v(vbp_off) at=40u
meas tran pd_vbc find v(vbc_off) at=40u
meas tran pd_vn find v(vn_off) at=40u
meas tran pd_gate2 find v(xref_off.gate2) at=40u
meas tran pd_ref_ok find v(ok_off) at=40u
let pd_leak_na = pd_idd*1e9
print pd_leak_na
quit
.endc
.end
