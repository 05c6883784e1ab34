molinj_logic through d_cosim

* pins
* r5 runs on a period unrelated to refc, and every edge falls between whole picoseconds
vrefc refc 0 pulse(0 1.8 1.0003n 10p 10p 9.99n 20n)
vrefs refs 0 pulse(0 1.8 3.30117n 10p 10p 9.99n 20n)
vrst rst 0 pwl(0 0 70.31234n 0 70.32234n 1.8)
vr5 r5 0 pulse(0 1.8 0.41237n 10p 10p 0.65313n 1.33331n)
vearly early 0 pulse(0 1.8 3.12347n 10p 10p 29.77713n 61.30071n)
vlag lag 0 pulse(0 1.8 7.45601n 10p 10p 23.11119n 37.90033n)
vhigh high 0 dc 1.8
vzero zero 0 dc 0
a_pins [refc rst r5 refs early lag high high high high] [d_refc d_rst_n r5_d refs_clock d_early d_lag
+ d_ratio3 d_ratio2 d_ratio1 d_ratio0] pin_bridge
a_quiet [zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+ [d_addr3 d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2
+ d_wdata1 d_wdata0 d_standby d_cfg_write] pin_bridge
.model pin_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* run follows go a nanosecond late
a_run d_go d_run run_delay
.model run_delay d_buffer(rise_delay=1n fall_delay=1n input_load=0)

* logic
a_logic [d_refc d_rst_n d_standby d_cfg_write r5_d refs_clock d_run d_early d_lag d_ratio3
+ d_ratio2 d_ratio1 d_ratio0 d_addr3 d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4
+ d_wdata3 d_wdata2 d_wdata1 d_wdata0]
+ [d_lock d_fast d_low d_go d_oe d_band3 d_band2 d_band1 d_band0 d_fine5 d_fine4 d_fine3
+ d_fine2 d_fine1 d_fine0 d_str3 d_str2 d_str1 d_str0 d_dly4 d_dly3 d_dly2 d_dly1 d_dly0 d_divp2
+ d_divp1 d_divp0 d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+ d_finished] model_logic
.model model_logic d_cosim @MODEL@ delay=1p

* outputs
a_outputs [d_lock d_fast d_low d_go d_oe d_band3 d_band2 d_band1 d_band0 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 d_str3 d_str2 d_str1 d_str0 d_dly4 d_dly3 d_dly2 d_dly1 d_dly0
+ d_divp2 d_divp1 d_divp0 d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1
+ d_rdata0 d_finished]
+ [lock fast low go oe band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 str3 str2
+ str1 str0 dly4 dly3 dly2 dly1 dly0 divp2 divp1 divp0 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2
+ rdata1 rdata0 finished] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=0 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 100p 6u 0 100p
wrdata outputs.dat v(lock) v(fast) v(low) v(go) v(oe) v(band3) v(band2) v(band1) v(band0)
+ v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(str3) v(str2) v(str1) v(str0) v(dly4)
+ v(dly3) v(dly2) v(dly1) v(dly0) v(divp2) v(divp1) v(divp0) v(rdata7) v(rdata6) v(rdata5)
+ v(rdata4) v(rdata3) v(rdata2) v(rdata1) v(rdata0) v(finished)
quit
.endc
.end
