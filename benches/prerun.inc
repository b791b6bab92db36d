* kemslewmod clocked pre-run of int1 and int2, shared by the gain, stab1 and model-parameter benches
* A deck that includes this file sets lci, rcm and rcm2, places int1's Ci paths and puts the
* include ahead of its own control section, which then finds the loops closed with the
* pre-run's voltages.

* clocked pre-run
.param period = {slow > 0.5 ? 200n : 25n}
.param half = {period / 2}
.param cycles = 8
.param ramp = 20n
.param hold = {slow > 0.5 ? 600n : 200n}
.param edge = 0.2n
.param nonoverlap = 0.6n
.param delay = 0.3n
.param tstop = {hold + cycles * period - 2 * edge}

* supply and bias
* Each source carries the held level as its DC value, which the op and the later analyses
* use, and a ramp from 0 V for the pre-run, whose first operating point is then the
* unpowered circuit.
VVDD vdd 0 dc {vdd} ac 0 pwl(0 0 {ramp} {vdd})
IREF vdd iref dc 10u pwl(0 0 {ramp} 10u)
RREF vdd iref 10meg
VSL sl 0 dc {slow * vdd} pwl(0 0 {ramp} {slow * vdd})
RSL sl slow 1k
RSE vdd sre_en 1k
xbias vdd 0 iref slow ib1 ibs ib2 bias

* references and common modes through 50 ohm
VRP refp 0 dc {vcm + 0.3} pwl(0 0 {ramp} {vcm + 0.3})
RRP refp vrefp 50
VRN refn 0 dc {vcm - 0.3} pwl(0 0 {ramp} {vcm - 0.3})
RRN refn vrefn 50
VCM cmo 0 dc {vcm} pwl(0 0 {ramp} {vcm})
RCM cmo vcm 50
VCI cmi 0 dc {vcmi} pwl(0 0 {ramp} {vcmi})
RCI cmi vcmi 50

* input at the common mode, 100 ohm a side
VIP inp 0 dc {vcm} pwl(0 0 {ramp} {vcm})
RIP inp vinp 100
VIN inn 0 dc {vcm} pwl(0 0 {ramp} {vcm})
RIN inn vinn 100

* phases as fractions of the supply, held in p2 with D high
* The pre-run holds p1 and p2 together until HOLD, while the bias settles, then clocks with
* D alternating as a zero input would. It ends in a p2 with D high. RST stays low unless a
* deck sets VCRS.
VC1 c1 0 dc 0 pulse(1 0 {hold + half} {edge} {edge} {half + nonoverlap - edge} {period})
VC1D c1d 0 dc 0 pulse(1 0 {hold + half + delay} {edge} {edge} {half + nonoverlap - edge} {period})
VC2 c2 c2h dc 1 pulse(0 1 {hold + half + nonoverlap} {edge} {edge} {half - nonoverlap - 2 * edge} {period})
VC2H c2h 0 dc 0 pwl(0 1 {hold} 1 {hold + edge} 0)
VC2D c2d 0 dc 1 pulse(0 1 {hold + half + nonoverlap + delay} {edge} {edge} {half - nonoverlap - 2 * edge} {period})
VCDP cdp 0 dc 1 pulse(0 1 {hold + period + half + nonoverlap + delay} {edge} {edge} {half - nonoverlap - 2 * edge} {2 * period})
VCDN cdn 0 dc 0 pulse(0 1 {hold + half + nonoverlap + delay} {edge} {edge} {half - nonoverlap - 2 * edge} {2 * period})
VCRS crs 0 dc 0
VCLP clamp 0 dc 0 pwl(0 0 {ramp} 1 {hold} 1 {hold + edge} 0)

* phase drivers through 1 kohm
BP1 sp1 0 v = v(vdd) * v(c1)
RP1 sp1 p1 1k
BP1B sp1b 0 v = v(vdd) * (1 - v(c1))
RP1B sp1b p1b 1k
BP1D sp1d 0 v = v(vdd) * v(c1d)
RP1D sp1d p1d 1k
BP1DB sp1db 0 v = v(vdd) * (1 - v(c1d))
RP1DB sp1db p1db 1k
BP2 sp2 0 v = v(vdd) * v(c2)
RP2 sp2 p2 1k
BP2B sp2b 0 v = v(vdd) * (1 - v(c2))
RP2B sp2b p2b 1k
BP2D sp2d 0 v = v(vdd) * v(c2d)
RP2D sp2d p2d 1k
BP2DB sp2db 0 v = v(vdd) * (1 - v(c2d))
RP2DB sp2db p2db 1k
BDP sdp 0 v = v(vdd) * v(cdp)
RDP sdp dp 1k
BDPB sdpb 0 v = v(vdd) * (1 - v(cdp))
RDPB sdpb dpb 1k
BDN sdn 0 v = v(vdd) * v(cdn)
RDN sdn dn 1k
BDNB sdnb 0 v = v(vdd) * (1 - v(cdn))
RDNB sdnb dnb 1k
BRS srs 0 v = v(vdd) * v(crs)
RRS srs rs 1k
BRSB srsb 0 v = v(vdd) * (1 - v(crs))
RRSB srsb rsb 1k

xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi ib1 ibs sre_en p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o1p o1n int1

* next stage as the load, comparator in reset
xint2 vdd 0 o1p o1n vinp vinn vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o2p o2n int2
RPC 0 pc 1k
xcomp vdd 0 o2p o2n pc q qb comp

* DC closure of int1
* Each Ci is bridged by an inductor in series with the voltage that the clocked circuit keeps
* on it, so the OTA sits in unity DC feedback at its clocked operating point. Resistors cannot
* close these loops: the virtual grounds leak about 0.1 nA at 27 C (input-pair gates and
* switch junctions), a volt across 10 Gohm. The inductors are 6 Gohm at 1 kHz for 1 MH and
* rise with frequency, far above the 1 pF of Ci. The CMFB sense capacitors hold their clocked
* voltage against the output average, which two resistors form. The pre-run opens the series
* resistors and shortens the inductors to 1 nH, because with 1 MH inductors in the circuit
* ngspice stopped there with a time step too small.
* The Ci paths (LHP, RHP and VHP from O1P to GP, LHN, RHN and VHN from O1N to GN) are placed
* by each deck, because only the gain bench adds its output level to them.
RKP o1p km {rcm} noisy=0
RKN o1n km {rcm} noisy=0
VKM km xint1.cmc dc 0 pwl(0 0)

* DC closure of int2, the same way
LHP2 o2p lp2 {lci}
RHP2 lp2 hp2 1
VHP2 hp2 xint2.vgp dc 0 pwl(0 0)
LHN2 o2n ln2 {lci}
RHN2 ln2 hn2 1
VHN2 hn2 xint2.vgn dc 0 pwl(0 0)
LFS2 xint2.bfp lf2 {lci}
RFS2 lf2 vcm 1
RKP2 o2p km2 {rcm2} noisy=0
RKN2 o2n km2 {rcm2} noisy=0
VKM2 km2 xint2.xamp.cmd dc 0 pwl(0 0)

* output clamps of the pre-run's hold
* With both phases on, only the refresh switches hold the OTA outputs, and the output common
* mode sat 90 mV high at ss_cold. The clamps hold it to VCM, so the sense capacitors start
* at VCM - VBC and Ci at VCM - VCMI. int1 starts at -0.15 V differential and then swings
* about zero. The clamps carry no current after the hold, nor in the op.
BKP o1p cmo i = v(clamp) * (v(o1p) - v(cmo) + 0.075) / 100
BKN o1n cmo i = v(clamp) * (v(o1n) - v(cmo) - 0.075) / 100
BKP2 o2p cmo i = v(clamp) * (v(o2p) - v(cmo)) / 100
BKN2 o2n cmo i = v(clamp) * (v(o2n) - v(cmo)) / 100

* the pre-run ends in its last p2, and the same point two cycles earlier checks its settling
VTE tearly 0 {tstop - 2 * period}
.tran 0.1n {tstop} 0 {period / 10}

.control
* pre-run with every closure path open
let lclose = @lhp[inductance]
let rclose = @rkp[resistance]
let rclose2 = @rkp2[resistance]
foreach path lhp lhn lhp2 lhn2 lfs2
  alter $path = 1n
end
foreach path rhp rhn rhp2 rhn2 rfs2 rkp rkn rkp2 rkn2
  alter $path = 1e15
end

* A reltol of 1e-3 and a trtol of 14 cut the pre-run's time by about half. Each moved its
* voltages by less than 1 mV. The comparator stays in reset here, so no step meets the
* regeneration for which the dc deck keeps trtol at 7.
option reltol=1e-3 trtol=14
run

* common-mode voltages on the sense capacitors and Ci at the end of the last p2
let last = length(time) - 1
let ocm1 = (v(o1p)[last] + v(o1n)[last]) / 2
let sense = ocm1 - v(xint1.cmc)[last]
let ci = ocm1 - (v(xint1.gp)[last] + v(xint1.gn)[last]) / 2
let ocm2 = (v(o2p)[last] + v(o2n)[last]) / 2
let sense2 = ocm2 - v(xint2.xamp.cmd)[last]
let ci2 = ocm2 - (v(xint2.vgp)[last] + v(xint2.vgn)[last]) / 2
let prerun_ocm = ocm1 - v(vcm)[last]

* settling check, the sense voltage two cycles earlier
let tearly = v(tearly)[0]
meas tran early_op find v(o1p) at=$&tearly
meas tran early_on find v(o1n) at=$&tearly
meas tran early_cmc find v(xint1.cmc) at=$&tearly
let prerun_drift = sense - (early_op + early_on) / 2 + early_cmc

* kept as strings, which outlive the pre-run's plot
set p2_closure = ( "$&sense" "$&ci" "$&sense2" "$&ci2" )
set prerun = ( "$&prerun_ocm" "$&prerun_drift" )

* close the loops again
foreach path lhp lhn lhp2 lhn2 lfs2
  alter $path = $&lclose
end
foreach path rhp rhn rhp2 rhn2 rfs2
  alter $path = 1
end
alter rkp = $&rclose
alter rkn = $&rclose
alter rkp2 = $&rclose2
alter rkn2 = $&rclose2
option reltol=1e-4
alter vkm dc = $&sense
alter vhp dc = $&ci
alter vhn dc = $&ci
alter vkm2 dc = $&sense2
alter vhp2 dc = $&ci2
alter vhn2 dc = $&ci2
.endc
