* pulse gate

.subckt pulsegate_stage in out pbias nbias vdd vss
* starving devices
* half of ring stage 2, three units of Iu, to halve the chain's load and kick on the bias rails
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=3
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3

* switch pair
* half of ring stage 2's switches, the same per unit, so the delay follows the ring's tau
xmp_switch out in pull_up vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmn_switch out in pull_down vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38

.ends

.subckt pulsegate_ring_first r5 run out pbias nbias vdd vss
* starving devices
* copy of ring stage 1, six units
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

* nand with run
* the ring's switches and run devices, so the first edge after run matches the ring's
xmp_switch out r5 pull_up vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmn_switch out r5 run_stack vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmn_run run_stack run pull_down vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmp_run out run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends

.subckt pulsegate_ring_second in out pbias nbias vdd vss
* starving devices
* copy of ring stage 2, six units
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

* switch pair
* the ring's switches
xmp_switch out in pull_up vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmn_switch out in pull_down vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

.ends

.subckt pulsegate_ring_third in out pbias nbias vdd vss
* starving devices
* copy of ring stage 3, eight units
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

* switch pair
* the ring's switches
xmp_switch out in pull_up vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmn_switch out in pull_down vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

.ends

.subckt pulsegate_ring_fourth in out pbias nbias vdd vss
* starving devices
* copy of ring stage 4, ten units
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=10
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* switch pair
* the ring's switches
xmp_switch out in pull_up vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_switch out in pull_down vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends

.subckt pulsegate_ring_fifth in out pbias nbias vdd vss
* starving devices
* copy of ring stage 5, 17 units
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=17
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=17

* switch pair
* the ring's switches
xmp_switch out in pull_up vdd sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmn_switch out in pull_down vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18

.ends

.subckt pulsegate_load_r1 node vdd vss
* injection stack drains
* 15 units, each with an nfet of 0.5 um and a pfet of 0.42 um on r1
xmn_stack node vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15
xmp_stack node vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15

.ends

.subckt pulsegate_load_r3 node vdd vss
* divider clock input
xmn_clock vss node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clock vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends

.subckt pulsegate_load_r5 node vdd vss
* injection stack gates
* 15 units, each with an nfet of 0.5 um and a pfet of 0.42 um on r5
xmn_stack vss node vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15
xmp_stack vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15

* early sampler data input
xmn_sampler vss node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_sampler vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer input
* estimated at 5 fF until the buffer is drawn
xmn_buffer vss node vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_buffer vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends

.subckt pulsegate_bank_one node enable enable_bar vdd vss
* switch
* minimum transmission gate, its RC far below tau
xmn_switch node enable bank vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_switch node enable_bar bank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load
* each unit adds tau/8 to a starved stage, so the step scales with the ring's tau
xmn_load vss bank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt pulsegate_bank_two node enable enable_bar vdd vss
* switch
* transmission gate scaled with its load so each bank settles alike
xmn_switch node enable bank vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_switch node enable_bar bank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load
* each unit adds tau/8 to a starved stage, so the step scales with the ring's tau
xmn_load vss bank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
.ends

.subckt pulsegate_bank_four node enable enable_bar vdd vss
* switch
* transmission gate scaled with its load so each bank settles alike
xmn_switch node enable bank vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_switch node enable_bar bank vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* load
* each unit adds tau/8 to a starved stage, so the step scales with the ring's tau
xmn_load vss bank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
.ends

.subckt pulsegate_bank_eight node enable enable_bar vdd vss
* switch
* transmission gate scaled with its load so each bank settles alike
xmn_switch node enable bank vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_switch node enable_bar bank vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* load
* each unit adds tau/8 to a starved stage, so the step scales with the ring's tau
xmn_load vss bank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
.ends

.subckt pulsegate_bank_release node enable enable_bar vdd vss
* switch
* transmission gate scaled with its load so each bank settles alike
xmn_switch node enable bank vss sky130_fd_pr__nfet_01v8 w=2.73 l=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
xmp_switch node enable_bar bank vdd sky130_fd_pr__pfet_01v8 w=2.73 l=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04

* load
* each unit adds tau/8 to a starved stage, so the step scales with the ring's tau
xmn_load vss bank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13
.ends

.subckt pulsegate_close_gate in armed_bar out pbias nbias vdd vss
* starving devices
* copy of ring stage 2, six units
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

* nor with armed_bar
* the ring's switches, so the window closes as before once armed
xmp_switch out in gate_mid vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmn_switch out in pull_down vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* Series device above the switch, off the output, so the timed fall keeps its load. It is
* static once armed and only the untimed rise passes it, so 1.8 um suffices.
xmp_armed gate_mid armed_bar pull_up vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* holds the close input low, and so the window shut, until the arm flop is set; minimum width
xmn_armed out armed_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends

.subckt pulsegate_window open close window_bar pbias nbias vdd vss
* starving devices
* 6 units; with the load on window_bar they set when g opens
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

* nand
* 3 um each carries the ten units with little drop, and keeps the load on the copy's r5 small
xmp_open window_bar open pull_up vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_close window_bar close pull_up vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn_open window_bar open pull_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn_close pull_mid close pull_down vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends

.subckt pulsegate ref dly0 dly1 dly2 dly3 dly4 go refb refs refx win run refc pbias nbias vdd vss
* receiver
xmn_receiver_first ref_bar ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_receiver_first ref_bar ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_receiver_second refb ref_bar vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmp_receiver_second refb ref_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* logic clock
xclock refb vss vss vdd vdd refc sky130_fd_sc_hd__clkbuf_4

* trim decoder
* dly[4:3] as a thermometer over three eight-unit banks
xinv0 dly0 vss vss vdd vdd dly0_bar sky130_fd_sc_hd__inv_1
xinv1 dly1 vss vss vdd vdd dly1_bar sky130_fd_sc_hd__inv_1
xinv2 dly2 vss vss vdd vdd dly2_bar sky130_fd_sc_hd__inv_1
xcoarse_one_bar dly3 dly4 vss vss vdd vdd coarse1_bar sky130_fd_sc_hd__nor2_1
xcoarse_one coarse1_bar vss vss vdd vdd coarse1 sky130_fd_sc_hd__inv_1
xcoarse_two_bar dly4 vss vss vdd vdd coarse2_bar sky130_fd_sc_hd__inv_1
xcoarse_three_bar dly3 dly4 vss vss vdd vdd coarse3_bar sky130_fd_sc_hd__nand2_1
xcoarse_three coarse3_bar vss vss vdd vdd coarse3 sky130_fd_sc_hd__inv_1

* trim chain
* Banks sit on the two nodes that fall at the reference's rising edge, because a unit there
* gives a larger and more even step than on a rising node.
* The first stage is a copy of ring stage 1, a nand with go, so go low holds trim1 high and
* release high, as between a falling and a rising reference edge: the chain, the ring copy and
* the window then rest, and go rising while ref is low passes no edge.
xtrim1 refb go trim1 pbias nbias vdd vss pulsegate_ring_first
xtrim2 trim1 trim2 pbias nbias vdd vss pulsegate_ring_second
xtrim3 trim2 release pbias nbias vdd vss pulsegate_ring_fourth
xfine_one trim1 dly0 dly0_bar vdd vss pulsegate_bank_one
xfine_two trim1 dly1 dly1_bar vdd vss pulsegate_bank_two
xfine_four trim1 dly2 dly2_bar vdd vss pulsegate_bank_four
xcoarse_first trim1 coarse1 coarse1_bar vdd vss pulsegate_bank_eight
xcoarse_second release dly4 coarse2_bar vdd vss pulsegate_bank_release
xcoarse_third release coarse3 coarse3_bar vdd vss pulsegate_bank_release
* The nand's stack junctions share trim1's charge and take nearly a stage off its falling edge,
* so trim units, always on, give that delay back in units that scale with tau: six on trim1 and
* one on the rising trim2, where a unit gives a smaller step, because seven on trim1 overshoot.
xfixed_four trim1 vdd vss vdd vss pulsegate_bank_four
xfixed_two trim1 vdd vss vdd vss pulsegate_bank_two
xfixed_one trim2 vdd vss vdd vss pulsegate_bank_one

* run release
* go is taken on the reference's falling edge, half a cycle from the refc edge that moves it,
* and held a stage after the next rising edge, once release has set run; go low clears both at once.
* go must rise a reference cycle or more before the release edge, so the chain's first edges after
* rest have passed and its bias has settled before it times the restart.
xarm release go go vss vss vdd vdd armed armed_bar sky130_fd_sc_hd__dfrbp_1
xhold_stage release hold_clock pbias nbias vdd vss pulsegate_stage
xhold hold_clock armed go vss vss vdd vdd held held_bar sky130_fd_sc_hd__dfrbp_1
* run = armed and (release edge or held)
xrun release held_bar armed_bar vss vss vdd vdd run sky130_fd_sc_hd__a21oi_2

* ring copy
* A copy of the release gate drives nine stages that copy the ring from rest, two passes of its
* five stages with the ring's outside loads, so the copy's r4 falls a fixed number of tau before
* the ring's first rising r5 edge at every corner and bias. Both gates share the release input.
xrun_replica release vdd vss vss vss vdd vdd run_replica sky130_fd_sc_hd__a21oi_2
* divider reset inputs
xmn_load_run_replica vss run_replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_load_run_replica vdd run_replica vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcopy_first vdd run_replica copy_r1 pbias nbias vdd vss pulsegate_ring_first
xcopy_second copy_r1 copy_r2 pbias nbias vdd vss pulsegate_ring_second
xcopy_third copy_r2 copy_r3 pbias nbias vdd vss pulsegate_ring_third
xcopy_fourth copy_r3 copy_r4 pbias nbias vdd vss pulsegate_ring_fourth
xcopy_fifth copy_r4 copy_r5 pbias nbias vdd vss pulsegate_ring_fifth
xcopy_sixth copy_r5 vdd copy_r6 pbias nbias vdd vss pulsegate_ring_first
xcopy_seventh copy_r6 copy_r7 pbias nbias vdd vss pulsegate_ring_second
xcopy_eighth copy_r7 copy_r8 pbias nbias vdd vss pulsegate_ring_third
xcopy_ninth copy_r8 copy_r9 pbias nbias vdd vss pulsegate_ring_fourth
xload_r1 copy_r1 vdd vss pulsegate_load_r1
xload_r3 copy_r3 vdd vss pulsegate_load_r3
xload_r5 copy_r5 vdd vss pulsegate_load_r5
xload_r6 copy_r6 vdd vss pulsegate_load_r1
xload_r8 copy_r8 vdd vss pulsegate_load_r3
xcopy_tenth copy_r9 copy_r10 pbias nbias vdd vss pulsegate_ring_fifth
xload_r10 copy_r10 vdd vss pulsegate_load_r5

* sampler clock
* one stage after the copy's r4, a quarter tau less than the ring's stage 5, so the first rising
* r5 edge lands a quarter tau late of refs
xrefs copy_r9 refs pbias nbias vdd vss pulsegate_ring_second

* injection reference
* A stage after the copy's r5, which follows the copy's r4 by a ring stage, so most of the lead
* of refs over refx is a ring-stage time at every corner. A static inverter gives refx a sharp edge.
xrefx copy_r10 refx_early pbias nbias vdd vss pulsegate_ring_fifth
* 2.5 um of nfet for about 35 fF of array gates and wire
xmn_refx refx refx_early vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp_refx refx refx_early vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* window
* Opened by the copy's r3 through a starved nand and an inverter, and closed three stages later.
* The array's and gates add a fixed delay that the opening leads by at tt. The closing stage
* holds the window shut until the arm flop is set, so the edge that settles the chain after go
* rises opens no window on the stopped ring.
xclose1 copy_r8 close1 pbias nbias vdd vss pulsegate_stage
xclose2 close1 close2 pbias nbias vdd vss pulsegate_stage
xclose3 close2 armed_bar window_close pbias nbias vdd vss pulsegate_close_gate
xmn_load_close1 vss close1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmn_load_close2 vss close2 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xwindow copy_r8 window_close window_bar pbias nbias vdd vss pulsegate_window
xmn_load_window_bar vss window_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 25 fF of and and nor inputs in the array and wire
xmn_win win window_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_win win window_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
