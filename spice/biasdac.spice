* bias DAC

* current atom and its switch
.subckt biasdac_atom out gate enable vss fingers=1
* W/L = 1/16 puts the 21 nA atom at the edge of weak inversion; L = 8 for matching and output resistance;
* a minimum switch drops microvolts at 21 nA
xswitch out enable mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xatom mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={fingers}
.ends

* slow switch driver
.subckt biasdac_slow_inv in out vdd vss
* L = 4 stretches the switch gate's edges, so the channel charge of a switch leaves and returns
* through out rather than the small node under it. With L = 2 the modulator's sequence at word 15.71
* read +0.28 codes of mean error, with L = 4 +0.02, and with minimum inverters +0.73 (dither bench,
* ff, band 9).
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* steered fine unit
* The cascode holds the unit's drain, and the two switches above it steer the current into out or
* dump. The node between them always has one switch on into a diode node, so no node floats while a
* bit is off. With the switches under the cascodes, an idle bit's cascode sources floated up and the
* bit's first use took that charge from out: at ff, band 9, word 32.71, code 31 after 38 cycles
* left pfinef 0.51 codes high, decaying with the filter. Here the same visit reads 0.22 codes for
* about two cycles (dither bench). A mean error is left where many bits toggle away from code 32:
* -0.49 codes at ff, band 9, word 47.71, and +0.52 at tt, word 15.71. The node between the switches
* moves by the difference of pfine and pdump at each toggle, which has the same sign, but that cause
* has not been tested.
.subckt biasdac_steer out dump gate cascode enable enable_bar vdd vss fingers=1
* W/L = 1/4 keeps 5 to 450 nA a unit in weak to moderate inversion with the area of an atom
xunit mid gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={fingers}
* short cascodes, so the shared node above them carries little charge
xcascode top cascode mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
* One minimum switch a side serves all of a bit's fingers, because each switch that toggles puts
* its channel charge on out or dump.
xswitch out gate_out top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump dump gate_dump top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_out enable_bar gate_out vdd vss biasdac_slow_inv
xdriver_dump enable gate_dump vdd vss biasdac_slow_inv
.ends

* current atom behind two switches
.subckt biasdac_atom2 out gate enable1 enable2 vss fingers=1
xswitch1 out enable1 mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xswitch2 mid1 enable2 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xatom mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={fingers}
.ends

* current atom behind three switches
.subckt biasdac_atom3 out gate enable1 enable2 enable3 vss fingers=1
xswitch1 out enable1 mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xswitch2 mid1 enable2 mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xswitch3 mid2 enable3 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xatom mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={fingers}
.ends

* current atom behind four switches
.subckt biasdac_atom4 out gate enable1 enable2 enable3 enable4 vss fingers=1
xswitch1 out enable1 mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xswitch2 mid1 enable2 mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xswitch3 mid2 enable3 mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
xswitch4 mid3 enable4 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={fingers}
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
* W = 2, twice the first loop's finger, because Iu reaches about 140 uA at ss, band 15, fine 63,
* and pbias falls toward 0.3 V there; L = 0.5 keeps the load on the shared gates small
xswitch out enable mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={fingers}
xunit mid gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={fingers}
.ends

* long sink finger and its switch
.subckt biasdac_long_sink out gate enable vss fingers=1
* W/L = 1 at L = 2 gives four times the sink finger's area at the same current a finger, for flicker
* noise. A W = 2, L = 8 finger cut the noise further, but its channel charge, released into sum when
* low falls, left the rails 67 fine LSB off 40 ns after a wake, against 0.3 LSB with the sink finger
* and 0.2 LSB with this one (tt, band 11, ring stopped).
xswitch out enable mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={fingers}
xunit mid gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={fingers}
.ends

* source finger and its switch
.subckt biasdac_source out gate enable vdd fingers=1
* W = 4, twice the first loop's finger, so that nbias can rise to 1.5 V at ss, band 15, fine 63,
* where the ring's starving devices are nearly fully on
xunit mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={fingers}
xswitch out enable mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={fingers}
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
* 18 atoms at the core current set 21 nA an atom
xrefout nref y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref nref nref vdd vss biasdac_atom fingers=18

* reference diode fill
* nref carries about 40 pF of ladder gates, which the core current alone charged to within 2 mV
* 35 to 42 us after the start of a 1 us supply ramp. fill is coupled high by the supply's rise and
* opens a pull-up on nref until eight atoms at nref discharge it, within about 25 mV of the diode's
* level. fill then rests at vss and fillb at vdd, so nothing conducts until the next power-up.
* 50 fF holds fill at 0.93 of the supply through a 1 us and a 100 us ramp
xfillcap fill vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* the diode's own atom, so the trip tracks nref over the corners
xfillsense fill nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
* minimum size, it drives one gate
xfillinvn fillb fill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfillinvp fillb fill vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 2 limits the pull-up to 4 uA at ss and 8 uA at ff, so nref overshoots by 40 mV at most
* (ff, band 15)
xfillup nref fillb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band ladder
* Each band is about 8.3 % of f above the one below at ss, 125 C, from 365 MHz at band 0, fine 0
* to 1.32 GHz at band 15, fine 63, on the core's loads. The ring's f(I) flattens from f ~ I^0.63 at
* the bottom to about I^0.15 at the top (ring bench and a swept-current run at ss), so the current
* steps grow from 13 % a band to 67 %, and no fixed ratio or binary DAC gives both ends. The current
* is any function of the four bits written as a sum of products: one atom group for each subset of
* the bits, switched by all of its bits in series, of as many atoms as that subset's coefficient.
* 44 atoms at band 0 keep the rounding of the small groups within 1 % of every band's current.
* The four-bit group is 36 atoms below the ladder's value: the fine path compresses at band 14,
* fine 63, and the full group left band 14 to 15 with 7.6 % overlap at tt and 11.9 % at ss.
xband_base pband nref vdd vss biasdac_atom fingers=44
xband_0 pband nref band0 vss biasdac_atom fingers=6
xband_1 pband nref band1 vss biasdac_atom fingers=13
xband_2 pband nref band2 vss biasdac_atom fingers=29
xband_3 pband nref band3 vss biasdac_atom fingers=81
xband_01 pband nref band0 band1 vss biasdac_atom2 fingers=2
xband_02 pband nref band0 band2 vss biasdac_atom2 fingers=4
xband_12 pband nref band1 band2 vss biasdac_atom2 fingers=9
xband_03 pband nref band0 band3 vss biasdac_atom2 fingers=16
xband_13 pband nref band1 band3 vss biasdac_atom2 fingers=32
xband_23 pband nref band2 band3 vss biasdac_atom2 fingers=102
xband_012 pband nref band0 band1 band2 vss biasdac_atom3 fingers=2
xband_013 pband nref band0 band1 band3 vss biasdac_atom3 fingers=15
xband_023 pband nref band0 band2 band3 vss biasdac_atom3 fingers=18
xband_123 pband nref band1 band2 band3 vss biasdac_atom3 fingers=80
xband_0123 pband nref band0 band1 band2 band3 vss biasdac_atom4 fingers=93

* fine reference ladder
* The fine unit is a share of its band's current, set band by band in a second ladder of the same
* form, so that 63 units span 1.25 of that band's steps in current. The span and the band step
* then flatten together on the ring's f(I), which keeps every overlap near 20 % of the fine span
* at every corner and the fine LSB near 0.16 % of f at ss and 0.18 % at tt.
xfref_base pfref nref vdd vss biasdac_atom fingers=8
xfref_0 pfref nref band0 vss biasdac_atom fingers=1
xfref_1 pfref nref band1 vss biasdac_atom fingers=2
xfref_2 pfref nref band2 vss biasdac_atom fingers=6
xfref_3 pfref nref band3 vss biasdac_atom fingers=22
xfref_02 pfref nref band0 band2 vss biasdac_atom2 fingers=2
xfref_12 pfref nref band1 band2 vss biasdac_atom2 fingers=4
xfref_03 pfref nref band0 band3 vss biasdac_atom2 fingers=5
xfref_13 pfref nref band1 band3 vss biasdac_atom2 fingers=22
xfref_23 pfref nref band2 band3 vss biasdac_atom2 fingers=48
xfref_012 pfref nref band0 band1 band2 vss biasdac_atom3 fingers=1
xfref_013 pfref nref band0 band1 band3 vss biasdac_atom3 fingers=8
xfref_023 pfref nref band0 band2 band3 vss biasdac_atom3 fingers=76
xfref_123 pfref nref band1 band2 band3 vss biasdac_atom3 fingers=195
xfref_0123 pfref nref band0 band1 band2 band3 vss biasdac_atom4 fingers=234

* fine reference mirror
* 8 fingers carry up to 16 uA at band 15; the copy into the unit diode is 1:1
xpfref pfref pfref vdd biasdac_dacfinger fingers=8
xfrefout ncas pfref vdd biasdac_dacfinger fingers=8
* A cascode diode stacked on the unit diode sets ncas one cascode gate-source voltage above nfref
* at the unit's own current, so the units' drains sit at the diode's voltage at every band and
* the cascodes stay saturated from 5 nA to 450 nA a unit.
xncas ncas ncas nfref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xnfref nfref nfref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32

* fine DAC
* A unit is 1/32 of the fine reference, 5.2 nA at band 0 and tt, 7.6 nA at band 3. The idle units keep the fine diode
* conducting at code 0, and as many on the dump diode keep the two near one voltage.
xfineidle pfine pfine nfref ncas vdd vss vdd vss biasdac_steer fingers=16
xdumpidle pdump pdump nfref ncas vdd vss vdd vss biasdac_steer fingers=16
xfine0 pfine pdump nfref ncas fine0 fine0b vdd vss biasdac_steer fingers=1
xfine1 pfine pdump nfref ncas fine1 fine1b vdd vss biasdac_steer fingers=2
xfine2 pfine pdump nfref ncas fine2 fine2b vdd vss biasdac_steer fingers=4
xfine3 pfine pdump nfref ncas fine3 fine3b vdd vss biasdac_steer fingers=8
xfine4 pfine pdump nfref ncas fine4 fine4b vdd vss biasdac_steer fingers=16
xfine5 pfine pdump nfref ncas fine5 fine5b vdd vss biasdac_steer fingers=32

* fine code inverters
xinvfine0 fine0 fine0b vdd vss biasdac_inv
xinvfine1 fine1 fine1b vdd vss biasdac_inv
xinvfine2 fine2 fine2b vdd vss biasdac_inv
xinvfine3 fine3 fine3b vdd vss biasdac_inv
xinvfine4 fine4 fine4b vdd vss biasdac_inv
xinvfine5 fine5 fine5b vdd vss biasdac_inv

* dump diode
* the fine diode's size, so the dump side sits near pfine
xpdump pdump pdump vdd biasdac_dacfinger fingers=32

* DAC diodes
* up to 1.2 uA a finger: 12 band fingers carry up to 14 uA, 32 fine fingers up to 35 uA at band 15
* (0.6 uA at band 3)
xpband pband pband vdd biasdac_dacfinger fingers=12
xpfine pfine pfine vdd biasdac_dacfinger fingers=32

* band filter
* 200 kohm and 0.13 pF beside the gates of the 24 band copies: a pole of 1.0 to 1.6 MHz over the
* corners and codes
xrband pband pbandf vss sky130_fd_pr__res_xhigh_po w=0.69 l=64
xcband pbandf vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xtgband pband pbandf fast fastb vdd vss biasdac_tgate

* fine filter
* 250 kohm and 0.20 pF beside the gates of the 32 fine copies: a pole of 0.60 to 1.25 MHz over the
* corners and codes, under 2 MHz with low R and C at ff
xrfine pfine pfinef vss sky130_fd_pr__res_xhigh_po w=0.69 l=80
xcfine pfinef vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xtgfine pfine pfinef fast fastb vdd vss biasdac_tgate

* sum
* Band gain 2 and fine gain 1 into a diode that carries Iu/2. Nothing on the filter capacitors
* or on sum is switched by low, so neither moves in standby.
* One short finger at Iu/16 gave 72 % of the rail noise at 100 kHz in the noise budget at tt, so the
* sum runs at eight times the current in longer fingers. It stays on in standby, where it adds about
* 9 uA at tt, band 11.
xtband sum pbandf vdd biasdac_dacfinger fingers=24
xtfine sum pfinef vdd biasdac_dacfinger fingers=32
xsum sum sum vdd vss biasdac_long_sink fingers=8

* mirror node
* Sixteen fingers at Iu/16 each carry Iu; low leaves one sink and one diode finger, so mir holds its voltage.
xmsinkon mir sum vdd vss biasdac_long_sink fingers=1
xmsinklow mir sum lowb vss biasdac_long_sink fingers=15
xmiron mir mir vss vdd biasdac_source fingers=1
xmirlow mir mir low vdd biasdac_source fingers=15

* nbias output
* 95 fingers give 6*Iu; in standby only the half-size keep finger stays on
xnkeep nbias mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsource nbias mir low vdd biasdac_source fingers=94
* Six units of the ring's starving NMOS (W = 1, L = 0.5) carry 6*Iu at the ring's current density
* (tables/nfet_l0p5.csv: 0.93 V at 21 uA). With two, their flicker noise was the largest share of
* the rail noise left at 100 kHz (29 % in the noise budget at tt, sum at Iu/4).
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

* pbias node
* Sixteen fingers from mir into a sixteen-finger sink diode; low leaves one of each, so pn holds.
xqsourceon pn mir vss vdd biasdac_source fingers=1
xqsourcelow pn mir low vdd biasdac_source fingers=15
xpnon pn pn vdd vss biasdac_sink fingers=1
xpnlow pn pn lowb vss biasdac_sink fingers=15

* pbias output
* 95 sinks give 6*Iu; in standby only the half-size keep finger stays on
xpkeep pbias pn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsink pbias pn lowb vss biasdac_sink fingers=94
* six units of the ring's starving PMOS (W = 6, L = 0.5) carry 6*Iu, as on nbias (tables/pfet_l0p5.csv:
* 3.4 uA/um lies between the 1.125 and 1.200 V rows)
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6

* wire loads
* estimated from run lengths on met1 at about 0.1 fF/um: nref crosses both ladders (300 um),
* the band bits run 150 um along them, the DAC and filter nets 40 um, the mirror nets 30 um, the
* control nets 40 and 30 um
cwnref nref vss 30f
cwband0 band0 vss 15f
cwband1 band1 vss 15f
cwband2 band2 vss 15f
cwband3 band3 vss 15f
cwpfref pfref vss 4f
cwnfref nfref vss 4f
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
