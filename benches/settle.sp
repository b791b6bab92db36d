* kemslewmod settle: first integrator, -0.3 V to +0.3 V differential step in a stretched p2
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param period = {slow > 0.5 ? 200n : 25n}
.param half = {period / 2}
.param stretch = {half + 40n}
.param vcm = {vdd / 2}
.param release = {7.75 * period}
.param tstep = {9 * period}
.param tend = {tstep + stretch + half + 2n}

* supply and bias reference
* The supply ramps up in the first 20 ns. A full-supply operating point of this deck does
* not always converge at ss_cold, while the ramp starts from a trivial one.
VVDD vdd 0 pwl(0 0 20n {vdd})
IREF vdd iref 10u
RREF vdd iref 10meg

* references through 50 ohm
VRP refp 0 {vcm + 0.3}
RRP refp vrefp 50
VRN refn 0 {vcm - 0.3}
RRN refn vrefn 50
VCM cmo 0 {vcm}
RCM cmo vcm 50
VCI cmi 0 {vcm - 0.3}
RCI cmi vcmi 50

* input through 100 ohm a side, changed in p2 only
* The reset cycles sample +0.1 V and -0.1 V a side, where both devices of an input
* transmission gate are weakest at low supply, once after each decision. Then zero for
* the -0.3 V step, then +FS for the settling step.
VIP inp 0 pwl(0 {vcm} {3.1 * period} {vcm} {3.1 * period + 1n} {vcm + 0.1}
+ {5.1 * period} {vcm + 0.1} {5.1 * period + 1n} {vcm - 0.1}
+ {7.1 * period} {vcm - 0.1} {7.1 * period + 1n} {vcm}
+ {8.1 * period} {vcm} {8.1 * period + 1n} {vcm + 0.3})
RIP inp vinp 100
VIN inn 0 pwl(0 {vcm} {3.1 * period} {vcm} {3.1 * period + 1n} {vcm - 0.1}
+ {5.1 * period} {vcm - 0.1} {5.1 * period + 1n} {vcm + 0.1}
+ {7.1 * period} {vcm + 0.1} {7.1 * period + 1n} {vcm}
+ {8.1 * period} {vcm} {8.1 * period + 1n} {vcm - 0.3})
RIN inn vinn 100

* clock through 50 ohm, CLK high is p1
* Reset cycles, one p2 with D = 1 to -0.3 V, then the p2 with D = 0 held low for the
* settling, and one more p1 for the recovery.
VCK ck 0 pwl(0 0
+ {0.5 * period} 0 {0.5 * period + 100p} {vdd} {1.0 * period} {vdd} {1.0 * period + 100p} 0
+ {1.5 * period} 0 {1.5 * period + 100p} {vdd} {2.0 * period} {vdd} {2.0 * period + 100p} 0
+ {2.5 * period} 0 {2.5 * period + 100p} {vdd} {3.0 * period} {vdd} {3.0 * period + 100p} 0
+ {3.5 * period} 0 {3.5 * period + 100p} {vdd} {4.0 * period} {vdd} {4.0 * period + 100p} 0
+ {4.5 * period} 0 {4.5 * period + 100p} {vdd} {5.0 * period} {vdd} {5.0 * period + 100p} 0
+ {5.5 * period} 0 {5.5 * period + 100p} {vdd} {6.0 * period} {vdd} {6.0 * period + 100p} 0
+ {6.5 * period} 0 {6.5 * period + 100p} {vdd} {7.0 * period} {vdd} {7.0 * period + 100p} 0
+ {7.5 * period} 0 {7.5 * period + 100p} {vdd} {8.0 * period} {vdd} {8.0 * period + 100p} 0
+ {8.5 * period} 0 {8.5 * period + 100p} {vdd} {tstep} {vdd} {tstep + 100p} 0
+ {tstep + stretch} 0 {tstep + stretch + 100p} {vdd} {tstep + stretch + half} {vdd}
+ {tstep + stretch + half + 100p} 0)
RCK ck clk 50

* comparator decision, changed 1 ns into p1
* D = 0 in cycles 5 and 6 gives the input samples the other reference before them.
* D = 1 for the -0.3 V step, then D = 0 for the settling step.
VD dsrc 0 pwl(0 {vdd} {4.5 * period + 1n} {vdd} {4.5 * period + 1.1n} 0
+ {6.5 * period + 1n} 0 {6.5 * period + 1.1n} {vdd}
+ {8.5 * period + 1n} {vdd} {8.5 * period + 1.1n} 0)
RD dsrc d 1k

* static pins through 1 kohm
VSL sl 0 {slow * vdd}
RSL sl slow 1k
VSE se 0 {sre * vdd}
RSE se sre_en 1k
VRS rs 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
RRS rs rst 1k

xbias vdd 0 iref slow ib1 ibs ib2 bias
xclock vdd 0 clk d rst p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb pc rs rsb clkgen
xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi ib1 ibs sre_en p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o1p o1n int1

* next stage, with the comparator on int2
xint2 vdd 0 o1p o1n vinp vinn vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o2p o2n int2
xcomp vdd 0 o2p o2n pc q qb comp
CQ q 0 5f
CQB qb 0 5f

* step timing for the control block
VTF tfall 0 {tstep}
VTE tlast 0 {tstep + stretch - 1n}

.save v(tfall) v(tlast) v(clk) v(o1p) v(o1n) v(p1) v(vcmi) v(vinp) v(vinn) v(xint1.tp) v(xint1.bp) v(xint1.tn) v(xint1.bn)
.save v.xint1.xota.vsrp#branch v.xint1.xota.vsrn#branch v.xint1.xota.vskp#branch v.xint1.xota.vskn#branch
.tran 0.1n {tend} 0 {period / 100}
.control
set wr_singlescale
set wr_vecnames
run
let od = v(o1p) - v(o1n)
let cm = (v(o1p) + v(o1n)) / 2
let isrc = v.xint1.xota.vsrp#branch + v.xint1.xota.vsrn#branch
let isnk = v.xint1.xota.vskp#branch + v.xint1.xota.vskn#branch
let sp_err = (v(xint1.tp) - v(xint1.bp)) - (v(vcmi) - v(vinp))
let sn_err = (v(xint1.tn) - v(xint1.bn)) - (v(vcmi) - v(vinn))
let p1 = v(p1)
wrdata settle.dat v(clk) od cm isrc isnk p1 sp_err sn_err

* own cross-check of the settling time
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
