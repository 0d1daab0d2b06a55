* wake-up qualifier, cosimulated
.model qual_cosim d_cosim simulation="$ROOT/build/cosim/kadro_qual_cosim.so" delay=200p
.model qual_adc adc_bridge in_low={0.3*vccd} in_high={0.7*vccd} rise_delay=100p fall_delay=100p
.model qual_dac dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd}
+ input_load=1f t_rise=500p t_fall=500p
aqual_in [rst_n pd osc_in ok_in] [d_rst_n d_pd d_osc d_ref_ok] qual_adc
aqual [d_rst_n d_pd d_osc d_ref_ok] [d_osc_en d_clk d_ready] qual_cosim
aqual_out [d_osc_en d_clk d_ready] [osc_en clk ready] qual_dac

* osc_en to the macro through a kit buffer, osc and ref_ok back through others;
* the deck drives trim0 to trim7
xen osc_en 0 0 vccd vccd en sky130_fd_sc_hd__buf_1
xdut vdda 0 en osc ref_ok trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 kadro_osc
xosc osc 0 0 vccd vccd osc_in sky130_fd_sc_hd__buf_1
xok ref_ok 0 0 vccd vccd ok_in sky130_fd_sc_hd__buf_1
xclk clk 0 0 vccd vccd clk_out sky130_fd_sc_hd__buf_1
croute clk_out 0 20f
