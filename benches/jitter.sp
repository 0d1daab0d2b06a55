* KADRO period jitter, an estimate from .noise at the detector input
.include trim_register.inc
* ngspice has no periodic noise analysis, so the detector is held at its trip by a dc
* input and its input-referred noise is integrated from half the oscillator frequency
* up to the detector's unity-gain frequency. The ramp crosses vtrip once a half period,
* so the ramp slope times the period is 2*vtrip whatever the frequency, and the
* estimate is printed against the nominal 10 us period. Noise of the charge current
* integrated on the capacitor is not included.

vdda vdda 0 {vdd}
vdig vdig 0 {vccd}
ven en_b 0 0
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1

xref vdda 0 en vbp vbc vn ref_ok kadro_ref
xres 0 vn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_res
xtrim vdig 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim_register
xmirror vdda 0 en vbp vbc vn ichg idet1 idet2 kadro_mirror

* detector under test, its input held by a source at the trip
vin vin 0 dc 0.6 ac 1
xdet1 vdda 0 en vin idet1 trip1 kadro_det

* the idle detector, and the charge output into a device drawn like the detector input
xdet2 vdda 0 en 0 idet2 trip2 kadro_det
xload ichg ichg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* trip level: the input at which the detector drain crosses half the supply
dc vin 0.3 1.0 1m
let half = v(vdda)[0]/2
meas dc vtrip when v(idet1)=$&half fall=1
alter vin dc=$&vtrip
let period_us = 10
let slope_v_per_us = 2*vtrip/period_us
print period_us slope_v_per_us

* unity-gain frequency of the detector at its trip
ac dec 20 1k 10g
meas ac unity_hz when vdb(idet1)=0 fall=1

* input-referred noise from half the oscillator frequency to the unity-gain frequency
noise v(idet1) vin dec 50 50k $&unity_hz
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
