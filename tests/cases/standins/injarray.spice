* injection array stand-in

* Behavioural stand-in for the transistor array, with the same ports.
* Unit current scales with the square of nbias overdrive (unit_k, unit_vt),
* so injection strength follows the ring bias like a starved stack.
.subckt injarray r5 refx win str0 str1 str2 str3 r1 pbias nbias vdd vss
.param unit_k=120u unit_vt=0.45 edge=0.04

* logic levels
bhi5 h5 vss v = 1/(1+exp(-(v(r5,vss)-v(vdd,vss)/2)/{edge}))
bhix hx vss v = 1/(1+exp(-(v(refx,vss)-v(vdd,vss)/2)/{edge}))
bhiw hw vss v = 1/(1+exp(-(v(win,vss)-v(vdd,vss)/2)/{edge}))

* weighted word
bword word vss v = v(hw,vss)*(
+ 1/(1+exp(-(v(str0,vss)-v(vdd,vss)/2)/{edge}))
+ + 2/(1+exp(-(v(str1,vss)-v(vdd,vss)/2)/{edge}))
+ + 4/(1+exp(-(v(str2,vss)-v(vdd,vss)/2)/{edge}))
+ + 8/(1+exp(-(v(str3,vss)-v(vdd,vss)/2)/{edge})))

* unit current from the bias
bunit unit vss v = {unit_k}*pow(max(v(nbias,vss)-{unit_vt},0),2)

* pull-down and pull-up, softened near the rails
bdown r1 vss i = v(word,vss)*v(unit,vss)*v(h5,vss)*v(hx,vss)*tanh(max(v(r1,vss),0)/0.15)
bup vdd r1 i = v(word,vss)*v(unit,vss)*(1-v(h5,vss))*(1-v(hx,vss))*tanh(max(v(vdd,r1),0)/0.15)

* input and output loads
* gate load of 15 units on r5 and drain junctions on r1, as estimates
c_r5 r5 vss 15f
c_r1 r1 vss 12f
c_refx refx vss 15f
c_win win vss 8f
.ends
