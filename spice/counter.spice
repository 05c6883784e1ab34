* ring-cycle counter

* TSPC flop, q = d and q_bar = not d at the rising clk edge, both 0 and 1 while run is low
.subckt counter_flop d clk q q_bar run vdd vss
* sampling stage
* the divider's first-cell flop, with its clocked pull-ups at the smallest width, because the clock
* gates of eight flops take most of the counter's power
xmp_d top_x d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_x_clock x clk top_x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_d x d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* precharge and evaluate
* nmos pair twice the output stage's, so y falls before q_bar can dip when it stays high
xmp_y y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_y y x foot_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_y_clock foot_y clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage
* q_bar floats on its gate load while clk is low
xmp_q q_bar y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_q q_bar y foot_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_q_clock foot_q clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset
* smallest device, because the stopped clock is low and nothing else drives q_bar then
xmp_reset q_bar run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* static output
xmp_out q q_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_out q q_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
* estimated from runs of 2 to 4 um on met1 inside the flop
c_x x vss 0.3f
c_y y vss 0.3f
c_q_bar q_bar vss 0.3f
.ends

* static gates at the smallest sizes, pmos widened by the depth of its stack
.subckt counter_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt counter_nand2 a b y vdd vss
xmp_a y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_b y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_a y a mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_b mid b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt counter_nand3 a b c y vdd vss
xmp_a y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_b y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_c y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_a y a upper vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_b upper b lower vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c lower c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt counter_nor2 a b y vdd vss
xmp_a mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_b y b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn_a y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_b y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* y = not (a and b or c)
.subckt counter_aoi21 a b c y vdd vss
xmp_a mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_b mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_c y c mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn_a y a stack vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_b stack b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_c y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* y = not (a and b or c and d); with c = not a and d = not b it is a xor b
.subckt counter_aoi22 a b c d y vdd vss
xmp_a mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_b mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_c y c mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmp_d y d mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn_a y a stack_ab vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_b stack_ab b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_c y c stack_cd vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_d stack_cd d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

* static flop, q = d at the rising ck edge, cleared while rst is high
.subckt counter_hold d ck ck_bar rst q vdd vss
* master, open while ck is low
* Its node holds for one tap half-period at most, so it has no feedback.
xmn_master d ck_bar m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_master d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaster_inv m m_bar vdd vss counter_inv

* slave, open while ck is high
xmn_slave m_bar ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_slave m_bar ck_bar s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslave_nor s rst q vdd vss counter_nor2

* slave feedback, closed while ck is low
* smallest inverter, so the master overdrives it through the slave gate
xmp_feedback s_feedback q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_feedback s_feedback q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_loop s_feedback ck_bar s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_loop s_feedback ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
c_m m vss 0.3f
c_s s vss 0.3f
.ends

.subckt counter tap refs run cnt0 cnt1 cnt2 cnt3 cnt4 vdd vss
* tap buffer
* smallest input inverter, pmos twice the nmos for a threshold near mid-supply, about 1.6 fF on the tap
xmp_tap tap_bar tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_tap tap_bar tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the clock gates of eight flops, about 30 fF with wire
xmp_clock clk tap_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_clock clk tap_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* refs on the tap
* The first rising clk edge that finds refs high ends the count window; load is high for the tap cycle after it.
xsample refs clk sampled sampled_bar run vdd vss counter_flop
xdelay sampled clk delayed delayed_bar run vdd vss counter_flop
xload sampled_bar delayed load vdd vss counter_nor2
xload_inv load load_bar vdd vss counter_inv

* parity
* odd is the binary count's lowest bit; it stops high at the top code 10000, so the count saturates at 31
xlow01 g0 g1 low01 vdd vss counter_nor2
xlow23 g2 g3 low23 vdd vss counter_nor2
xtop g4 low01 low23 top_bar vdd vss counter_nand3
xnext_odd load_bar odd top_bar next_odd vdd vss counter_nand3
xodd next_odd clk odd odd_bar run vdd vss counter_flop

* gray bit 0, toggled when odd is low; 1 after load
xdiff0 g0 odd g0_bar odd_bar diff0 vdd vss counter_aoi22
xnext0 load_bar diff0 next0 vdd vss counter_nand2
xg0 next0 clk g0 g0_bar run vdd vss counter_flop

* gray bit 1, toggled when odd and g0 are high; 0 after load
xhold1 odd g0 hold1 vdd vss counter_nand2
xturn1 hold1 turn1 vdd vss counter_inv
xsame1 g1 hold1 g1_bar turn1 same1 vdd vss counter_aoi22
xnext1 load same1 next1 vdd vss counter_nor2
xg1 next1 clk g1 g1_bar run vdd vss counter_flop

* gray bit 2, toggled on 0011 below it with odd high
xhold2 odd g0_bar g1 hold2 vdd vss counter_nand3
xturn2 hold2 turn2 vdd vss counter_inv
xsame2 g2 hold2 g2_bar turn2 same2 vdd vss counter_aoi22
xnext2 load same2 next2 vdd vss counter_nor2
xg2 next2 clk g2 g2_bar run vdd vss counter_flop

* gray bit 3, toggled on 100 below it with odd high
xhold3 odd low01 g2 hold3 vdd vss counter_nand3
xturn3 hold3 turn3 vdd vss counter_inv
xsame3 g3 hold3 g3_bar turn3 same3 vdd vss counter_aoi22
xnext3 load same3 next3 vdd vss counter_nor2
xg3 next3 clk g3 g3_bar run vdd vss counter_flop

* gray bit 4, set on 000 below it with odd high and never cleared but by load
xhold4 odd low01 g2_bar hold4 vdd vss counter_nand3
xnext4 g4_bar hold4 load next4 vdd vss counter_aoi21
xg4 next4 clk g4 g4_bar run vdd vss counter_flop

* read strobe
* high for the tap's low half-period while load is high, when every count bit is half a period from
* its last change and from its next; tap_bar leads clk, so the strobe ends before load can move
xstrobe load tap_bar hold_clock_bar vdd vss counter_nand2
xstrobe_clock hold_clock_bar hold_clock vdd vss counter_inv
xrun_inv run clear vdd vss counter_inv

* output register
* static, because it holds for a whole reference cycle and through a stopped ring
xhold_cnt0 g0 hold_clock hold_clock_bar clear cnt0 vdd vss counter_hold
xhold_cnt1 g1 hold_clock hold_clock_bar clear cnt1 vdd vss counter_hold
xhold_cnt2 g2 hold_clock hold_clock_bar clear cnt2 vdd vss counter_hold
xhold_cnt3 g3 hold_clock hold_clock_bar clear cnt3 vdd vss counter_hold
xhold_cnt4 g4 hold_clock hold_clock_bar clear cnt4 vdd vss counter_hold

* wire loads
* estimated at 0.1 fF/um on met1 from the run of each net in a block about 30 um across
c_tap_bar tap_bar vss 0.5f
c_clk clk vss 4f
c_sampled sampled vss 0.5f
c_sampled_bar sampled_bar vss 0.5f
c_delayed delayed vss 0.5f
c_load load vss 1.5f
c_load_bar load_bar vss 1f
c_odd odd vss 1.5f
c_odd_bar odd_bar vss 0.5f
c_g0 g0 vss 1.5f
c_g0_bar g0_bar vss 1f
c_g1 g1 vss 1.5f
c_g2 g2 vss 1.5f
c_g2_bar g2_bar vss 1f
c_g3 g3 vss 1f
c_g4 g4 vss 1.5f
c_low01 low01 vss 1f
c_hold_clock hold_clock vss 2f
c_hold_clock_bar hold_clock_bar vss 2f
c_clear clear vss 2f
.ends
