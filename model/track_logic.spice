* tracking logic for the loop model

* The bench names in sim_args a vvp file compiled from rtl/ with iverilog -g2012 -s molinj_track
* and the presets as -P parameters, and puts one hold gate a code bit below. Every port is digital, so
* the sequencer can take this subcircuit's place with its own pins.
.subckt model_logic d_refc d_rst_n d_ftl_en d_align_en d_early d_lag d_start
+ h_fine0 h_fine1 h_fine2 h_fine3 h_fine4 h_fine5 h_dly0 h_dly1 h_dly2 h_dly3 h_dly4 h_dly5

* logic
* The shim maps each bus most significant bit first, so fine[5] and dly[5] lead their groups.
a_logic [d_refc d_rst_n d_ftl_en d_align_en d_early d_lag]
+ [d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_dly5 d_dly4 d_dly3 d_dly2 d_dly1 d_dly0] track_logic
.model track_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1p

* preset hold
* d_cosim sends no output before its first input event, so each code bit is the logic's reset
* value until start rises.
a_start_bar d_start d_start_bar track_inverter
.model track_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model track_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
.model track_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
@HOLD@
.ends
