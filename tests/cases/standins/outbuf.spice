* output buffer stand-in

.subckt outbuf r5 oe run clk_out clk_lag vdd vss
* input loads
c_r5 r5 vss 5f
c_oe oe vss 2f
c_run run vss 2f

* smooth gate, then an RC for the buffer's delay and edge
* The retiming flop is left out, so run and oe gate clk_out at once.
b_gate gate vss v = v(vdd,vss)/(1+exp(-(v(r5,vss)-v(vdd,vss)/2)/0.03))/(1+exp(-(v(oe,vss)-v(vdd,vss)/2)/0.03))
+ /(1+exp(-(v(run,vss)-v(vdd,vss)/2)/0.03))
r_delay gate late 1k
c_delay late vss 100f
b_out drive vss v = v(vdd,vss)/(1+exp(-(v(late,vss)-v(vdd,vss)/2)/0.03))
r_out drive clk_out 50

* lag copy, the same path without oe
b_lag_gate lag_gate vss v = v(vdd,vss)/(1+exp(-(v(r5,vss)-v(vdd,vss)/2)/0.03))
r_lag_delay lag_gate lag_late 1k
c_lag_delay lag_late vss 100f
b_lag_out lag_drive vss v = v(vdd,vss)/(1+exp(-(v(lag_late,vss)-v(vdd,vss)/2)/0.03))
r_lag_out lag_drive clk_lag 50
.ends
