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

.subckt pulsegate_copy_second in stop out pbias nbias vdd vss
* starving devices
* copy of ring stage 2, six units
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

* nor with stop
* The ring's switches. stop rises once the lap's second pass has left this stage and holds the
* output low, so the copy's r1 falling a third time starts no second lap. Its pfet sits above the
* switch, twice as wide, so the timed rise meets little of it and no node of the starved side moves
* when stop falls; its nfet shares the starving device, so it adds no current to a fall.
xmp_stop stop_mid stop pull_up vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmp_switch out in stop_mid vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmn_switch out in pull_down vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmn_stop out stop pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

.subckt pulsegate_tap in out pbias nbias vdd vss
* starving devices
* two units of Iu set the tap's delay into its load
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* switch pair
* about the ring's 0.6 and 0.3 um a unit, so the starving devices set the delay and it scales with tau
xmp_switch out in pull_up vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_switch out in pull_down vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt pulsegate_load_r1 node r5 vdd vss
* injection stack drains
* 15 units, each with an nfet of 0.42 um on r1 and the pull-up's top pfet, whose gate is r5, so r1
* shares charge with the pull-up's first node as r5 falls, as in the array
xmn_stack node vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xmp_stack node r5 stack_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xmp_stack_enable stack_top vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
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

.subckt pulsegate_window_allow close armed_bar done out pbias nbias vdd vss
* starving devices
* three units, as a closing stage
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=3
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3

* nor
* Only the fall with close is timed. The series pfets rise while the copy's r5 is low, long before
* the next opening.
xmp_done allow_top done pull_up vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmp_armed allow_mid armed_bar allow_top vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmp_close out close allow_mid vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmn_close out close pull_down vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmn_armed out armed_bar pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_done out done pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt pulsegate_window_gate open allow out pbias nbias vdd vss
* starving devices
* five units on the opening fall through the series pair set where g opens, three on the rise
xmp_bias pull_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=3
xmn_bias pull_down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5

* nand
* open next to the output, so the window opens on the copy's r5 edge; allow is static then
xmp_allow out allow pull_up vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmp_open out open pull_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_open out open gate_mid vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmn_allow gate_mid allow pull_down vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends

.subckt pulsegate ref dly0 dly1 dly2 dly3 dly4 go refb refs refx win run refc pbias nbias vdd vss
* chain rails
* Every starved stage of the gate runs on pbias_chain and nbias_chain, fed from the ring's rails
* through long transmission gates and held by their own gate capacitance. On the shared rails
* the ring copy's lap and the chain's return to rest slowed the ring by up to 66 ps a period with
* the injection off (N = 8, tt); the gates draw no current, so the rails match at DC.
xn_pbias pbias vdd pbias_chain vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_pbias pbias vss pbias_chain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_nbias nbias vdd nbias_chain vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_nbias nbias vss nbias_chain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 1 pF on pbias_chain beside the stages' own 2.4 pF, and 2 pF on nbias_chain
xc_pbias vdd pbias_chain vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 m=2
xc_nbias vss nbias_chain vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 m=5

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

* chain gate
* The chain passes the rising reference edge only. Once the window has closed, done shuts the gate
* and the chain's stages return to rest, a few stages after the injection; the falling edge then
* reaches static gates alone, because its pass through stages on the ring's bias rails once kicked
* the ring as hard as the injection. The chain's own receiver stage keeps refb's load as it was.
xmn_chain_receiver ref_chain_bar ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_chain_receiver ref_chain_bar ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xhalt go done_bar vss vss vdd vdd halt sky130_fd_sc_hd__nand2_1
xchain halt ref_chain_bar vss vss vdd vdd chain_in sky130_fd_sc_hd__nor2_2

* chain done
* Set from the second closing stage, while the window closes, and cleared while ref is low or go is
* low. With ref high and go low the latch once held either state at the operating point, and set, it
* kept the first edge after go from passing the chain, so the release was not armed.
xdone_keep enable close2 done vss vss vdd vdd done_bar sky130_fd_sc_hd__a21oi_1
xdone ref_chain_bar done_bar go vss vss vdd vdd done sky130_fd_sc_hd__nor3b_1

* trim chain
* Banks sit on the two nodes that fall at the reference's rising edge, because a unit there
* gives a larger and more even step than on a rising node.
* The first stage is a copy of ring stage 1, a nand with go, so go low holds trim1 high and
* release high, as while the chain rests: the chain, the ring copy and the window then rest.
xtrim1 chain_in go trim1 pbias_chain nbias_chain vdd vss pulsegate_ring_first
xtrim2 trim1 trim2 pbias_chain nbias_chain vdd vss pulsegate_ring_second
* Six copies of ring stage 2, each loaded with six units, lengthen the chain by about 4.6 tau at
* N = 8 and 5.0 tau at N = 15, so that clk_out meets the ref pin within the trim's range. Without them
* the fixed delays of the drawn chain, about 0.6 ns, put the trim at 31 at N = 15 and at 0 at N = 8
* (tt, extraction); four of them added 3.0 and 3.4 tau.
xchain_delay1 trim2 chain_delay1 pbias_chain nbias_chain vdd vss pulsegate_ring_second
xchain_delay2 chain_delay1 chain_delay2 pbias_chain nbias_chain vdd vss pulsegate_ring_second
xchain_delay3 chain_delay2 chain_delay3 pbias_chain nbias_chain vdd vss pulsegate_ring_second
xchain_delay4 chain_delay3 chain_delay4 pbias_chain nbias_chain vdd vss pulsegate_ring_second
xchain_delay5 chain_delay4 chain_delay5 pbias_chain nbias_chain vdd vss pulsegate_ring_second
xchain_delay6 chain_delay5 chain_delay6 pbias_chain nbias_chain vdd vss pulsegate_ring_second
xmn_load_chain_delay1 vss chain_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xmn_load_chain_delay2 vss chain_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xmn_load_chain_delay3 vss chain_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xmn_load_chain_delay4 vss chain_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xmn_load_chain_delay5 vss chain_delay5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xmn_load_chain_delay6 vss chain_delay6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xtrim3 chain_delay6 release pbias_chain nbias_chain vdd vss pulsegate_ring_fourth
xfine_one trim1 dly0 dly0_bar vdd vss pulsegate_bank_one
xfine_two trim1 dly1 dly1_bar vdd vss pulsegate_bank_two
xfine_four trim1 dly2 dly2_bar vdd vss pulsegate_bank_four
xcoarse_first trim1 coarse1 coarse1_bar vdd vss pulsegate_bank_eight
xcoarse_second release dly4 coarse2_bar vdd vss pulsegate_bank_release
xcoarse_third release coarse3 coarse3_bar vdd vss pulsegate_bank_release

* run release
* go is taken when the chain returns to rest after the window, and held a stage after the next
* rising edge, once release has set run; go low clears both at once. go must rise a reference cycle
* or more before the release edge, so the chain's first edges after rest have passed and its bias
* has settled before it times the restart.
xarm release go go vss vss vdd vdd armed armed_bar sky130_fd_sc_hd__dfrbp_1
xhold_stage release hold_clock pbias_chain nbias_chain vdd vss pulsegate_stage
xhold hold_clock armed go vss vss vdd vdd held held_bar sky130_fd_sc_hd__dfrbp_1
* run = armed and (release edge or held)
xrun_gate release held_bar armed_bar vss vss vdd vdd run_gate sky130_fd_sc_hd__a21oi_1
* run passes two starved stages and two and gates, one for the and gate on refs and one as the copy's
* own, so the ring's first edge keeps its place against refs. Without the stages it landed 1.1 and
* 1.3 tau before refs at N = 15 and 8 on the extraction, because the copy's drawn wires make its lap
* about 10 % slower than the ring's.
* Copies of ring stage 2: two stages of three units put it 0.6 and 1.1 tau after refs.
xrun_delay_first run_gate run_delay_bar pbias_chain nbias_chain vdd vss pulsegate_ring_second
xrun_delay_second run_delay_bar run_delay pbias_chain nbias_chain vdd vss pulsegate_ring_second
xrun_late run_delay go vss vss vdd vdd run_late sky130_fd_sc_hd__and2_4
xrun run_late go vss vss vdd vdd run sky130_fd_sc_hd__and2_4
* the early sampler's clock, the counter's refs input and the load on refs
xmn_load_run_late vss run_late vss vss sky130_fd_pr__nfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xmp_load_run_late vdd run_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_load_run_late_refs vss run_late vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ring copy
* A copy of the ring's five stages with its outside loads runs one lap from rest at every rising
* edge, as the ring's first lap after run, so its second pass runs through switched stages as the
* ring's does. The lap ends with the copy's r1 falling a third time, which stop keeps from its r2,
* and once the chain rests the copy's run brings r1 back high, as in the stopped ring.
xrun_copy release vdd vss vss vss vdd vdd run_copy sky130_fd_sc_hd__a21oi_1
xrun_replica run_copy vdd vss vss vdd vdd run_replica sky130_fd_sc_hd__and2_4
* divider reset inputs
xmn_load_run_replica vss run_replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_load_run_replica vdd run_replica vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcopy_first copy_r5 run_replica copy_r1 pbias_chain nbias_chain vdd vss pulsegate_ring_first
xcopy_second copy_r1 stop copy_r2 pbias_chain nbias_chain vdd vss pulsegate_copy_second
xcopy_third copy_r2 copy_r3 pbias_chain nbias_chain vdd vss pulsegate_ring_third
xcopy_fourth copy_r3 copy_r4 pbias_chain nbias_chain vdd vss pulsegate_ring_fourth
xcopy_fifth copy_r4 copy_r5 pbias_chain nbias_chain vdd vss pulsegate_ring_fifth
* The copy's r3 and r5 carry their drawn wires in place of the divider's clock input and of the
* array's, sampler's and buffer's gates. With those gates too, the copy's lap on the extraction ran
* 17 to 19 % slower than the ring's first lap at tt.
xload_r1 copy_r1 copy_r5 vdd vss pulsegate_load_r1

* lap latch
* Set once the copy's r4 has risen, cleared once the chain rests. The latch, the enable and stop are
* sized for their drawn wires: set from the copy's r5 through the smallest cells, stop rose after the
* copy's r1 had fallen a third time at N = 15 on the extraction, and the copy ran a second lap.
xlap_keep lapped copy_r4 vss vss vdd vdd lap_keep sky130_fd_sc_hd__nor2_2
xlapped release lap_keep vss vss vdd vdd lapped sky130_fd_sc_hd__nor2_2
* enable of the lap's second half, from the copy's r3 rising again until the chain rests
xenable lapped copy_r3 vss vss vdd vdd enable sky130_fd_sc_hd__and2_4
* stop rises after the copy's r2 has fallen again and before its r1 falls a third time, and done
* holds it until ref is low
xstop enable done vss vss vdd vdd stop sky130_fd_sc_hd__or2_4

* sampler clock
* A tap on the copy's r4 and an and gate with its latched enable, so refs rises at the lap's second
* r4 edge and falls while ref is low, and stays high for most of a reference cycle, as the counter
* needs. The lap latch sets the enable five stages ahead of that edge.
xrefs_tap copy_r4 refs_early pbias_chain nbias_chain vdd vss pulsegate_tap
xmn_load_refs_early vss refs_early vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xrefs_keep lapped refs_enable vss vss vdd vdd refs_enable_bar sky130_fd_sc_hd__nor2_1
xrefs_enable ref_chain_bar refs_enable_bar vss vss vdd vdd refs_enable sky130_fd_sc_hd__nor2_1
xrefs refs_early refs_enable vss vss vdd vdd refs sky130_fd_sc_hd__and2_4
* With the array's 37 fF on refx its and gate is 49 ps slower than on refs alone, which put refs
* 0.17 tau nearer refx at N = 8 than at N = 15, so refs carries about the same load.
xmn_load_refs vss refs vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* injection reference
* A starved inverter, a kit inverter and an and gate as the array's, the same path as from the
* copy's r5 to g, so g opens a fixed share of tau before refx at every band. The kit inverter
* carries most of the array's load on win, because on the schematic its delay into 19 fF against
* 2 fF put g 0.35 tau later at N = 15 than at N = 8. The tap is a copy of ring stage 2.
xrefx_tap copy_r5 refx_bar pbias_chain nbias_chain vdd vss pulsegate_ring_second
xrefx_inverter refx_bar vss vss vdd vdd refx_sharp sky130_fd_sc_hd__inv_4
* On the extraction win carries about 32 fF of wire, 28 fF of it in the array, and 13 fF of gates, so
* refx_sharp carries about 6 fF less than that in MOS capacitors beside its own wire.
xmn_load_refx_sharp vss refx_sharp vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmp_load_refx_sharp vdd refx_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
xrefx refx_sharp enable vss vss vdd vdd refx sky130_fd_sc_hd__and2_4

* window
* The window opens on the copy's r5 rising edge through a starved nand and a kit inverter, and
* closes once two stages and a nor have passed the same edge. allow holds the window shut until
* the arm flop is set, so the edge that settles the chain after go rises opens no window on the
* stopped ring, and again once done is set, so the lap's second r5 edge opens none. Each stage
* swings rail to rail; a heavily loaded tap that never fell below 0.3 V set the window before.
xclose1 copy_r5 close1 pbias_chain nbias_chain vdd vss pulsegate_stage
xclose2 close1 close2 pbias_chain nbias_chain vdd vss pulsegate_stage
xallow close2 armed_bar done window_allow pbias_chain nbias_chain vdd vss pulsegate_window_allow
xwindow copy_r5 window_allow window_bar pbias_chain nbias_chain vdd vss pulsegate_window_gate
* An inv_2 took 250 ps to raise win on the extraction at N = 15, and the window had closed again
* before g3 could rise.
xwindow_inverter window_bar vss vss vdd vdd win sky130_fd_sc_hd__inv_4
.ends
