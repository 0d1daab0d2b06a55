* KADRO wake-up: the analog macro with the qualifier cosimulated
.include ../cells/kadro_core.spice
.include ../cells/kadro_osc.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* rst_n released at 2 us, pd falls at 5 us; pd rises again in the second pass,
* 10% into the second clk high phase after ready, which the first pass finds
vrst rst_src 0 pwl(0 {vccd} 2u {vccd} 2.001u 0)
vpd pd_src 0 pwl(0 0 5u 0 5.001u {vccd})
xrst rst_src 0 0 vccd vccd rst_n sky130_fd_sc_hd__inv_1
xpd pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__inv_1

* wake-up qualifier, cosimulated
.model qual_cosim d_cosim simulation="$ROOT/build/cosim/kadro_qual_cosim.so" delay=200p
.model qual_adc adc_bridge in_low={0.3*vccd} in_high={0.7*vccd} rise_delay=100p fall_delay=100p
.model qual_dac dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd}
+ input_load=1f t_rise=500p t_fall=500p
aqual_in [rst_n pd osc_in ref_ok] [d_rst_n d_pd d_osc d_ref_ok] qual_adc
aqual [d_rst_n d_pd d_osc d_ref_ok] [d_osc_en d_clk d_ready] qual_cosim
aqual_out [d_osc_en d_clk d_ready] [osc_en clk ready] qual_dac

* osc_en to the macro through a kit buffer, osc back through another
xen osc_en 0 0 vccd vccd en sky130_fd_sc_hd__buf_1
xdut vdda 0 en osc ref_ok kadro_osc
xosc osc 0 0 vccd vccd osc_in sky130_fd_sc_hd__buf_1
xclk clk 0 0 vccd vccd clk_out sky130_fd_sc_hd__buf_1
croute clk_out 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(pd) v(osc) v(clk) v(ready) v(vccd) v(vdda)
echo stop_us = 100

* first pass: find the second clk pulse and the settled period
tran 20n 100u 0 20n
let logic_half = v(vccd)[0]/2
let osc_half = v(vdda)[0]/2
let rail = v(vccd)[0]
meas tran clk_rise when v(clk)=$&logic_half rise=2
meas tran osc_a when v(osc)=$&osc_half rise=6
meas tran osc_b when v(osc)=$&osc_half rise=7
let pd_at = clk_rise + 0.1*(osc_b - osc_a)
let pd_edge = pd_at + 1n
alter @vpd[pwl] = [ 0 0 5u 0 5.001u $&rail $&pd_at $&rail $&pd_edge 0 ]

* second pass: the whole sequence with the shut-down
tran 20n 100u 0 20n
wrdata wake.txt v(pd) v(osc) v(clk) v(ready)
.endc
