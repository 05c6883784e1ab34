* sampler stand-in

.subckt sampler r5 refs early clk_out refb lag vdd vss
* input loads
c_r5 r5 vss 2f
c_refs refs vss 2f
c_clk_out clk_out vss 3f
c_refb refb vss 2f

* scale inputs to the supply
b_r5 r5_unit 0 v = v(r5,vss)/max(v(vdd,vss),0.1)
b_refs refs_unit 0 v = v(refs,vss)/max(v(vdd,vss),0.1)
b_clk_out clk_out_unit 0 v = v(clk_out,vss)/max(v(vdd,vss),0.1)
b_refb refb_unit 0 v = v(refb,vss)/max(v(vdd,vss),0.1)
a_in [r5_unit refs_unit clk_out_unit refb_unit] [r5_d refs_d clk_out_d refb_d] sampler_adc

* receiver replica
* Delay equal to the reference receiver at tt, so lag balances when clk_out meets the ref pin.
a_replica clk_out_d replica_d sampler_replica

* flops
a_early r5_d refs_d NULL NULL early_d NULL sampler_dff
a_lag replica_d refb_d NULL NULL lag_d NULL sampler_dff

* outputs at supply levels
a_out [early_d lag_d] [early_unit lag_unit] sampler_dac
b_early early vss v = v(early_unit)*v(vdd,vss)
b_lag lag vss v = v(lag_unit)*v(vdd,vss)

.model sampler_adc adc_bridge(in_low=0.499 in_high=0.501 rise_delay=1e-12 fall_delay=1e-12)
.model sampler_replica d_buffer(rise_delay=45e-12 fall_delay=45e-12 input_load=1e-15)
.model sampler_dff d_dff(clk_delay=80e-12 set_delay=80e-12 reset_delay=80e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model sampler_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40e-12 t_fall=40e-12 input_load=1e-15)
.ends
