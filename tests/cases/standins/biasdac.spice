* bias dac stand-in

.subckt biasdac band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fast low pbias nbias vdd vss

* code to current map
* Iu = ibase + band*iband + fine*ifine, 10 uA to 60 uA, fine span 1.3 band steps
.param ibase=10u iband=3.067u ifine=63.3n
* matching pfet width at L = 0.5 (ring designer's figure replaces it)
.param wpdiode=2.5
.param poleband=8e6 polefine=1.6e6 fastratio=30
.param cfilter=1p
.param rband={1/(6.2832*poleband*cfilter)} rfine={1/(6.2832*polefine*cfilter)}

* decode codes
* smooth bit decision at half supply, 40 mV wide, to help convergence
bbandt bandt vss v = 1e4*(ibase + iband*(
+ 1*0.5*(1+tanh((v(band0,vss)-0.5*v(vdd,vss))/0.04)) + 2*0.5*(1+tanh((v(band1,vss)-0.5*v(vdd,vss))/0.04))
+ + 4*0.5*(1+tanh((v(band2,vss)-0.5*v(vdd,vss))/0.04)) + 8*0.5*(1+tanh((v(band3,vss)-0.5*v(vdd,vss))/0.04))))
bfinet finet vss v = 1e4*ifine*(
+ 1*0.5*(1+tanh((v(fine0,vss)-0.5*v(vdd,vss))/0.04)) + 2*0.5*(1+tanh((v(fine1,vss)-0.5*v(vdd,vss))/0.04))
+ + 4*0.5*(1+tanh((v(fine2,vss)-0.5*v(vdd,vss))/0.04)) + 8*0.5*(1+tanh((v(fine3,vss)-0.5*v(vdd,vss))/0.04))
+ + 16*0.5*(1+tanh((v(fine4,vss)-0.5*v(vdd,vss))/0.04)) + 32*0.5*(1+tanh((v(fine5,vss)-0.5*v(vdd,vss))/0.04)))

* band and fine poles
* behavioural RC, 1 V on bandf or pfinef stands for 100 uA; fast scales both conductances
bbandf bandt bandf i = (v(bandt)-v(bandf))/rband*(1+(fastratio-1)*0.5*(1+tanh((v(fast,vss)-0.5*v(vdd,vss))/0.04)))
cbandf bandf vss {cfilter}
bfinef finet pfinef i = (v(finet)-v(pfinef))/rfine*(1+(fastratio-1)*0.5*(1+tanh((v(fast,vss)-0.5*v(vdd,vss))/0.04)))
cfinef pfinef vss {cfilter}

* output diodes
* kit devices, so a W = 1, L = 0.5 nfet at nbias carries Iu; low leaves the voltages unchanged
bnout vdd nbias i = 1e-4*(v(bandf)+v(pfinef))
xdn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
bpout pbias vss i = 1e-4*(v(bandf)+v(pfinef))
xdp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={wpdiode} l=0.5 ad={wpdiode*0.29} as={wpdiode*0.29}
+ pd={2*(wpdiode+0.29)} ps={2*(wpdiode+0.29)}
.ends
