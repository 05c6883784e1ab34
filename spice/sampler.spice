* samplers

* sense-amplifier flop
.subckt sampler_flop d clk q vdd vss delay_length=0.25
* data inverters
* smallest devices, so r5 sees about 2 fF; p/n 2.4 puts the threshold near vdd/2
xmn_data_first data_first d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_data_first data_first d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_data_second data_second data_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_data_second data_second data_first vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* data delay
* Two more stages so the data reaches the input pair together with the clock and its integration time, which keeps the offset near zero.
xmn_data_bar data_bar data_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_data_bar data_bar data_second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={delay_length} ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_data_true data_true data_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={delay_length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_data_true data_true data_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={delay_length} ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock inverters
* first stage equal to the data input, so both pins load their drivers alike
xmn_clock_bar clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clock_bar clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage drives the tail and four precharge devices (about 5 fF)
xmn_clock clock clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clock clock clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense amplifier
xmn_tail tail clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_input_true node_true data_true tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn_input_bar node_bar data_bar tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn_cross_set set_bar reset_bar node_true vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_cross_reset reset_bar set_bar node_bar vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_cross_set set_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_cross_reset reset_bar set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input short
* Always on, so either input device sinks both sides and the latch still regenerates when the data moves during evaluation.
xmn_short node_true vdd node_bar vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge
xmp_pre_set set_bar clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pre_reset reset_bar clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pre_true node_true clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pre_bar node_bar clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch drivers
* Equal inverters on both sense nodes, so the latch state never loads one side more than the other; without them the flop keeps its last value over a 5 ps band.
xmn_set set set_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_set set set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn_reset reset reset_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_reset reset reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* set-reset latch
* pfet stacks twice the inverter width
xmn_q_reset q_true reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_q_keep q_true q_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_q_reset q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_q_keep q_true q_bar q_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_qb_set q_bar set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmn_qb_keep q_bar q_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_qb_set qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_qb_keep q_bar q_true qb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
* drives a kit buffer input and the route to the logic
xmn_out q q_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_out q q_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire loads
* estimated from runs of 3 to 8 um on met1 inside the flop
c_data_first data_first vss 0.3f
c_data_second data_second vss 0.3f
c_data_bar data_bar vss 0.5f
c_data_true data_true vss 0.5f
c_clock_bar clock_bar vss 0.3f
c_clock clock vss 0.8f
c_set_bar set_bar vss 0.3f
c_reset_bar reset_bar vss 0.3f
c_set set vss 0.3f
c_reset reset vss 0.3f
c_q_true q_true vss 0.3f
c_q_bar q_bar vss 0.5f
.ends

.subckt sampler r5 refs early clk_out refb lag vdd vss
* early flop
xearly r5 refs early vdd vss sampler_flop

* receiver replica
* same devices as the pulse gate's receiver
xmn_replica_first replica_mid clk_out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_replica_first replica_mid clk_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_replica_second replica replica_mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmp_replica_second replica replica_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* replica load
* Stands for the pulse gate chain input and the refc buffer on refb; the lag flop's data pin matches its clock pin.
xmn_dummy vss replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_dummy vdd replica vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lag flop
xlag replica refb lag vdd vss sampler_flop

* wire loads
* replica runs of 5 um and 40 um, the second equal to the refb run in the pulse gate
c_replica_mid replica_mid vss 0.5f
c_replica replica vss 4f
.ends
