* divider stand-in

.subckt divider clk divp0 divp1 divp2 run fdiv vdd vss

* input load of the transistor divider's clock buffer
c_clk clk vss 1.6f

* bridges in
a_clk   [clk divp0 divp1 divp2 run] [divider_dclk divider_dp0 divider_dp1 divider_dp2 divider_drun] divider_adc
.model divider_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)

* count falling clk edges and reset while run is low
* delays follow the transistor divider at tt, 905 ps from a falling clk edge to fdiv in all
a_ckinv divider_dclk divider_ck0 divider_clock_buffer
.model divider_clock_buffer d_inverter(rise_delay=180e-12 fall_delay=180e-12 input_load=1e-15)
a_rstinv divider_drun divider_rst divider_inv
.model divider_inv d_inverter(rise_delay=30e-12 fall_delay=30e-12 input_load=1e-15)

* first cell
a_s0 [divider_b0 divider_e0 divider_dp0] divider_s0 divider_and
a_da0 [divider_a0 divider_s0] divider_da0 divider_nor
a_ea0 [divider_e1 divider_a0] divider_de0 divider_and
a_fa0 divider_da0 divider_ck0 null divider_rst divider_a0 null divider_dff_first
a_fb0 divider_a0  divider_ck0 null divider_rst divider_b0 null divider_dff_first
a_fe0 divider_de0 divider_ck0 null divider_rst divider_e0 null divider_dff_first

* second cell
a_s1 [divider_b1 divider_e1 divider_dp1] divider_s1 divider_and
a_da1 [divider_a1 divider_s1] divider_da1 divider_nor
a_ea1 [divider_b2 divider_a1] divider_de1 divider_and
a_fa1 divider_da1 divider_b0 null divider_rst divider_a1 null divider_dff_second
a_fb1 divider_a1  divider_b0 null divider_rst divider_b1 null divider_dff_second
a_fe1 divider_de1 divider_b0 null divider_rst divider_e1 null divider_dff_second

* last cell
* Its end-of-cycle flop would copy b2, because its modulus input is tied high, so b2 serves as mod out.
a_s2 [divider_b2 divider_dp2] divider_s2 divider_and
a_da2 [divider_a2 divider_s2] divider_da2 divider_nor
a_fa2 divider_da2 divider_b1 null divider_rst divider_a2 null divider_dff_last
a_fb2 divider_a2  divider_b1 null divider_rst divider_b2 null divider_dff_last

.model divider_and d_and(rise_delay=20e-12 fall_delay=20e-12 input_load=1e-15)
.model divider_nor d_nor(rise_delay=20e-12 fall_delay=20e-12 input_load=1e-15)
.model divider_dff_first d_dff(clk_delay=75e-12 set_delay=60e-12 reset_delay=60e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
* the second cell's clock buffer is folded into its flops
.model divider_dff_second d_dff(clk_delay=310e-12 set_delay=60e-12 reset_delay=60e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model divider_dff_last d_dff(clk_delay=240e-12 set_delay=60e-12 reset_delay=60e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)

* bridge out
a_outbuf divider_b2 divider_b2_late divider_out_buffer
.model divider_out_buffer d_buffer(rise_delay=80e-12 fall_delay=80e-12 input_load=1e-15)
a_out [divider_b2_late] [divider_fdivx] divider_dac
.model divider_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=40e-12 t_fall=40e-12 input_load=1e-15)
r_out divider_fdivx fdiv 100
.ends
