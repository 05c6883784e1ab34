* molinj static-code core

* A static-code point needs neither the division nor the count, and the divider's and counter's flops
* are most of the core's devices, so here each keeps the first stages on its tap, sized as in its cell,
* and the stages after them as the gate loads they present, drain and source on a rail. The counter
* keeps its refs flop, because without it refs moved 8 to 13 ps. At tt, band 8 at fine 0 read the same
* 427.078 MHz as on the whole core, with refs, refx and run within 0.2 ps, for half the CPU time.

* divider's clock buffer
.subckt molinj_static_divider clk run vdd vss
* input inverter, then the stage it drives
xmp_clock_in clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_clock_in clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clock_mid clock_mid clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_clock_mid clock_mid clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* first cell's clock driver
xmp_clock_first vdd clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmn_clock_first vss clock_mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* run: reset driver and the first cell's two reset pull-ups
xmp_reset vdd run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_reset vss run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_flop_reset vdd run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2

* wire loads
c_clock_bar clock_bar vss 0.3f
c_clock_mid clock_mid vss 0.5f
.ends

* counter's tap buffer and refs flop
.subckt molinj_static_counter tap refs run vdd vss
* tap buffer and clock driver
xmp_tap tap_bar tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_tap tap_bar tap vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_clock clk tap_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmn_clock clk tap_bar vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* refs flop
xsample refs clk sampled sampled_bar run vdd vss counter_flop

* clk: the six other flops' clock gates and the read strobe's
xmp_flop_clock vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12
xmn_flop_clock_y vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=6
xmn_flop_clock_q vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xmp_strobe vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn_strobe vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampled: the next flop's input and the load gate's
xmp_delay vdd sampled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_delay vss sampled vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_load vdd sampled vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_load vss sampled vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* run: the six other flops' reset pull-ups and the clear inverter
xmp_flop_reset vdd run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xmp_clear vdd run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_clear vss run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
c_tap_bar tap_bar vss 0.3f
c_clk clk vss 4f
c_sampled sampled vss 0.5f
.ends

.subckt molinj_static ref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fast low
+ str0 str1 str2 str3 dly0 dly1 dly2 dly3 dly4 dly5 go oe clk_out early lag refc vdd vss
.include molinj_analog.spice

* divider and counter inputs
xdiv r3 run vdd vss molinj_static_divider
xcnt r4 refs run vdd vss molinj_static_counter
.ends
