* pulse gate stand-in

.subckt pulsegate ref dly0 dly1 dly2 dly3 dly4 dly5 go refb refs refx win run refc pbias nbias vdd vss
+ params: tau=133p receiver=60p clock_buffer=100p and_gate=100p

* logic levels 0..1
b_ref u_ref 0 v = 0.5*(1+tanh(10*((v(ref)-v(vss))/(v(vdd)-v(vss))-0.5)))
b_dly0 u_dly0 0 v = 0.5*(1+tanh(10*((v(dly0)-v(vss))/(v(vdd)-v(vss))-0.5)))
b_dly1 u_dly1 0 v = 0.5*(1+tanh(10*((v(dly1)-v(vss))/(v(vdd)-v(vss))-0.5)))
b_dly2 u_dly2 0 v = 0.5*(1+tanh(10*((v(dly2)-v(vss))/(v(vdd)-v(vss))-0.5)))
b_dly3 u_dly3 0 v = 0.5*(1+tanh(10*((v(dly3)-v(vss))/(v(vdd)-v(vss))-0.5)))
b_dly4 u_dly4 0 v = 0.5*(1+tanh(10*((v(dly4)-v(vss))/(v(vdd)-v(vss))-0.5)))
b_dly5 u_dly5 0 v = 0.5*(1+tanh(10*((v(dly5)-v(vss))/(v(vdd)-v(vss))-0.5)))
b_go u_go 0 v = 0.5*(1+tanh(10*((v(go)-v(vss))/(v(vdd)-v(vss))-0.5)))

* ideal delays as matched lossless lines, each redriven at twice its far end

* receiver and logic clock
b_receiver receiver_drive 0 v = v(u_ref)
r_receiver_source receiver_drive receiver_near 50
t_receiver receiver_near 0 receiver_far 0 z0=50 td={receiver} rel=100 abs=100
r_receiver_load receiver_far 0 50
b_receiver_out u_refb 0 v = 2*v(receiver_far)
b_clock clock_drive 0 v = v(u_refb)
r_clock_source clock_drive clock_near 50
t_clock clock_near 0 clock_far 0 z0=50 td={clock_buffer} rel=100 abs=100
r_clock_load clock_far 0 50
b_clock_out u_refc 0 v = 2*v(clock_far)

* trim, 4 tau base plus code x tau/8 in binary segments, so the centre code 32 keeps 8 tau
b_base base_drive 0 v = v(u_refb)
r_base_source base_drive base_near 50
t_base base_near 0 base_far 0 z0=50 td={4*tau} rel=100 abs=100
r_base_load base_far 0 50
b_base_out u_trim0 0 v = 2*v(base_far)
b_bit0 bit0_drive 0 v = v(u_trim0)
r_bit0_source bit0_drive bit0_near 50
t_bit0 bit0_near 0 bit0_far 0 z0=50 td={1*tau/8} rel=100 abs=100
r_bit0_load bit0_far 0 50
b_bit0_out u_late0 0 v = 2*v(bit0_far)
b_pick0 u_trim1 0 v = v(u_dly0)*v(u_late0) + (1-v(u_dly0))*v(u_trim0)
b_bit1 bit1_drive 0 v = v(u_trim1)
r_bit1_source bit1_drive bit1_near 50
t_bit1 bit1_near 0 bit1_far 0 z0=50 td={2*tau/8} rel=100 abs=100
r_bit1_load bit1_far 0 50
b_bit1_out u_late1 0 v = 2*v(bit1_far)
b_pick1 u_trim2 0 v = v(u_dly1)*v(u_late1) + (1-v(u_dly1))*v(u_trim1)
b_bit2 bit2_drive 0 v = v(u_trim2)
r_bit2_source bit2_drive bit2_near 50
t_bit2 bit2_near 0 bit2_far 0 z0=50 td={4*tau/8} rel=100 abs=100
r_bit2_load bit2_far 0 50
b_bit2_out u_late2 0 v = 2*v(bit2_far)
b_pick2 u_trim3 0 v = v(u_dly2)*v(u_late2) + (1-v(u_dly2))*v(u_trim2)
b_bit3 bit3_drive 0 v = v(u_trim3)
r_bit3_source bit3_drive bit3_near 50
t_bit3 bit3_near 0 bit3_far 0 z0=50 td={8*tau/8} rel=100 abs=100
r_bit3_load bit3_far 0 50
b_bit3_out u_late3 0 v = 2*v(bit3_far)
b_pick3 u_trim4 0 v = v(u_dly3)*v(u_late3) + (1-v(u_dly3))*v(u_trim3)
b_bit4 bit4_drive 0 v = v(u_trim4)
r_bit4_source bit4_drive bit4_near 50
t_bit4 bit4_near 0 bit4_far 0 z0=50 td={16*tau/8} rel=100 abs=100
r_bit4_load bit4_far 0 50
b_bit4_out u_late4 0 v = 2*v(bit4_far)
b_pick4 u_trim5 0 v = v(u_dly4)*v(u_late4) + (1-v(u_dly4))*v(u_trim4)
b_bit5 bit5_drive 0 v = v(u_trim5)
r_bit5_source bit5_drive bit5_near 50
t_bit5 bit5_near 0 bit5_far 0 z0=50 td={32*tau/8} rel=100 abs=100
r_bit5_load bit5_far 0 50
b_bit5_out u_late5 0 v = 2*v(bit5_far)
b_pick5 u_trim6 0 v = v(u_dly5)*v(u_late5) + (1-v(u_dly5))*v(u_trim5)

* sampler clock and injection reference
b_refs refs_drive 0 v = v(u_trim6)
r_refs_source refs_drive refs_near 50
t_refs refs_near 0 refs_far 0 z0=50 td={10*tau} rel=100 abs=100
r_refs_load refs_far 0 50
b_refs_out u_refs 0 v = 2*v(refs_far)
b_refx refx_drive 0 v = v(u_refs)
r_refx_source refx_drive refx_near 50
t_refx refx_near 0 refx_far 0 z0=50 td={0.75*tau} rel=100 abs=100
r_refx_load refx_far 0 50
b_refx_out u_refx 0 v = 2*v(refx_far)

* window, opened one and2 ahead of refx and closed 2.5 tau after it
b_open open_drive 0 v = v(u_trim6)
r_open_source open_drive open_near 50
t_open open_near 0 open_far 0 z0=50 td={10.75*tau-and_gate} rel=100 abs=100
r_open_load open_far 0 50
b_open_out u_open 0 v = 2*v(open_far)
b_close close_drive 0 v = v(u_open)
r_close_source close_drive close_near 50
t_close close_near 0 close_far 0 z0=50 td={2.5*tau} rel=100 abs=100
r_close_load close_far 0 50
b_close_out u_close 0 v = 2*v(close_far)
b_window u_win 0 v = v(u_open)*(1-v(u_close))

* run, 0.25 tau late of the lock point
b_late late_drive 0 v = v(u_trim6)
r_late_source late_drive late_near 50
t_late late_near 0 late_far 0 z0=50 td={0.25*tau} rel=100 abs=100
r_late_load late_far 0 50
b_late_out u_late 0 v = 2*v(late_far)

* release edges, 50 ps pulses after each edge of the late tap
b_edge edge_drive 0 v = v(u_late)
r_edge_source edge_drive edge_near 50
t_edge edge_near 0 edge_far 0 z0=50 td={50p} rel=100 abs=100
r_edge_load edge_far 0 50
b_edge_out u_edge 0 v = 2*v(edge_far)
b_falling u_falling 0 v = v(u_edge)*(1-v(u_late))
b_rising u_rising 0 v = v(u_late)*(1-v(u_edge))

* armed on the falling release edge while go is high, cleared by go low
b_arm 0 u_armed i = 2e-4*(v(u_go)*v(u_falling)*(1-v(u_armed)) - (1-v(u_go))*v(u_armed))
c_arm u_armed 0 1f
r_arm u_armed 0 1e15

* held on the next rising release edge
b_hold 0 u_held i = 2e-4*(v(u_armed)*v(u_rising)*(1-v(u_held)) - (1-v(u_go))*v(u_held))
c_hold u_held 0 1f
r_hold u_held 0 1e15

* run, set by the late tap
b_run u_run 0 v = v(u_armed)*(v(u_late) + v(u_held) - v(u_late)*v(u_held))

* outputs
b_pin_refb refb 0 v = v(vss) + v(u_refb)*(v(vdd)-v(vss))
b_pin_refs refs 0 v = v(vss) + v(u_refs)*(v(vdd)-v(vss))
b_pin_refx refx 0 v = v(vss) + v(u_refx)*(v(vdd)-v(vss))
b_pin_win win 0 v = v(vss) + v(u_win)*(v(vdd)-v(vss))
b_pin_run run 0 v = v(vss) + v(u_run)*(v(vdd)-v(vss))
b_pin_refc refc 0 v = v(vss) + v(u_refc)*(v(vdd)-v(vss))
.ends
