* KADRO wake-up: the analog macro with the qualifier cosimulated
.include ../cells/kadro_core.spice
.include ../cells/kadro_osc.spice
.include trim_register.inc

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* rst_n released at 2 us, pd falls at 5 us; pd rises again 10% into the high
* phase that starts three whole cycles after the code write
vrst rst_src 0 pwl(0 {vccd} 2u {vccd} 2.001u 0)
vpd pd_src 0 pwl(0 0 5u 0 5.001u {vccd})
xrst rst_src 0 0 vccd vccd rst_n sky130_fd_sc_hd__inv_1
xpd pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__inv_1

.include wake_qualifier.inc

* The controller's trim register is clocked by clk. It holds the default code
* and loads all zeros, the write that lengthens the period most, on the
* second rising edge of clk, 2 ns from clock to output. A chain of flops
* counts the edges.
.model count_flop d_dff clk_delay=2n set_delay=1n reset_delay=1n rise_delay=100p fall_delay=100p ic=0
.model count_one d_pullup load=1f
aone count_one_d count_one
aclk_in [clk_out] [d_clk_out] qual_adc
acount1 count_one_d d_clk_out null null count1 null count_flop
acount2 count1 d_clk_out null null written d_keep count_flop
acount3 written d_clk_out null null count3 null count_flop
acount4 count3 d_clk_out null null count4 null count_flop
acount5 count4 d_clk_out null null count5 null count_flop
acount6 count5 d_clk_out null null d_settled null count_flop
acode_out [d_keep d_settled] [keep settled] qual_dac

* each bit of the default code while keep is high
bbit0 bit0 0 v = v(keep) * ({floor(trim_code / 1) - 2 * floor(trim_code / 2)})
bbit1 bit1 0 v = v(keep) * ({floor(trim_code / 2) - 2 * floor(trim_code / 4)})
bbit2 bit2 0 v = v(keep) * ({floor(trim_code / 4) - 2 * floor(trim_code / 8)})
bbit3 bit3 0 v = v(keep) * ({floor(trim_code / 8) - 2 * floor(trim_code / 16)})
bbit4 bit4 0 v = v(keep) * ({floor(trim_code / 16) - 2 * floor(trim_code / 32)})
bbit5 bit5 0 v = v(keep) * ({floor(trim_code / 32) - 2 * floor(trim_code / 64)})
bbit6 bit6 0 v = v(keep) * ({floor(trim_code / 64) - 2 * floor(trim_code / 128)})
bbit7 bit7 0 v = v(keep) * ({floor(trim_code / 128) - 2 * floor(trim_code / 256)})
xbuf0 bit0 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_1
xbuf1 bit1 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_1
xbuf2 bit2 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_1
xbuf3 bit3 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_1
xbuf4 bit4 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_1
xbuf5 bit5 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_1
xbuf6 bit6 0 0 vccd vccd trim6 sky130_fd_sc_hd__buf_1
xbuf7 bit7 0 0 vccd vccd trim7 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(pd) v(osc) v(clk) v(ready) v(keep) v(settled) v(vccd)

op
let logic_half = v(vccd) / 2
let logic_rail = v(vccd)
set half = "$&logic_half"
set rail = "$&logic_rail"

* The run pauses at the sixth rising edge of clk, three whole cycles after
* the write, and places pd from the new period before it resumes.
stop when v(settled) > $half
tran 20n 300u 0 20n
meas tran clk_third when v(clk)=$half rise=3
meas tran clk_sixth when v(clk)=$half rise=6
meas tran write_at when v(keep)=$half fall=1
let new_period = (clk_sixth - clk_third) / 3
let pd_at = clk_sixth + 0.1 * new_period
let pd_edge = pd_at + 1n
let stop_at = pd_at + 1.5 * new_period
let write_us = write_at * 1e6
let stop_us = stop_at * 1e6
print write_us
print stop_us
alter @vpd[pwl] = [ 0 0 5u 0 5.001u $rail $&pd_at $rail $&pd_edge 0 ]
delete all
stop when time > $&stop_at
resume
wrdata wake.txt v(pd) v(osc) v(clk) v(ready)
.endc
