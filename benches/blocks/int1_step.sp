* kemslewmod model parameters: integrator steps in stretched p2 phases, p1 sampling errors and comparator decisions
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp
.options klu

* solver
* The model is compared with the whole-modulator dc deck, so this deck takes its reltol and
* trtol. Against a reltol of 1e-4, a reltol of 1e-3 with a trtol of 14 halved the run and
* moved the 0.6 V step's settling time by 0.2 ns at tt and 0.5 ns at ff_cold. With a trtol
* of 14 this deck stopped at ss_cold in the test comparator's regeneration, as the dc deck
* did. Gear integration stays, because with the dc deck's damped trapezoidal rule the test
* comparator took -30 uV for a positive input.
.options reltol=1e-3 trtol=7

.param vcm = {vdd / 2}
.param ramp = 20n

* clock, input, decision, reset and enable waveforms, written by kemslewmod.params
{{STIMULUS}}

* supply and bias reference ramp together from 0 V
VVDD vdd 0 pwl(0 0 {ramp} {vdd})
IREF vdd iref pwl(0 0 {ramp} 10u)
RREF vdd iref 10meg

* references and common modes through 50 ohm
VRP refp 0 pwl(0 0 {ramp} {vcm + 0.3})
RRP refp vrefp 50
VRN refn 0 pwl(0 0 {ramp} {vcm - 0.3})
RRN refn vrefn 50
VCM cmo 0 pwl(0 0 {ramp} {vcm})
RCM cmo vcm 50
VCI cmi 0 pwl(0 0 {ramp} {vcm - 0.3})
RCI cmi vcmi 50

* input through 100 ohm a side
RIP inp vinp 100
RIN inn vinn 100

* clock through 50 ohm, scaled with the supply during the ramp
BCK cks 0 v = v(ck) * v(vdd) / vdd
RCK cks clk 50
RD dsrc d 1k

* static pins through 1 kohm
VSL sl 0 pwl(0 0 {ramp} {slow * vdd})
RSL sl slow 1k
RSE se sre_en 1k
RRS rs rst 1k

xbias vdd 0 iref slow ib1 ibs ib2 bias
xclock vdd 0 clk d rst p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb pc rs rsb clkgen
xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi ib1 ibs sre_en p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o1p o1n int1
xint2 vdd 0 o1p o1n vinp vinn vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o2p o2n int2
xcomp vdd 0 o2p o2n pc q qb comp
CQ q 0 15f
CQB qb 0 15f

* second comparator on its own small inputs about VCM, changed in p2 while it precharges
BTP tp 0 v = v(vcm) + v(cin) / 2
BTN tn 0 v = v(vcm) - v(cin) / 2
xtest vdd 0 tp tn pc tq tqb comp
CTQ tq 0 15f
CTQB tqb 0 15f

.save v(clk) v(p1) v(p1d) v(p2) v(dp) v(dn) v(pc) v(tq) v(tqb) v(cin) v(o1p) v(o1n) v(o2p) v(o2n)
.save v(xtest.outp) v(xtest.outn)
.save v(xint1.ainp) v(xint1.ainn) v(vcmi) v(vinp) v(vinn)
.save v(xint1.tp) v(xint1.bp) v(xint1.tn) v(xint1.bn)
.save v.xint1.vsrp#branch v.xint1.vsrn#branch v.xint1.vskp#branch v.xint1.vskn#branch
.tran 0.1n {tend} 0 {period / 100}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let od = v(o1p) - v(o1n)
let od2 = v(o2p) - v(o2n)
let vid = v(xint1.ainp) - v(xint1.ainn)
let isrc = v.xint1.vsrp#branch + v.xint1.vsrn#branch
let isnk = v.xint1.vskp#branch + v.xint1.vskn#branch
let sp_err = (v(xint1.tp) - v(xint1.bp)) - (v(vcmi) - v(vinp))
let sn_err = (v(xint1.tn) - v(xint1.bn)) - (v(vcmi) - v(vinn))
let tdiff = v(xtest.outp) - v(xtest.outn)
wrdata step.dat v(clk) v(p1) v(p1d) v(p2) v(dp) v(dn) v(pc) v(tq) v(tqb) tdiff v(cin) od od2 vid isrc isnk sp_err sn_err
let points = length(time)
echo "points = $&points"
.endc
.end
