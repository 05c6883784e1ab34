tracking logic through d_cosim

* pins
* early and lag run on periods unrelated to refc, so the decisions wander, and
* their edges fall between whole picoseconds
vrefc refc 0 pulse(0 1.8 1.0003n 10p 10p 9.99n 20n)
vrst rst 0 pwl(0 0 30.31234n 0 30.32234n 1.8)
vftl ftl_en 0 dc 1.8
valign align_en 0 dc 1.8
vearly early 0 pulse(0 1.8 3.12347n 10p 10p 29.77713n 61.30071n)
vlag lag 0 pulse(0 1.8 7.45601n 10p 10p 23.11119n 37.90033n)
a_pins [refc rst ftl_en align_en early lag] [d_refc d_rst_n d_ftl_en d_align_en d_early d_lag] pin_bridge
.model pin_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* logic
a_logic [d_refc d_rst_n d_ftl_en d_align_en d_early d_lag]
+ [d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dly4 d_dly3 d_dly2 d_dly1 d_dly0] track_logic
.model track_logic d_cosim @MODEL@ delay=1p

* codes
a_codes [d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dly4 d_dly3 d_dly2 d_dly1 d_dly0]
+ [fine5 fine4 fine3 fine2 fine1 fine0 dly4 dly3 dly2 dly1 dly0] code_bridge
.model code_bridge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=0 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 20p 3u 0 20p
wrdata codes.dat v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(dly4) v(dly3) v(dly2) v(dly1) v(dly0)
quit
.endc
.end
