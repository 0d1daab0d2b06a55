* KADRO trim code stepped while the oscillator runs
.include ../cells/kadro_core.spice
.include ../cells/kadro_osc.spice
.include trim_register.inc

vdda vdda 0 {vdd}
vdig vdig 0 {vccd}
ven en_b 0 pwl(0 {vccd} 1u {vccd} 1.001u 0)
xen en_b 0 0 vdig vdig en sky130_fd_sc_hd__inv_1

* the place of a mid-phase write within its phase, read back in the control block
.param write_place=0.5
vplace place 0 {write_place}
rplace place 0 1meg

* Trim register, one kit buffer a bit. Each bit holds the register's reset
* value until written goes from 0 to 1, and the level of target after it.
* The control block places a mid-phase write, and the flop below makes a
* clocked one.
vtarget target 0 0
vmid mid_write 0 pwl(0 0 1 0)
bwritten written 0 v = v(mid_write) + v(clocked_write) / {vccd}
bbit0 bit0 0 v = ({vccd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}) * (1 - v(written)) + v(target) * v(written)
bbit1 bit1 0 v = ({vccd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}) * (1 - v(written)) + v(target) * v(written)
bbit2 bit2 0 v = ({vccd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}) * (1 - v(written)) + v(target) * v(written)
bbit3 bit3 0 v = ({vccd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}) * (1 - v(written)) + v(target) * v(written)
bbit4 bit4 0 v = ({vccd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}) * (1 - v(written)) + v(target) * v(written)
bbit5 bit5 0 v = ({vccd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}) * (1 - v(written)) + v(target) * v(written)
bbit6 bit6 0 v = ({vccd * (floor(trim_code / 64) - 2 * floor(trim_code / 128))}) * (1 - v(written)) + v(target) * v(written)
bbit7 bit7 0 v = ({vccd * (floor(trim_code / 128) - 2 * floor(trim_code / 256))}) * (1 - v(written)) + v(target) * v(written)
xbit0 bit0 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_1
xbit1 bit1 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_1
xbit2 bit2 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_1
xbit3 bit3 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_1
xbit4 bit4 0 0 vdig vdig trim4 sky130_fd_sc_hd__buf_1
xbit5 bit5 0 0 vdig vdig trim5 sky130_fd_sc_hd__buf_1
xbit6 bit6 0 0 vdig vdig trim6 sky130_fd_sc_hd__buf_1
xbit7 bit7 0 0 vdig vdig trim7 sky130_fd_sc_hd__buf_1

* The clocked write is a kit flop on clk, here osc through 3 ns of RC. The
* control block arms it in the low phase before the third rising edge, on
* which it loads, so the write follows the edge of its own run: a breakpoint
* near a trip can move that edge by some 20 ns from where the first pass
* found it. The RC keeps the write clear of the edge, which one time step of
* 2 ns can straddle. An XSPICE flop would cut trtol to 1 for the whole deck.
varm arm 0 pwl(0 0 1 0)
rclk osc_out clk 10k
cclk clk 0 0.3p
xwrite clk arm en 0 0 vdig vdig clocked_write sky130_fd_sc_hd__dfrtp_1

xdut vdda 0 en osc ref_ok trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_osc
xload osc 0 0 vdig vdig osc_out sky130_fd_sc_hd__buf_1
croute osc_out 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(osc) v(ref_ok) v(vdig) v(vdda) v(place) v(clocked_write)
echo stop_us = 130

* plain variables outlive the plot that the next analysis opens
op
let osc_half = v(vdda) / 2
let rail = v(vdig)
let share = v(place)
let logic_half = v(vdig) / 2
set half = "$&osc_half"
set logic = "$&logic_half"
set high = "$&rail"
set place = "$&share"

* first pass at the default code: the third high phase and the low phase after it
tran 20n 50u 0 20n
meas tran fall_before when v(osc)=$half fall=2
meas tran rise_a when v(osc)=$half rise=3
meas tran fall_a when v(osc)=$half fall=3
meas tran rise_b when v(osc)=$half rise=4
let high_write = rise_a + $place * (fall_a - rise_a)
let high_end = high_write + 1n
let low_write = fall_a + $place * (rise_b - fall_a)
let low_end = low_write + 1n
set high_at = "$&high_write"
set high_done = "$&high_end"
set low_at = "$&low_write"
set low_done = "$&low_end"
let arm_time = (fall_before + rise_a) / 2
let arm_end = arm_time + 1n
set arm_at = "$&arm_time"
set arm_done = "$&arm_end"

* to all zeros within a high phase
alter @vmid[pwl] = [ 0 0 $high_at 0 $high_done 1 ]
tran 20n 130u 0 20n
let step_zeros_us = $high_at * 1e6
print step_zeros_us
wrdata zeros.txt v(osc) v(ref_ok)

* to all ones within a low phase
alter @vmid[pwl] = [ 0 0 $low_at 0 $low_done 1 ]
alter @vtarget[dc] = $high
tran 20n 130u 0 20n
let step_ones_us = $low_at * 1e6
print step_ones_us
wrdata ones.txt v(osc) v(ref_ok)

* on the third rising edge, to all ones and to all zeros
alter @vmid[pwl] = [ 0 0 1 0 ]
alter @varm[pwl] = [ 0 0 $arm_at 0 $arm_done $high ]
tran 20n 130u 0 20n
meas tran clocked_ones_at when v(clocked_write)=$logic rise=1
let step_clocked_ones_us = clocked_ones_at * 1e6
print step_clocked_ones_us
wrdata clocked_ones.txt v(osc) v(ref_ok)

alter @vtarget[dc] = 0
tran 20n 130u 0 20n
meas tran clocked_zeros_at when v(clocked_write)=$logic rise=1
let step_clocked_zeros_us = clocked_zeros_at * 1e6
print step_clocked_zeros_us
wrdata clocked_zeros.txt v(osc) v(ref_ok)
.endc
