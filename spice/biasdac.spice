* bias DAC

* current atom and its switch
.subckt biasdac_atom out gate enable vss fingers=1
* W/L = 1/16 puts the 22 nA atom at the edge of weak inversion; L = 8 for matching and output resistance;
* a minimum switch drops microvolts at 22 nA
xswitch out enable mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xatom mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={fingers}
.ends

* steered current atom
* The atom's current goes to out or to dump through a cascode, so the long atom's drain holds
* still. A switched atom whose drain moved with its switch traded about 2 fF of channel charge an
* atom with out at every turn-on, which held the fine filter 4 to 8 mV low under the modulator's
* dither.
.subckt biasdac_steer out dump gate cascode enable enable_bar vss fingers=1
xswitch out enable top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xdump dump enable_bar top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
* short cascode, so the node that moves between out and dump carries little charge
xcascode top cascode mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xatom mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={fingers}
.ends

* current atom behind two switches
.subckt biasdac_atom2 out gate enable1 enable2 vss fingers=1
xswitch1 out enable1 mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xswitch2 mid1 enable2 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xatom mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={fingers}
.ends

* DAC mirror finger
.subckt biasdac_dacfinger out gate vdd fingers=1
* W/L = 1/4 holds gm/ID to 10 to 13 /V, a third to a half of weak inversion, so switch charge
* on a filter capacitor moves the current that much less
xunit out gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={fingers}
.ends

* sink finger and its switch
.subckt biasdac_sink out gate enable vss fingers=1
* up to 5.5 uA a finger saturates near 0.15 V (tables/nfet_l0p5.csv, vgs 0.750 to 0.825), because
* pbias falls to 0.36 V at ss, band 15; L = 0.5 keeps the load on the shared gates small
xswitch out enable mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={fingers}
xunit mid gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={fingers}
.ends

* source finger and its switch
.subckt biasdac_source out gate enable vdd fingers=1
* W = 2 at up to 5.5 uA a finger (tables/pfet_l0p5.csv, vgs 1.125) stays saturated at ss, band 15,
* with 0.26 V across the unit against a saturation voltage of 0.24 V
xunit mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={fingers}
xswitch out enable mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={fingers}
.ends

* transmission gate
.subckt biasdac_tgate a b on off vdd vss
* about 4 kohm when on at 0.75 V, a twelfth of the band resistor; the PMOS half adds little at these levels
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp a off b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Half-size dummies on the capacitor side take back the channel charge when the gate opens.
* Without them the fall of fast moved Iu by about 0.3 % for 100 ns.
xdn b off b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp b on b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* inverter
.subckt biasdac_inv in out vdd vss
* minimum size, it drives only switch gates
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt biasdac band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fast low pbias nbias vdd vss

* control
xinvlow low lowb vdd vss biasdac_inv
xinvfast fast fastb vdd vss biasdac_inv

* reference core
* The PTAT current over high_po rises about 12 % at ss, 125 C, where the ring's top codes are slowest,
* and holds at ff, -40 C. A V/R reference would fall with the high-R corner instead.
* W = 4, L = 1 runs the pair deep in weak inversion at 0.37 uA; the 8x pair puts 70 mV across 190 kohm.
xcore1 x x vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore2 y x tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xrref tail vss vss sky130_fd_pr__res_high_po w=0.35 l=190
* L = 2 for matching and a supply rejection set by the output resistance
xcore3 y y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore4 x y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* A 1/16 copy of the core current lifts sense to about 0.63 V; while sense is low, kick pulls y down.
xsense sense y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenseload sense sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickn kick sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two L = 8 pull-ups in series hold the inverter's standing current near 60 nA
xkickp1 kickp sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickp2 kick sense kickp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick y kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference diode
* 17 atoms at the core current set 22 nA an atom
xrefout nref y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref nref nref vdd vss biasdac_atom fingers=17

* band DAC
* Six atoms a band step, 2.1 uA of Iu. From band 8 up the knee adds 17 atoms a step, because the
* ring's frequency flattens with current there; band 7 to 8 is still a six-atom step.
xbase pband nref vdd vss biasdac_atom fingers=13
xband0 pband nref band0 vss biasdac_atom fingers=6
xband1 pband nref band1 vss biasdac_atom fingers=12
xband2 pband nref band2 vss biasdac_atom fingers=24
xband3 pband nref band3 vss biasdac_atom fingers=48
xknee0 pband nref band3 band0 vss biasdac_atom2 fingers=17
xknee1 pband nref band3 band1 vss biasdac_atom2 fingers=34
xknee2 pband nref band3 band2 vss biasdac_atom2 fingers=68

* fine DAC
* One atom a step, 47 nA of Iu, so 63 steps span 1.4 band steps. From band 8 up three more atoms a
* step keep the span above the larger band steps. The idle atoms keep the fine diode conducting.
* The fine atoms are steered, because the modulator switches them every reference cycle.
xfineidle pfine nref vdd vss biasdac_atom fingers=16
xfine0 pfine pdump nref ncas fine0 fine0b vss biasdac_steer fingers=1
xfine1 pfine pdump nref ncas fine1 fine1b vss biasdac_steer fingers=2
xfine2 pfine pdump nref ncas fine2 fine2b vss biasdac_steer fingers=4
xfine3 pfine pdump nref ncas fine3 fine3b vss biasdac_steer fingers=8
xfine4 pfine pdump nref ncas fine4 fine4b vss biasdac_steer fingers=16
xfine5 pfine pdump nref ncas fine5 fine5b vss biasdac_steer fingers=32
* the boost atoms switch only in bands 8 to 15, above the specified range, and are not steered
xboost0 pfine nref band3 fine0 vss biasdac_atom2 fingers=3
xboost1 pfine nref band3 fine1 vss biasdac_atom2 fingers=6
xboost2 pfine nref band3 fine2 vss biasdac_atom2 fingers=12
xboost3 pfine nref band3 fine3 vss biasdac_atom2 fingers=24
xboost4 pfine nref band3 fine4 vss biasdac_atom2 fingers=48
xboost5 pfine nref band3 fine5 vss biasdac_atom2 fingers=96

* fine code inverters
xinvfine0 fine0 fine0b vdd vss biasdac_inv
xinvfine1 fine1 fine1b vdd vss biasdac_inv
xinvfine2 fine2 fine2b vdd vss biasdac_inv
xinvfine3 fine3 fine3b vdd vss biasdac_inv
xinvfine4 fine4 fine4b vdd vss biasdac_inv
xinvfine5 fine5 fine5b vdd vss biasdac_inv

* dump diode
* the fine diode's size, so the switched nodes sit near pfine
xpdump pdump pdump vdd biasdac_dacfinger fingers=15

* cascode bias
* a copy of the core current into a long diode sets ncas near 0.72 V at tt, which leaves the
* atoms' drains near 0.17 V, above their saturation voltage
xcasref ncas y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DAC diodes
xpband pband pband vdd biasdac_dacfinger fingers=4
xpfine pfine pfine vdd biasdac_dacfinger fingers=15

* band filter
* 50 kohm and 0.46 pF with the diode's own resistance: a pole of 0.6 to 3.1 MHz, higher with the band code
xrband pband pbandf vss sky130_fd_pr__res_xhigh_po w=0.69 l=16
xcband pbandf vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xtgband pband pbandf fast fastb vdd vss biasdac_tgate

* fine filter
* 250 kohm and 0.59 pF: a pole of 0.55 to 1.1 MHz over the corners, under 2 MHz with low R and C at ff
xrfine pfine pfinef vss sky130_fd_pr__res_xhigh_po w=0.69 l=80
xcfine pfinef vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xtgfine pfine pfinef fast fastb vdd vss biasdac_tgate

* sum
* Band gain 1 and fine gain 2/15 into a diode that carries Iu/16. Nothing on the filter capacitors
* or on sum is switched by low, so neither moves in standby.
xtband sum pbandf vdd biasdac_dacfinger fingers=4
xtfine sum pfinef vdd biasdac_dacfinger fingers=2
xsum sum sum vdd vss biasdac_sink fingers=1

* mirror node
* Eight fingers at Iu/16 each; low leaves one sink and one diode finger, so mir holds its voltage.
xmsinkon mir sum vdd vss biasdac_sink fingers=1
xmsinklow mir sum lowb vss biasdac_sink fingers=7
xmiron mir mir vss vdd biasdac_source fingers=1
xmirlow mir mir low vdd biasdac_source fingers=7

* nbias output
* 32 fingers give 2*Iu; in standby only the half-size keep finger stays on
xnkeep nbias mir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsource nbias mir low vdd biasdac_source fingers=31
* Two units of the ring's starving NMOS (W = 1, L = 0.5) carry 2*Iu, which halves the slip from
* the ring's start-up kick against a single unit (tables/nfet_l0p5.csv: 0.93 V at 21 uA).
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* pbias node
* Eight fingers from mir into an eight-finger sink diode; low leaves one of each, so pn holds.
xqsourceon pn mir vss vdd biasdac_source fingers=1
xqsourcelow pn mir low vdd biasdac_source fingers=7
xpnon pn pn vdd vss biasdac_sink fingers=1
xpnlow pn pn lowb vss biasdac_sink fingers=7

* pbias output
* 32 sinks give 2*Iu; in standby only the half-size keep finger stays on
xpkeep pbias pn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsink pbias pn lowb vss biasdac_sink fingers=31
* two units of the ring's starving PMOS (W = 6, L = 0.5) carry 2*Iu (tables/pfet_l0p5.csv: 3.4 uA/um
* lies between the 1.125 and 1.200 V rows)
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2

* wire loads
* estimated from run lengths on met1 at about 0.1 fF/um: nref crosses the atom array (120 um),
* the DAC and filter nets 40 um, the mirror nets 30 um, the control nets 40 and 30 um
cwnref nref vss 12f
cwpband pband vss 4f
cwpfine pfine vss 4f
cwpbandf pbandf vss 4f
cwpfinef pfinef vss 4f
cwpdump pdump vss 4f
cwncas ncas vss 4f
cwsum sum vss 4f
cwmir mir vss 3f
cwpn pn vss 3f
cwlowb lowb vss 4f
cwfastb fastb vss 3f
.ends
