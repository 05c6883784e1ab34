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

.subckt counter_nor3 a b c y vdd vss
xmp_a upper a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_b lower b upper vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_c y c lower vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_a y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_b y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_c y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* static flop, q = d at the rising ck edge, cleared while rst is high; q_bar is the feedback node
.subckt counter_hold d ck ck_bar rst q q_bar vdd vss
* master, open while ck is low
* Its node holds for one tap half-period at most, so it has no feedback.
xmn_master d ck_bar m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_master d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaster_inv m m_bar vdd vss counter_inv

* slave, open while ck is high
xmn_slave m_bar ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_slave m_bar ck_bar s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslave_nor s rst q_int vdd vss counter_nor2

* slave feedback, closed while ck is low
* q_int drives nothing but this inverter, so the loop settles within a strobe of 300 ps at ss
xfeedback q_int q_bar vdd vss counter_inv
xmn_loop q_bar ck_bar s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_loop q_bar ck s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
* drives the logic's wire and pin and a decoder input, about 15 fF
xmp_out q q_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_out q q_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* wire loads
c_m m vss 0.3f
c_s s vss 0.3f
c_q_int q_int vss 0.2f
.ends

.subckt counter tap refs run cnt0 cnt1 cnt2 cnt3 cnt4 vdd vss
* tap buffer
* pmos twice the nmos for a threshold near mid-supply; 0.65 um, because the smallest inverter left clk
* 180 ps behind the tap with 250 ps edges at ss, too slow for the strobe at 1.5 GHz
xmp_tap tap_bar tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_tap tap_bar tap vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* drives the clock gates of seven flops and the strobe gate, about 35 fF with wire
xmp_clock clk tap_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmn_clock clk tap_bar vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* refs on the tap
* The first rising clk edge that finds refs high ends the count window; load is high for the tap cycle after it.
xsample refs clk sampled sampled_bar run vdd vss counter_flop
xdelay sampled clk delayed delayed_bar run vdd vss counter_flop
* load_bar falls through an nmos stack, the fastest way from the sampling edge to the strobe
xload_bar sampled delayed_bar load_bar vdd vss counter_nand2
xload load_bar load vdd vss counter_inv

* count
* The two low bits are a Johnson pair (00 01 11 10): j0 is the Gray code's bit 0, and j1 gives bit 1
* once the upper bits' parity is applied after the read. The upper three bits are a Gray counter of
* the pair's turns, stepped on the edge that leaves 10; their next code settles over the three cycles
* before, so only the step enable is on a one-cycle path. The count stops at 31 (Gray 10000).
xnext_j0 load_bar j1 next_j0 vdd vss counter_nand2
xj0 next_j0 clk j0 j0_bar run vdd vss counter_flop
xstay_j1 top j1 j0 stay_j1 vdd vss counter_aoi21
xnext_j1 load stay_j1 next_j1 vdd vss counter_nor2
xj1 next_j1 clk j1 j1_bar run vdd vss counter_flop

* step enable
xtop u2_bar u1 u0 top vdd vss counter_nor3
xtop_bar top top_bar vdd vss counter_inv
xstep j1_bar j0 top step vdd vss counter_nor3
xstep_bar j1 j0_bar top_bar step_bar vdd vss counter_nand3

* upper next code
xparity01 u0 u1 u0_bar u1_bar parity01 vdd vss counter_aoi22
xparity01_bar parity01 parity01_bar vdd vss counter_inv
xparity parity01 u2 parity01_bar u2_bar parity vdd vss counter_aoi22
xparity_bar parity parity_bar vdd vss counter_inv
xnext_code0 u0 parity_bar u0_bar parity code0 vdd vss counter_aoi22
xkeep1 parity u0 keep1 vdd vss counter_nand2
xturn1 keep1 turn1 vdd vss counter_inv
xnext_code1 u1 turn1 u1_bar keep1 code1 vdd vss counter_aoi22
xkeep2 parity u0_bar keep2 vdd vss counter_nand2
xturn2 keep2 turn2 vdd vss counter_inv
xnext_code2 u2 turn2 u2_bar keep2 code2 vdd vss counter_aoi22

* upper flops
xstay_u0 step code0 step_bar u0 stay_u0 vdd vss counter_aoi22
xnext_u0 load stay_u0 next_u0 vdd vss counter_nor2
xu0 next_u0 clk u0 u0_bar run vdd vss counter_flop
xstay_u1 step code1 step_bar u1 stay_u1 vdd vss counter_aoi22
xnext_u1 load stay_u1 next_u1 vdd vss counter_nor2
xu1 next_u1 clk u1 u1_bar run vdd vss counter_flop
xstay_u2 step code2 step_bar u2 stay_u2 vdd vss counter_aoi22
xnext_u2 load stay_u2 next_u2 vdd vss counter_nor2
xu2 next_u2 clk u2 u2_bar run vdd vss counter_flop

* read strobe
* high for clk's low half-period while load is high, when every count bit is half a period from
* its last change and from its next
xstrobe load_bar clk strobe vdd vss counter_nor2
xstrobe_bar strobe hold_clock_bar vdd vss counter_inv
xstrobe_clock hold_clock_bar hold_clock vdd vss counter_inv
xrun_inv run clear vdd vss counter_inv

* output register
* static, because it holds for a whole reference cycle and through a stopped ring
xhold_j0 j0 hold_clock hold_clock_bar clear cnt0 held_j0_bar vdd vss counter_hold
xhold_j1 j1 hold_clock hold_clock_bar clear held_j1 held_j1_bar vdd vss counter_hold
xhold_u0 u0 hold_clock hold_clock_bar clear cnt2 held_u0_bar vdd vss counter_hold
xhold_u1 u1 hold_clock hold_clock_bar clear cnt3 held_u1_bar vdd vss counter_hold
xhold_u2 u2 hold_clock hold_clock_bar clear cnt4 held_u2_bar vdd vss counter_hold

* gray bit 1, the pair's high bit after the upper parity
* settles within a nanosecond of the read, long before the logic clock
xlow_pair held_j1 cnt2 held_j1_bar held_u0_bar low_pair vdd vss counter_aoi22
xlow_pair_bar low_pair low_pair_bar vdd vss counter_inv
xhigh_pair cnt3 cnt4 held_u1_bar held_u2_bar high_pair vdd vss counter_aoi22
xhigh_pair_bar high_pair high_pair_bar vdd vss counter_inv
xcnt1 low_pair high_pair low_pair_bar high_pair_bar cnt1 vdd vss counter_aoi22

* wire loads
* estimated at 0.1 fF/um on met1 from the run of each net in a block about 30 um across
c_tap_bar tap_bar vss 0.3f
c_clk clk vss 4f
c_sampled sampled vss 0.5f
c_delayed_bar delayed_bar vss 0.5f
c_load load vss 1.5f
c_load_bar load_bar vss 1.5f
c_strobe strobe vss 0.3f
c_j0 j0 vss 1.5f
c_j1 j1 vss 1.5f
c_j1_bar j1_bar vss 0.5f
c_top top vss 1f
c_step step vss 1.5f
c_step_bar step_bar vss 1.5f
c_parity parity vss 1f
c_u0 u0 vss 1.5f
c_u1 u1 vss 1.5f
c_u2 u2 vss 1.5f
c_hold_clock hold_clock vss 2f
c_hold_clock_bar hold_clock_bar vss 2f
c_clear clear vss 2f
c_held_j1 held_j1 vss 0.5f
.ends
