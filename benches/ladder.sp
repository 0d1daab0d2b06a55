* KADRO reference resistor at every trim code, biased by the reference

vdda vdda 0 {vdd}
vdig vdig 0 {vccd}
ven en 0 {vccd}

* the reference sets vn, and the current into the ladder is read through vsense
xref vdda 0 en vbp vbc vn ref_ok kadro_ref
xmirror vdda 0 en vbp vbc vn ichg idet1 idet2 kadro_mirror
vsense vn ladder 0
xres 0 ladder trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_res

* loads of the mirror outputs: a ramp node held at mid-range, and the detector drains
vchg ichg 0 0.45
vdet1 idet1 0 0.6
vdet2 idet2 0 0.6

* trim gates decoded from one swept code, so that one dc sweep steps through every code
vcode code 0 0
btrim0 trim0 0 v = {vccd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
btrim1 trim1 0 v = {vccd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 trim2 0 v = {vccd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 trim3 0 v = {vccd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
btrim4 trim4 0 v = {vccd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
btrim5 trim5 0 v = {vccd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
btrim6 trim6 0 v = {vccd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
btrim7 trim7 0 v = {vccd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))

.control
set num_threads=1
dc vcode 0 255 1
let resistance = v(ladder) / i(vsense)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ladder.txt resistance v(vn) v(trim0) v(trim7)
.endc
