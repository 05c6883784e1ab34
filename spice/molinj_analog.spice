* molinj analog level

* bias
xbias band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fast low pbias nbias vdd vss biasdac

* oscillator
xring run r1 r2 r3 r4 r5 pbias nbias vdd vss ring
xinj r5 refx win str0 str1 str2 str3 r1 pbias nbias vdd vss injarray

* reference path
xgate ref dly0 dly1 dly2 dly3 dly4 dly5 go refb refs refx win run refc pbias nbias vdd vss pulsegate
xsamp r5 refs early clk_lag refb lag vdd vss sampler

* output
xout r5 oe run clk_out clk_lag vdd vss outbuf

* wire loads
* estimated runs between blocks on met1 and met2 at about 0.1 fF/um
cw_r5 r5 vss 3f
cw_r1 r1 vss 2f
cw_r3 r3 vss 2f
cw_r4 r4 vss 2f
cw_pbias pbias vss 8f
cw_nbias nbias vss 8f
cw_refb refb vss 3f
cw_refs refs vss 2f
cw_refx refx vss 3f
cw_win win vss 2f
cw_run run vss 3f
cw_clk_out clk_out vss 3f
cw_clk_lag clk_lag vss 3f
