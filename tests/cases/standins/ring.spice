* ring stand-in
* Iu (uA) = 289.5*ov^2/(1 + 0.638*ov), ov = 0.0666*ln(1 + exp((v(nbias) - 0.642)/0.0666)), the tt nfet W = 1, L = 0.5 diode; pbias is unused.
* Stage k (6, 6, 8, 10, 17 units) drives its node from vdd or into vss with 1.69*units*Ieff, Ieff = Iu/(1 + Iu/37.1)^1.143, shaped by tanh((target - node)/0.15 V).
* With 18, 5 and 40 fF outside on r1, r3 and r5 this follows the tt transistor ring, f (MHz) = 66.1*Iu/(1 + Iu/37.1)^1.143: 287 MHz at 5 uA, 804 at 20, 1479 at 100.

.subckt ring run r1 r2 r3 r4 r5 pbias nbias vdd vss
* unit current and stage drive per unit, in uA as volts
biu iu vss v = 289.5*pow(0.0666*ln(1+exp((v(nbias)-v(vss)-0.642)/0.0666)), 2)/(1+0.638*0.0666*ln(1+exp((v(nbias)-v(vss)-0.642)/0.0666)))
bie ie vss v = 1.69*v(iu)/pow(1+v(iu)/37.1, 1.143)

* logic levels of the stage inputs
blrun lrun vss v = 0.5*(1+tanh((v(run)-0.5*(v(vdd)+v(vss)))/0.04))
bl1 l1 vss v = 0.5*(1+tanh((v(r1)-0.5*(v(vdd)+v(vss)))/0.04))
bl2 l2 vss v = 0.5*(1+tanh((v(r2)-0.5*(v(vdd)+v(vss)))/0.04))
bl3 l3 vss v = 0.5*(1+tanh((v(r3)-0.5*(v(vdd)+v(vss)))/0.04))
bl4 l4 vss v = 0.5*(1+tanh((v(r4)-0.5*(v(vdd)+v(vss)))/0.04))
bl5 l5 vss v = 0.5*(1+tanh((v(r5)-0.5*(v(vdd)+v(vss)))/0.04))

* drive error of each stage, positive pulls up
bd1 d1 vss v = tanh((v(vdd)-(v(vdd)-v(vss))*v(l5)*v(lrun)-v(r1))/0.15)
bd2 d2 vss v = tanh((v(vdd)-(v(vdd)-v(vss))*v(l1)-v(r2))/0.15)
bd3 d3 vss v = tanh((v(vdd)-(v(vdd)-v(vss))*v(l2)-v(r3))/0.15)
bd4 d4 vss v = tanh((v(vdd)-(v(vdd)-v(vss))*v(l3)-v(r4))/0.15)
bd5 d5 vss v = tanh((v(vdd)-(v(vdd)-v(vss))*v(l4)-v(r5))/0.15)

* stage currents from vdd and into vss
bu1 vdd r1 i = 6e-6*v(ie)*max(v(d1), 0)
bn1 r1 vss i = 6e-6*v(ie)*max(-v(d1), 0)
bu2 vdd r2 i = 6e-6*v(ie)*max(v(d2), 0)
bn2 r2 vss i = 6e-6*v(ie)*max(-v(d2), 0)
bu3 vdd r3 i = 8e-6*v(ie)*max(v(d3), 0)
bn3 r3 vss i = 8e-6*v(ie)*max(-v(d3), 0)
bu4 vdd r4 i = 10e-6*v(ie)*max(v(d4), 0)
bn4 r4 vss i = 10e-6*v(ie)*max(-v(d4), 0)
bu5 vdd r5 i = 17e-6*v(ie)*max(v(d5), 0)
bn5 r5 vss i = 17e-6*v(ie)*max(-v(d5), 0)

* node capacitance inside the ring, as estimated for the transistor ring
c1 r1 vss 12f
c2 r2 vss 13f
c3 r3 vss 16f
c4 r4 vss 21f
c5 r5 vss 16f

* bias pin loads, about the gate load of the transistor ring
cnb nbias vss 0.16p
cpb pbias vdd 0.84p
rpb pbias vdd 1g
.ends
