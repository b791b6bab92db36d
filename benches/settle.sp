* kemslewmod settle: first integrator, steps of +0.2, +0.4, -0.6 and +0.6 V differential, each in a stretched p2
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param period = {slow > 0.5 ? 200n : 25n}
.param half = {period / 2}
.param stretch = {half + 40n}
.param vcm = {vdd / 2}
.param ramp = 20n
.param release = {7.75 * period}
.param step0 = {9 * period}
.param step1 = {step0 + stretch + half}
.param step2 = {step1 + stretch + half}
.param step3 = {step2 + stretch + half}
.param tend = {step3 + stretch + half + 2n}

* supply, bias reference and every level ramp together
* A full-supply operating point of this deck does not always converge at ss_cold, while
* the ramp starts from the trivial one with every node at 0 V.
VVDD vdd 0 pwl(0 0 {ramp} {vdd})
IREF vdd iref pwl(0 0 {ramp} 10u)
RREF vdd iref 10meg

* references through 50 ohm
VRP refp 0 pwl(0 0 {ramp} {vcm + 0.3})
RRP refp vrefp 50
VRN refn 0 pwl(0 0 {ramp} {vcm - 0.3})
RRN refn vrefn 50
VCM cmo 0 pwl(0 0 {ramp} {vcm})
RCM cmo vcm 50
VCI cmi 0 pwl(0 0 {ramp} {vcm - 0.3})
RCI cmi vcmi 50

* input through 100 ohm a side
* The reset cycles sample +0.1 V and -0.1 V a side, where both devices of an input
* transmission gate are weakest at low supply, once after each decision. Then zero for the
* -0.3 V start, and before each measured step the input that gives it with its decision.
* Each change is made 0.3 ns into p1, before P1D closes, so no change lands in a window.
VIP inp 0 pwl(0 0 {ramp} {vcm} {3.1 * period} {vcm} {3.1 * period + 1n} {vcm + 0.1}
+ {5.1 * period} {vcm + 0.1} {5.1 * period + 1n} {vcm - 0.1}
+ {7.1 * period} {vcm - 0.1} {7.1 * period + 1n} {vcm}
+ {8.1 * period} {vcm} {8.1 * period + 1n} {vcm - 0.1}
+ {step0 + stretch + 0.3n} {vcm - 0.1} {step0 + stretch + 1.3n} {vcm + 0.1}
+ {step1 + stretch + 0.3n} {vcm + 0.1} {step1 + stretch + 1.3n} {vcm - 0.3}
+ {step2 + stretch + 0.3n} {vcm - 0.3} {step2 + stretch + 1.3n} {vcm + 0.3})
RIP inp vinp 100
VIN inn 0 pwl(0 0 {ramp} {vcm} {3.1 * period} {vcm} {3.1 * period + 1n} {vcm - 0.1}
+ {5.1 * period} {vcm - 0.1} {5.1 * period + 1n} {vcm + 0.1}
+ {7.1 * period} {vcm + 0.1} {7.1 * period + 1n} {vcm}
+ {8.1 * period} {vcm} {8.1 * period + 1n} {vcm + 0.1}
+ {step0 + stretch + 0.3n} {vcm + 0.1} {step0 + stretch + 1.3n} {vcm - 0.1}
+ {step1 + stretch + 0.3n} {vcm - 0.1} {step1 + stretch + 1.3n} {vcm + 0.3}
+ {step2 + stretch + 0.3n} {vcm + 0.3} {step2 + stretch + 1.3n} {vcm - 0.3})
RIN inn vinn 100

* clock through 50 ohm, CLK high is p1, scaled with the supply during the ramp
* Reset cycles, one p2 with D = 1 to -0.3 V, then four stretched p2 phases for the steps,
* each followed by a normal p1, and the last p1 for the recovery.
VCK ck 0 pwl(0 0
+ {0.5 * period} 0 {0.5 * period + 100p} {vdd} {1.0 * period} {vdd} {1.0 * period + 100p} 0
+ {1.5 * period} 0 {1.5 * period + 100p} {vdd} {2.0 * period} {vdd} {2.0 * period + 100p} 0
+ {2.5 * period} 0 {2.5 * period + 100p} {vdd} {3.0 * period} {vdd} {3.0 * period + 100p} 0
+ {3.5 * period} 0 {3.5 * period + 100p} {vdd} {4.0 * period} {vdd} {4.0 * period + 100p} 0
+ {4.5 * period} 0 {4.5 * period + 100p} {vdd} {5.0 * period} {vdd} {5.0 * period + 100p} 0
+ {5.5 * period} 0 {5.5 * period + 100p} {vdd} {6.0 * period} {vdd} {6.0 * period + 100p} 0
+ {6.5 * period} 0 {6.5 * period + 100p} {vdd} {7.0 * period} {vdd} {7.0 * period + 100p} 0
+ {7.5 * period} 0 {7.5 * period + 100p} {vdd} {8.0 * period} {vdd} {8.0 * period + 100p} 0
+ {8.5 * period} 0 {8.5 * period + 100p} {vdd} {step0} {vdd} {step0 + 100p} 0
+ {step0 + stretch} 0 {step0 + stretch + 100p} {vdd} {step1} {vdd} {step1 + 100p} 0
+ {step1 + stretch} 0 {step1 + stretch + 100p} {vdd} {step2} {vdd} {step2 + 100p} 0
+ {step2 + stretch} 0 {step2 + stretch + 100p} {vdd} {step3} {vdd} {step3 + 100p} 0
+ {step3 + stretch} 0 {step3 + stretch + 100p} {vdd} {step3 + stretch + half} {vdd}
+ {step3 + stretch + half + 100p} 0)
BCK cks 0 v = v(ck) * v(vdd) / vdd
RCK cks clk 50

* comparator decision, changed 1 ns into p1
* D = 0 in cycles 5 and 6 gives the input samples the other reference before them.
* D = 1 for the -0.3 V start and the -0.6 V step, D = 0 for the three rising steps.
VD dsrc 0 pwl(0 0 {ramp} {vdd} {4.5 * period + 1n} {vdd} {4.5 * period + 1.1n} 0
+ {6.5 * period + 1n} 0 {6.5 * period + 1.1n} {vdd}
+ {8.5 * period + 1n} {vdd} {8.5 * period + 1.1n} 0
+ {step1 + stretch + 1n} 0 {step1 + stretch + 1.1n} {vdd}
+ {step2 + stretch + 1n} {vdd} {step2 + stretch + 1.1n} 0)
RD dsrc d 1k

* static pins through 1 kohm
VSL sl 0 pwl(0 0 {ramp} {slow * vdd})
RSL sl slow 1k
VSE se 0 pwl(0 0 {ramp} {sre * vdd})
RSE se sre_en 1k
VRS rs 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 100p} 0)
RRS rs rst 1k

xbias vdd 0 iref slow ib1 ibs ib2 bias
xclock vdd 0 clk d rst p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb pc rs rsb clkgen
* int1's own supply, for the energy of a transfer
VDD1 vdd vdd1 dc 0
xint1 vdd1 0 vinp vinn vrefp vrefn vcm vcmi ib1 ibs sre_en p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o1p o1n int1

* next stage, with the comparator on int2
xint2 vdd 0 o1p o1n vinp vinn vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o2p o2n int2
xcomp vdd 0 o2p o2n pc q qb comp
CQ q 0 5f
CQB qb 0 5f

* window of the last step for the deck's own cross-check
VTF tfall 0 {step3}
VTE tlast 0 {step3 + stretch - 1n}

.save v(tfall) v(tlast) v(clk) v(p1) v(p1d) v(p2) v(p2d) v(dp) v(dn) v(o1p) v(o1n) v(vcmi) v(vinp) v(vinn) v(xint1.tp) v(xint1.bp) v(xint1.tn) v(xint1.bn)
.save v.xint1.vsrp#branch v.xint1.vsrn#branch v.xint1.vskp#branch v.xint1.vskn#branch vdd1#branch
.tran 0.1n {tend} 0 {period / 100}
.control
set wr_singlescale
set wr_vecnames
run
let od = v(o1p) - v(o1n)
let cm = (v(o1p) + v(o1n)) / 2
let isrc = v.xint1.vsrp#branch + v.xint1.vsrn#branch
let isnk = v.xint1.vskp#branch + v.xint1.vskn#branch
let sp_err = (v(xint1.tp) - v(xint1.bp)) - (v(vcmi) - v(vinp))
let sn_err = (v(xint1.tn) - v(xint1.bn)) - (v(vcmi) - v(vinn))
let isup = vdd1#branch
wrdata settle.dat v(clk) od cm isrc isnk sp_err sn_err v(p1) v(p1d) v(p2) v(p2d) v(dp) v(dn) isup

* own cross-check of the last step's settling time
let tfall = v(tfall)[0]
let tlast = v(tlast)[0]
meas tran od_final find od at=$&tlast
let inwin = (time gt tfall) & (time lt tlast)
let bad = inwin * (abs(od - od_final) gt 0.6m)
let t_settle_ns_deck = (vecmax(bad * time) - tfall) * 1e9
echo "t_settle_ns_deck = $&t_settle_ns_deck"
echo "od_final_v = $&od_final"
.endc
.end
