* output buffer

.subckt outbuf r5 oe clk_out vdd vss
* input inverter
* Twice the minimum width, which halves the duty spread from threshold mismatch on the slow r5 edge and keeps r5 near 4 fF.
* p/n 2.4 switches near vdd/2. An inverter first keeps the r5 load the same whatever oe is.
xmn_input r5_bar r5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_input r5_bar r5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second inverter
* larger again, because its mismatch still shows on the 60 ps edge it receives
xmn_second r5_true r5_bar vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmp_second r5_true r5_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* enable gate
* oe on the bottom device, so the switching input sits next to the output
* data pfet 2.0 balances the chain's rise and fall delays at tt; the oe pfet is off in use and kept small
xmn_gate_top gate_out r5_true gate_mid vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_gate_enable gate_mid oe vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmp_gate_data gate_out r5_true vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_gate_enable gate_out oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* about 14 fF of load (clkbuf_16 input, lag replica and route), edges near 40 ps like the kit buffer on the ref pin
xmn_driver clk_out gate_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_driver clk_out gate_out vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78

* wire loads
* estimated from runs of 3 to 5 um on met1 between the stages
c_r5_bar r5_bar vss 0.3f
c_r5_true r5_true vss 0.3f
c_gate_out gate_out vss 0.5f
.ends
