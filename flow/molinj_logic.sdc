# molinj_logic constraints

current_design molinj_logic

# reference clock
# refc is the reference receiver's output through a clkbuf_4 in the pulse gate, so every analog
# delay below counts from its edge at this port.
set period 20.0
create_clock -name refc -period $period [get_ports refc]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
# Every analog output ends in a small inverter and a route of about 100 um of met2 (10 fF in the
# counter bench), and every analog input is a kit gate input behind a route of the same length.
set core_inputs [get_ports {count[*] early lag}]
set core_outputs [get_ports {band[*] fine[*] fast low str[*] dly[*] go oe div_p[*]}]
set tile_inputs [get_ports {rst_n ratio[*] standby cfg_addr[*] cfg_wdata[*] cfg_write}]
set tile_outputs [get_ports {cfg_rdata[*] lock}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [concat $core_inputs $tile_inputs]
set_load 0.010 [concat $core_outputs $tile_outputs]

# counter reads
# The counter bench holds every read at tt settled 10 ns or more before the next refc edge. A read
# moves only on the strobe that follows refs, which the pulse gate bench put 2.52 ns after the
# ref pin at tt (on the former mirror chain), while the counter bench places refc 0.3 ns after
# it. The minimum keeps less than half of that 2.2 ns, because neither delay has been measured
# at the fast corner.
set_input_delay -clock refc -max 10.0 [get_ports {count[*]}]
set_input_delay -clock refc -min 1.0 [get_ports {count[*]}]

# early sampler
# Clocked by refs, 2.52 ns after the ref pin at N = 15 in the same pulse gate run and, being
# tau-scaled, about 4.7 ns after it at N = 8. The maximum adds the sense flop and 2.5 ns,
# and the minimum is the counter's bound.
set_input_delay -clock refc -max 8.0 [get_ports early]
set_input_delay -clock refc -min 1.0 [get_ports early]

# lag sampler
# Clocked by refb, the receiver output that also drives the refc buffer, so lag can move as soon
# as refc does. Its first resampling flop keeps its hold check, so the flow delays lag past the
# clock tree.
set_input_delay -clock refc -max 1.0 [get_ports lag]
set_input_delay -clock refc -min 0.0 [get_ports lag]

# tile inputs
# ratio, standby and the register port come from the tile's own logic on refc, which keeps half
# of the cycle.
set_input_delay -clock refc -max [expr {$period / 2}] $tile_inputs
set_input_delay -clock refc -min 0.0 $tile_inputs

# reset
# rst_n reaches only the reset synchroniser, whose two flops take its release at any instant, so
# recovery and removal at their reset pins bound nothing.
set_false_path -from [get_ports rst_n]

# bias DAC codes
# The dither bench switches every fine bit at the reference edge. A bit that settles t later
# keeps its old weight for t of the 20 ns cycle, so 2 ns holds a single excursion's error to the
# 0.1 code of the dither budget. band, fast and low share the fine code's timing.
set_output_delay -clock refc -max [expr {$period - 2.0}] [get_ports {band[*] fine[*] fast low}]
set_output_delay -clock refc -min 0.0 [get_ports {band[*] fine[*] fast low}]

# injection strength and trim
# str gates the window and dly trims the chain that times refs, refx and win, so both must settle
# before the rising reference edge reaches refs, 2.2 ns after refc at tt, N = 15.
set_output_delay -clock refc -max [expr {$period - 2.0}] [get_ports {str[*] dly[*]}]
set_output_delay -clock refc -min 0.0 [get_ports {str[*] dly[*]}]

# run release
# The pulse gate arms go on the falling reference edge, half a cycle after refc. Its dfrbp_1
# needs 0.26 ns of setup at the slow corner with sharp edges, and 0.5 ns is kept.
set_output_delay -clock refc -max [expr {$period / 2 + 0.5}] [get_ports go]
set_output_delay -clock refc -min 0.0 [get_ports go]

# output enable
# The output buffer retimes oe in a flop clocked from r5, and go follows oe a cycle later, so oe
# must settle a ring period (2.5 ns at 400 MHz) before the next refc edge.
set_output_delay -clock refc -max 2.5 [get_ports oe]
set_output_delay -clock refc -min 0.0 [get_ports oe]

# divider ratio
# div_p moves only while run is low, and the divider is reset then.
set_output_delay -clock refc -max [expr {$period / 2}] [get_ports {div_p[*]}]
set_output_delay -clock refc -min 0.0 [get_ports {div_p[*]}]

# tile outputs
set_output_delay -clock refc -max [expr {$period / 2}] $tile_outputs
set_output_delay -clock refc -min 0.0 $tile_outputs
