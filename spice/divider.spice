* divider

* TSPC flop, q = nand(a, b) at the rising clk edge
.subckt divider_flop_nand2 a b clk q run vdd vss
* sampling stage
* two in series each way; pmos 1.5 times the nmos so x rises within the low half of clk
xmp_a top_x a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_b top_x b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_x_clock x clk top_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_a x a mid_x vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_b mid_x b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* precharge and evaluate
* nmos pair twice the output stage's, so y falls before q can dip when q stays high
xmp_y y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_y y x foot_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_y_clock foot_y clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage
* smallest nmos pair to limit that dip; pmos 0.84 for the rising q into 3 to 9 fF
* q floats on its gate load while clk is low
xmp_q q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_q q y foot_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_q_clock foot_q clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset
* smallest device, because the stopped clock is low and nothing else drives q then
xmp_reset q run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
* estimated from runs of 2 to 4 um on met1 inside the flop
c_x x vss 0.3f
c_y y vss 0.3f
.ends

* TSPC flop, q = nand(a, b, c) at the rising clk edge
.subckt divider_flop_nand3 a b c clk q run vdd vss
* sampling stage
* three nmos in series, so 0.84 against 0.65 in the two-input flop; the static input c sits at the foot
xmp_a top_x a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_b top_x b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_c top_x c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_x_clock x clk top_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_a x a upper_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_b upper_x b lower_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c lower_x c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge and evaluate
* nmos pair twice the output stage's, so y falls before q can dip when q stays high
xmp_y y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_y y x foot_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_y_clock foot_y clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage
* smallest nmos pair to limit that dip; pmos 0.84 for the rising q into 3 to 9 fF
* q floats on its gate load while clk is low
xmp_q q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_q q y foot_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_q_clock foot_q clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset
* smallest device, because the stopped clock is low and nothing else drives q then
xmp_reset q run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
* estimated from runs of 2 to 4 um on met1 inside the flop
c_x x vss 0.3f
c_y y vss 0.3f
.ends

* TSPC flop, q = not a at the rising clk edge
.subckt divider_flop_inv a clk q reset vdd vss
* sampling stage
* same devices as the two-input flop, so every flop loads clk alike
xmp_a top_x a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_x_clock x clk top_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_a x a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* precharge and evaluate
* nmos pair twice the output stage's, so y falls before q can dip when q stays high
xmp_y y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_y y x foot_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_y_clock foot_y clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage
* smallest nmos pair to limit that dip; pmos 0.84 for the rising q into 3 to 9 fF
* q floats on its gate load while clk is low
xmp_q q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_q q y foot_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_q_clock foot_q clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset
* smallest device, because the stopped clock is low and nothing else drives q then
xmn_reset q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
* estimated from runs of 2 to 4 um on met1 inside the flop
c_x x vss 0.3f
c_y y vss 0.3f
.ends

.subckt divider clk divp0 divp1 divp2 run fdiv vdd vss
* Every device is at L = 0.15, because fdiv only clocks a counter and its jitter reaches no output.

* clock buffer
* smallest nmos, pmos twice as wide for a threshold of 0.88 V (tt), so r3 sees about 1.6 fF
xmp_clock_in clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_clock_in clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* about 1.5 times the input inverter to square the slow edges
xmp_clock_mid clock_mid clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_clock_mid clock_mid clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* drives the 12 clock gates of the first cell and 2.5 fF of wire, about 20 fF;
* 1.3 um of nmos carries 555 uA at full drive (tables/nfet_l0p15.csv, vgs 1.800)
xmp_clock_first clock_first clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmn_clock_first clock_first clock_mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* reset drivers
* smallest inverter; run also drives the first cell's two reset pull-ups, so that cell releases first
xmp_reset reset run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_reset reset run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drives five kit reset pins and 4 fF of wire, about 20 fF
xmp_reset_kit run_kit reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_reset_kit run_kit reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* first cell
* The state is kept as a0_bar, b0 and swallow0_bar. A TSPC output can dip when it stays high across an edge,
* and b0 never does, so b0 alone clocks the next cell.
xflop_a0 a0_bar swallow0_bar clock_first a0_bar run vdd vss divider_flop_nand2
xflop_b0 a0_bar clock_first b0 reset vdd vss divider_flop_inv
xflop_s0 a0 modulus1 divp0 clock_first swallow0_bar run vdd vss divider_flop_nand3
* smallest inverter for a single gate load
xmp_a0 a0 a0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_a0 a0 a0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second cell clock
* two stages into three kit clock pins and 3 fF of wire, about 9 fF
xmp_clock_second_bar clock_second_bar b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_clock_second_bar clock_second_bar b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clock_second clock_second clock_second_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_clock_second clock_second clock_second_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* second cell
* drive 1 throughout, because no output loads more than three pins
xnext_a1 modulus1 divp1 a1 vss vss vdd vdd next_a1 sky130_fd_sc_hd__a21oi_1
xflop_a1 clock_second next_a1 run_kit vss vss vdd vdd a1 sky130_fd_sc_hd__dfrtp_1
xflop_b1 clock_second a1 run_kit vss vss vdd vdd b1 sky130_fd_sc_hd__dfrtp_1
xnext_modulus1 b2 a1 vss vss vdd vdd next_modulus1 sky130_fd_sc_hd__and2_1
xflop_modulus1 clock_second next_modulus1 run_kit vss vss vdd vdd modulus1 sky130_fd_sc_hd__dfrtp_1

* last cell
* its modulus input is tied high, so b2 serves as its modulus output and fdiv
xnext_a2 b2 divp2 a2 vss vss vdd vdd next_a2 sky130_fd_sc_hd__a21oi_1
xflop_a2 b1 next_a2 run_kit vss vss vdd vdd a2 sky130_fd_sc_hd__dfrtp_1
xflop_b2 b1 a2 run_kit vss vss vdd vdd b2 sky130_fd_sc_hd__dfrtp_1

* output buffer
* kit buf_2 for clean edges into the counter's clock pin and its wire
xout b2 vss vss vdd vdd fdiv sky130_fd_sc_hd__buf_2

* wire loads
* estimated at about 0.1 fF/um on met1 from the run of each net
c_clock_bar clock_bar vss 0.3f
c_clock_mid clock_mid vss 0.5f
c_clock_first clock_first vss 2.5f
c_reset reset vss 1.5f
c_run_kit run_kit vss 4f
c_a0_bar a0_bar vss 1.5f
c_a0 a0 vss 0.8f
c_b0 b0 vss 0.5f
c_swallow0_bar swallow0_bar vss 0.8f
c_clock_second_bar clock_second_bar vss 0.3f
c_clock_second clock_second vss 3f
c_modulus1 modulus1 vss 2.5f
c_next_a1 next_a1 vss 0.5f
c_next_modulus1 next_modulus1 vss 0.5f
c_a1 a1 vss 1.5f
c_b1 b1 vss 2.5f
c_next_a2 next_a2 vss 0.5f
c_a2 a2 vss 1f
c_b2 b2 vss 2f
.ends
