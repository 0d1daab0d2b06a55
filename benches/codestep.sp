* KADRO trim code stepped while the oscillator runs
.include ../cells/kadro_core.spice
.include ../cells/kadro_osc.spice
.include trim_register.inc

vdda vdda 0 {vdd}
vdig vdig 0 {vccd}
ven en_b 0 pwl(0 {vccd} 1u {vccd} 1.001u 0)
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1

* the register's reset value, read back in the control block
vcode code 0 {trim_code}
rcode code 0 1meg

* trim register, one kit buffer a bit; the control block writes each bit's steps
vbit0 bit0 0 pwl(0 0 1 0)
xbit0 bit0 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_1
vbit1 bit1 0 pwl(0 0 1 0)
xbit1 bit1 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_1
vbit2 bit2 0 pwl(0 0 1 0)
xbit2 bit2 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_1
vbit3 bit3 0 pwl(0 0 1 0)
xbit3 bit3 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_1
vbit4 bit4 0 pwl(0 0 1 0)
xbit4 bit4 0 0 vdig vdig trim4 sky130_fd_sc_hd__buf_1
vbit5 bit5 0 pwl(0 0 1 0)
xbit5 bit5 0 0 vdig vdig trim5 sky130_fd_sc_hd__buf_1
vbit6 bit6 0 pwl(0 0 1 0)
xbit6 bit6 0 0 vdig vdig trim6 sky130_fd_sc_hd__buf_1
vbit7 bit7 0 pwl(0 0 1 0)
xbit7 bit7 0 0 vdig vdig trim7 sky130_fd_sc_hd__buf_1

xdut vdda 0 en osc ref_ok trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_osc
xload osc 0 0 vdig vdig osc_out sky130_fd_sc_hd__buf_1
croute osc_out 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(osc) v(ref_ok) v(vdig) v(vdda) v(code)
echo stop_us = 130

* the default code's bits
op
let rail = v(vdig)
let osc_half = v(vdda) / 2
let reset_code = v(code)
let old0 = rail * (floor(reset_code / 1) - 2 * floor(reset_code / 2))
let old1 = rail * (floor(reset_code / 2) - 2 * floor(reset_code / 4))
let old2 = rail * (floor(reset_code / 4) - 2 * floor(reset_code / 8))
let old3 = rail * (floor(reset_code / 8) - 2 * floor(reset_code / 16))
let old4 = rail * (floor(reset_code / 16) - 2 * floor(reset_code / 32))
let old5 = rail * (floor(reset_code / 32) - 2 * floor(reset_code / 64))
let old6 = rail * (floor(reset_code / 64) - 2 * floor(reset_code / 128))
let old7 = rail * (floor(reset_code / 128) - 2 * floor(reset_code / 256))

* plain variables outlive the plot that the next analysis opens
set half = "$&osc_half"
set high = "$&rail"
set level0 = "$&old0"
set level1 = "$&old1"
set level2 = "$&old2"
set level3 = "$&old3"
set level4 = "$&old4"
set level5 = "$&old5"
set level6 = "$&old6"
set level7 = "$&old7"

* first pass at the default code: the third high phase and the low phase after it
alter @vbit0[pwl] = [ 0 $level0 1 $level0 ]
alter @vbit1[pwl] = [ 0 $level1 1 $level1 ]
alter @vbit2[pwl] = [ 0 $level2 1 $level2 ]
alter @vbit3[pwl] = [ 0 $level3 1 $level3 ]
alter @vbit4[pwl] = [ 0 $level4 1 $level4 ]
alter @vbit5[pwl] = [ 0 $level5 1 $level5 ]
alter @vbit6[pwl] = [ 0 $level6 1 $level6 ]
alter @vbit7[pwl] = [ 0 $level7 1 $level7 ]
tran 20n 50u 0 20n
meas tran rise_a when v(osc)=$half rise=3
meas tran fall_a when v(osc)=$half fall=3
meas tran rise_b when v(osc)=$half rise=4
let high_middle = (rise_a + fall_a) / 2
let high_end = high_middle + 1n
let low_middle = (fall_a + rise_b) / 2
let low_end = low_middle + 1n
set high_at = "$&high_middle"
set high_done = "$&high_end"
set low_at = "$&low_middle"
set low_done = "$&low_end"

* to all zeros in the middle of a high phase
alter @vbit0[pwl] = [ 0 $level0 $high_at $level0 $high_done 0 ]
alter @vbit1[pwl] = [ 0 $level1 $high_at $level1 $high_done 0 ]
alter @vbit2[pwl] = [ 0 $level2 $high_at $level2 $high_done 0 ]
alter @vbit3[pwl] = [ 0 $level3 $high_at $level3 $high_done 0 ]
alter @vbit4[pwl] = [ 0 $level4 $high_at $level4 $high_done 0 ]
alter @vbit5[pwl] = [ 0 $level5 $high_at $level5 $high_done 0 ]
alter @vbit6[pwl] = [ 0 $level6 $high_at $level6 $high_done 0 ]
alter @vbit7[pwl] = [ 0 $level7 $high_at $level7 $high_done 0 ]
tran 20n 130u 0 20n
let step_zeros_us = $high_at * 1e6
print step_zeros_us
wrdata zeros.txt v(osc) v(ref_ok)

* to all ones in the middle of a low phase
alter @vbit0[pwl] = [ 0 $level0 $low_at $level0 $low_done $high ]
alter @vbit1[pwl] = [ 0 $level1 $low_at $level1 $low_done $high ]
alter @vbit2[pwl] = [ 0 $level2 $low_at $level2 $low_done $high ]
alter @vbit3[pwl] = [ 0 $level3 $low_at $level3 $low_done $high ]
alter @vbit4[pwl] = [ 0 $level4 $low_at $level4 $low_done $high ]
alter @vbit5[pwl] = [ 0 $level5 $low_at $level5 $low_done $high ]
alter @vbit6[pwl] = [ 0 $level6 $low_at $level6 $low_done $high ]
alter @vbit7[pwl] = [ 0 $level7 $low_at $level7 $low_done $high ]
tran 20n 130u 0 20n
let step_ones_us = $low_at * 1e6
print step_ones_us
wrdata ones.txt v(osc) v(ref_ok)
.endc
