* kadro reference start-up and headroom
.include trim_register.inc

* one case: reference and mirror on their own supply, ref_ok into a kit inverter
* Each output sinks into a diode drawn like N1, which sits where the ramp and the detector bias settle.
.subckt startup_case sup en_src vbp vbc vn ok
vmeter sup vdd 0
xdrive1 en_src 0 0 sup sup en_n sky130_fd_sc_hd__inv_1
xdrive2 en_n 0 0 sup sup en sky130_fd_sc_hd__inv_1
xref vdd 0 en vbp vbc vn ok kadro_ref
xres 0 vn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_res
xtrim sup 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim_register
xmir vdd 0 en vbp vbc vn ichg idet1 idet2 kadro_mirror
vichg ichg load_ichg 0
xlc load_ichg load_ichg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
videt1 idet1 load_idet1 0
xl1 load_idet1 load_idet1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
videt2 idet2 load_idet2 0
xl2 load_idet2 load_idet2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok ok 0 0 sup sup okl sky130_fd_sc_hd__inv_1
.ends startup_case

* supplies
* The slow ramp is the one that shows ref_ok before current: below about 0.9 V the sense pull-up
* gives picoamperes, and only a ramp this slow leaves the sense node time to sag.
vsup_en sup_en 0 {vdd}
vsup_ramp sup_ramp 0 pwl(0 0 20u {vdd})
vsup_slow sup_slow 0 pwl(0 0 100u {vdd})
vsup_stuck sup_stuck 0 {vdd}
vsup_dip sup_dip 0 pwl(0 {vdd} 14u {vdd} 14.5u 0.6 17.5u 0.6 18u {vdd})
vsup_off sup_off 0 {vdd}
venable en_step 0 pwl(0 0 2u 0 2.002u {vdd})

* cases, enabled by a step, by their own supply, or not at all
xen sup_en en_step vbp_en vbc_en vn_en ok_en startup_case
xramp sup_ramp sup_ramp vbp_ramp vbc_ramp vn_ramp ok_ramp startup_case
xslow sup_slow sup_slow vbp_slow vbc_slow vn_slow ok_slow startup_case
xstuck sup_stuck sup_stuck vbp_stuck vbc_stuck vn_stuck ok_stuck startup_case
xdip sup_dip sup_dip vbp_dip vbc_dip vn_dip ok_dip startup_case
xoff sup_off 0 vbp_off vbc_off vn_off ok_off startup_case

* stuck state: cascode gate high, no current anywhere
.ic v(vbc_stuck)={vdd} v(vbp_stuck)=0 v(vn_stuck)=0

.control
set num_threads=1
option method=gear
set n = msky130_fd_pr__nfet_01v8
set nl = msky130_fd_pr__nfet_01v8_lvt
set pl = msky130_fd_pr__pfet_01v8_lvt
set ref_p = ( xp1 xp1c xp2 )
set mir_p = ( xpc xpcc xpd1 xpd1c xpd2 xpd2c )

save v(sup_en) v(xen.en) v(sup_ramp) v(sup_dip) v(vn_ramp) v(vn_slow) v(ok_ramp) v(ok_slow)
save v(ok_en) v(ok_stuck) v(ok_dip) v(ok_off) v(vbp_off) v(vbc_off) v(vn_off) v(xoff.xref.gate2)
save i(v.xen.vmeter) i(v.xoff.vmeter) i(v.xen.vichg) i(v.xen.videt1) i(v.xen.videt2)
save @m.xen.xref.xn1.{$n}[id] @m.xen.xmir.xnb1.{$n}[id] @m.xen.xref.xsp2.msky130_fd_pr__pfet_01v8[id]
foreach case en ramp stuck dip
  save @m.x{$case}.xref.xn2.{$nl}[id]
end
tran 10n 110u 0 20n

* events
let half = 0.5*v(sup_en)[0]
let high = 0.9*v(sup_en)[0]
meas tran t0_en when v(xen.en)=$&half rise=1
meas tran t0_ramp when v(sup_ramp)=$&high rise=1
meas tran t0_dip when v(sup_dip)=$&high rise=1 td=15u
let t0_stuck = 0
let window = (time ge 36u)*(time le 40u)
define settled(vec) mean(vec*window)/mean(window)

* start-up times
* Each time runs to the last moment outside 10% of the settled current, so an overshoot that rings back
* down counts. A reference already up before the ramp reaches 90% counts as zero, not as a negative time.
* A case that ends without a running reference or without ref_ok is given 1000 us, since its settled
* current is then a leakage and the time means nothing.
foreach case en ramp stuck dip
  let iref = @m.x{$case}.xref.xn2.{$nl}[id]
  let iref_end_{$case} = settled(iref)
  let start = (vecmax(time*(abs(iref - iref_end_{$case}) gt 0.1*iref_end_{$case})*(time le 40u)) - t0_{$case})*1e6
  if start < 0
    let start = 0
  end
  let running = iref_end_{$case}
  let ready = settled(v(ok_{$case}))
  if running < 0.2u or ready < half
    let start = 1000
  end
  let ref_start_{$case}_us = start
  print ref_start_{$case}_us
end

* ref_ok before current: the highest it reaches on either ramp while vn is under 2 mV
let ref_ok_early_v = max(vecmax(v(ok_ramp)*(v(vn_ramp) lt 2m)), vecmax(v(ok_slow)*(v(vn_slow) lt 2m)))
print ref_ok_early_v

* currents, enable case
let iref_ua = iref_end_en*1e6
let ic_ua = settled(i(v.xen.vichg))*1e6
let idet1_ua = settled(i(v.xen.videt1))*1e6
let idet2_ua = settled(i(v.xen.videt2))*1e6
let in1_ua = settled(@m.xen.xref.xn1.{$n}[id])*1e6
let ibias_ua = settled(@m.xen.xmir.xnb1.{$n}[id])*1e6
let isense_ua = settled(@m.xen.xref.xsp2.msky130_fd_pr__pfet_01v8[id])*1e6
let idd_ua = settled(i(v.xen.vmeter))*1e6
let ic_over_iref = ic_ua/iref_ua
let idet_over_in1 = idet1_ua/in1_ua
print iref_ua ic_ua idet1_ua idet2_ua in1_ua ibias_ua isense_ua idd_ua ic_over_iref idet_over_in1

* headroom, enable case, at the last point
define margin(vds, vdsat) abs(vds) - abs(vdsat)
let hr_xn1 = margin(@m.xen.xref.xn1.{$n}[vds], @m.xen.xref.xn1.{$n}[vdsat])
let hr_xn2 = margin(@m.xen.xref.xn2.{$nl}[vds], @m.xen.xref.xn2.{$nl}[vdsat])
foreach dev $ref_p
  let hr_{$dev} = margin(@m.xen.xref.{$dev}.{$pl}[vds], @m.xen.xref.{$dev}.{$pl}[vdsat])
end
foreach dev $mir_p
  let hr_{$dev} = margin(@m.xen.xmir.{$dev}.{$pl}[vds], @m.xen.xmir.{$dev}.{$pl}[vdsat])
end
* the bias leg is two N1 units in series, taken as one device of twice the length
let hr_bias = @m.xen.xmir.xnb1.{$n}[vds] + @m.xen.xmir.xnb2.{$n}[vds] - @m.xen.xmir.xnb1.{$n}[vdsat]
let hr_min_v = min(hr_bias, min(hr_xn1, hr_xn2))
foreach dev $ref_p $mir_p
  let hr_min_v = min(hr_min_v, hr_{$dev})
end
print hr_xn1 hr_xn2 hr_xp1 hr_xp1c hr_xp2 hr_xpc hr_xpcc hr_xpd1 hr_xpd1c hr_xpd2 hr_xpd2c hr_bias hr_min_v

* power-down
let window = time ge 100u
let pd_leak_na = settled(i(v.xoff.vmeter))*1e9
print pd_leak_na
meas tran pd_vbp find v(vbp_off) at=110u
meas tran pd_vbc find v(vbc_off) at=110u
meas tran pd_vn find v(vn_off) at=110u
meas tran pd_gate2 find v(xoff.xref.gate2) at=110u
meas tran pd_ref_ok find v(ok_off) at=110u
quit
.endc
.end
