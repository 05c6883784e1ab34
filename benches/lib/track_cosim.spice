* tracking logic through d_cosim

* The bench replaces @VVP@ with the path of a vvp file compiled from rtl/ with
* iverilog -g2012 -s molinj_track and the presets as -P parameters. The root
* must be molinj_track alone, because the Icarus shim takes the first root
* module's ports.

.subckt track_cosim refc rst_n start ftl_en align_en early lag fine0 fine1 fine2 fine3 fine4 fine5
+ dly0 dly1 dly2 dly3 dly4 dly5 vdd vss

* input loads
* A kit buffer loads each input as a logic cell would, and the bridge reads
* its output.
xin_refc     refc     vss vss vdd vdd refc_in     sky130_fd_sc_hd__buf_2
xin_rst_n    rst_n    vss vss vdd vdd rst_n_in    sky130_fd_sc_hd__buf_2
xin_ftl_en   ftl_en   vss vss vdd vdd ftl_en_in   sky130_fd_sc_hd__buf_2
xin_align_en align_en vss vss vdd vdd align_en_in sky130_fd_sc_hd__buf_2
xin_early    early    vss vss vdd vdd early_in    sky130_fd_sc_hd__buf_2
xin_lag      lag      vss vss vdd vdd lag_in      sky130_fd_sc_hd__buf_2

* wire loads
* estimated from a 10 um run on met1 from each input buffer to its flop
c_refc_in     refc_in     vss 1f
c_rst_n_in    rst_n_in    vss 1f
c_ftl_en_in   ftl_en_in   vss 1f
c_align_en_in align_en_in vss 1f
c_early_in    early_in    vss 1f
c_lag_in      lag_in      vss 1f

* reset release
* d_cosim starts rst_n at 0 without an event, so the asynchronous reset of the
* RTL acts only on a refc edge taken while rst_n is low. A kit flop holds
* rst_n low until the first refc edge after the pin rises, which guarantees
* that edge even when the pin rises before refc runs.
xreset_release refc_in vdd rst_n_in vss vss vdd vdd rst_n_held sky130_fd_sc_hd__dfrtp_1
c_rst_n_held rst_n_held vss 1f

* input bridges
* One threshold, because a gap between in_low and in_high passes every edge
* through X, and Icarus takes 0 -> X -> 1 as two rising clock edges.
a_inputs [refc_in rst_n_held ftl_en_in align_en_in early_in lag_in]
+ [d_refc d_rst_n d_ftl_en d_align_en d_early d_lag] track_adc
.model track_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* logic
* The model's own delay is 1 ps, so the kit buffers set the delay from refc
* to the codes. The shim maps each bus most significant bit first, so fine[5]
* and dly[5] lead their groups.
a_logic [d_refc d_rst_n d_ftl_en d_align_en d_early d_lag]
+ [d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dly5 d_dly4 d_dly3 d_dly2 d_dly1 d_dly0] track_logic
.model track_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1p

* preset hold
* d_cosim sends no output before its first input event, so at the operating point every code
* would read 0 and the fine DAC would start far from the word. Until start rises, each code bit
* is the logic's reset value. The bench puts one gate a bit in place of the line below.
a_start [start] [d_start] track_adc
a_start_bar d_start d_start_bar track_inverter
.model track_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model track_and d_and(rise_delay=1p fall_delay=1p)
.model track_or d_or(rise_delay=1p fall_delay=1p)
@HOLD@

* output bridges
a_outputs [h_fine0 h_fine1 h_fine2 h_fine3 h_fine4 h_fine5 h_dly0 h_dly1 h_dly2 h_dly3 h_dly4 h_dly5]
+ [fine0_drive fine1_drive fine2_drive fine3_drive fine4_drive fine5_drive
+ dly0_drive dly1_drive dly2_drive dly3_drive dly4_drive dly5_drive] track_dac
.model track_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p)

* wire loads
* estimated from a 10 um run on met1 from each flop to its output buffer
c_fine0_drive fine0_drive vss 1f
c_fine1_drive fine1_drive vss 1f
c_fine2_drive fine2_drive vss 1f
c_fine3_drive fine3_drive vss 1f
c_fine4_drive fine4_drive vss 1f
c_fine5_drive fine5_drive vss 1f
c_dly0_drive  dly0_drive  vss 1f
c_dly1_drive  dly1_drive  vss 1f
c_dly2_drive  dly2_drive  vss 1f
c_dly3_drive  dly3_drive  vss 1f
c_dly4_drive  dly4_drive  vss 1f
c_dly5_drive  dly5_drive  vss 1f

* output buffers
xout_fine0 fine0_drive vss vss vdd vdd fine0 sky130_fd_sc_hd__buf_2
xout_fine1 fine1_drive vss vss vdd vdd fine1 sky130_fd_sc_hd__buf_2
xout_fine2 fine2_drive vss vss vdd vdd fine2 sky130_fd_sc_hd__buf_2
xout_fine3 fine3_drive vss vss vdd vdd fine3 sky130_fd_sc_hd__buf_2
xout_fine4 fine4_drive vss vss vdd vdd fine4 sky130_fd_sc_hd__buf_2
xout_fine5 fine5_drive vss vss vdd vdd fine5 sky130_fd_sc_hd__buf_2
xout_dly0  dly0_drive  vss vss vdd vdd dly0  sky130_fd_sc_hd__buf_2
xout_dly1  dly1_drive  vss vss vdd vdd dly1  sky130_fd_sc_hd__buf_2
xout_dly2  dly2_drive  vss vss vdd vdd dly2  sky130_fd_sc_hd__buf_2
xout_dly3  dly3_drive  vss vss vdd vdd dly3  sky130_fd_sc_hd__buf_2
xout_dly4  dly4_drive  vss vss vdd vdd dly4  sky130_fd_sc_hd__buf_2
xout_dly5  dly5_drive  vss vss vdd vdd dly5  sky130_fd_sc_hd__buf_2
.ends
