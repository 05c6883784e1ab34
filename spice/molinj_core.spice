* molinj analog core

* The analog level is included as text, not instantiated, so that its nodes keep their names (xcore.r5)
* here and in the static-code core.
.subckt molinj_core ref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fast low
+ str0 str1 str2 str3 dly0 dly1 dly2 dly3 dly4 dly5 go oe divp0 divp1 divp2
+ clk_out early lag fdiv refc cnt0 cnt1 cnt2 cnt3 cnt4 vdd vss
.include molinj_analog.spice

* divider and counter
xdiv r3 divp0 divp1 divp2 run fdiv vdd vss divider
xcnt r4 refs run cnt0 cnt1 cnt2 cnt3 cnt4 vdd vss counter

* wire loads
* runs of about 100 um from the counter to the logic
cw_cnt0 cnt0 vss 10f
cw_cnt1 cnt1 vss 10f
cw_cnt2 cnt2 vss 10f
cw_cnt3 cnt3 vss 10f
cw_cnt4 cnt4 vss 10f
.ends
