* kemslewmod model parameters: both integrators in DC closure after a clocked pre-run, gain against output level, offset and noise
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}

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
* Each source carries the held level as its DC value, which the op and the sweep use, and
* a ramp from 0 V for the pre-run, whose first operating point is then the unpowered circuit.
VVDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF vdd iref dc 10u pwl(0 0 {ramp} 10u)
RREF vdd iref 10meg
VSL sl 0 dc {slow * vdd} pwl(0 0 {ramp} {slow * vdd})
RSL sl slow 1k
VSE se 0 dc {vdd} pwl(0 0 {ramp} {vdd})
RSE se sre_en 1k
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
VIP inp 0 dc {vcm} ac 1 pwl(0 0 {ramp} {vcm})
RIP inp vinp 100
VIN inn 0 dc {vcm} pwl(0 0 {ramp} {vcm})
RIN inn vinn 100

* phases as fractions of the supply, held in p2 with D high
* The pre-run holds p1 and p2 together until HOLD, while the bias settles, then clocks with
* D alternating as a zero input would. It ends in a p2 with D high. RST stays low.
VC1 c1 0 dc 0 pulse(1 0 {hold + half} {edge} {edge} {half + nonoverlap - edge} {period})
VC1D c1d 0 dc 0 pulse(1 0 {hold + half + delay} {edge} {edge} {half + nonoverlap - edge} {period})
VC2 c2 c2h dc 1 pulse(0 1 {hold + half + nonoverlap} {edge} {edge} {half - nonoverlap - 2 * edge} {period})
VC2H c2h 0 dc 0 pwl(0 1 {hold} 1 {hold + edge} 0)
VC2D c2d 0 dc 1 pulse(0 1 {hold + half + nonoverlap + delay} {edge} {edge} {half - nonoverlap - 2 * edge} {period})
VCDP cdp 0 dc 1 pulse(0 1 {hold + period + half + nonoverlap + delay} {edge} {edge} {half - nonoverlap - 2 * edge} {2 * period})
VCDN cdn 0 dc 0 pulse(0 1 {hold + half + nonoverlap + delay} {edge} {edge} {half - nonoverlap - 2 * edge} {2 * period})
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
RRS 0 rs 1k
RRSB vdd rsb 1k

xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi ib1 ibs sre_en p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o1p o1n int1

* next stage as the load, comparator in reset
xint2 vdd 0 o1p o1n vinp vinn vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o2p o2n int2
RPC 0 pc 1k
xcomp vdd 0 o2p o2n pc q qb comp

* output level set through the charge on Ci
* Each Ci is bridged by a DC path that holds the pre-run's common-mode Ci voltage plus half
* of VX, so the OTA sits in unity DC feedback and its differential output follows VX. An
* inductor makes the path, because the virtual grounds leak about 0.1 nA and any resistor
* would add its own drop. The pre-run opens the series resistors and shortens the inductors
* to 1 nH, because with 1 MH inductors in the circuit ngspice stopped there with a time step
* too small.
VX vx 0 0
LHP o1p lp 1e6
RHP lp hp 1
VHP hp hx dc 0 pwl(0 0)
EHP hx xint1.gp vx 0 0.5
LHN o1n ln 1e6
RHN ln hn 1
VHN hn nx dc 0 pwl(0 0)
EHN nx xint1.gn vx 0 -0.5

* CMFB sense capacitors hold the pre-run's voltage against the output average
* The resistors are opened for the pre-run, where they would drain the sense node.
RKP o1p km 100meg noisy=0
RKN o1n km 100meg noisy=0
VKM km xint1.cmc dc 0 pwl(0 0)

* DC closure of int2, from the same pre-run, its differential output following VX2
LHP2 o2p lp2 1e6
RHP2 lp2 hp2 1
VHP2 hp2 hx2 dc 0 pwl(0 0)
VX2 vx2 0 0
EHP2 hx2 xint2.vgp vx2 0 0.5
LHN2 o2n ln2 1e6
RHN2 ln2 hn2 1
VHN2 hn2 nx2 dc 0 pwl(0 0)
EHN2 nx2 xint2.vgn vx2 0 -0.5
LFS2 xint2.bfp lf2 1e6
RFS2 lf2 vcm 1
RKP2 o2p km2 1g noisy=0
RKN2 o2n km2 1g noisy=0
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
set num_threads=1
set wr_singlescale
set wr_vecnames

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

* A reltol of 1e-3 and a trtol of 14, as in the dc deck, cut the pre-run's time by about
* half. Each moved its voltages by less than 1 mV.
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
let prerun_ocm = (ocm1 - v(vcm)[last]) * 1e3
echo "prerun_ocm_mv = $&prerun_ocm"

* settling check, the sense voltage two cycles earlier
let tearly = v(tearly)[0]
meas tran early_op find v(o1p) at=$&tearly
meas tran early_on find v(o1n) at=$&tearly
meas tran early_cmc find v(xint1.cmc) at=$&tearly
let prerun_drift = (sense - (early_op + early_on) / 2 + early_cmc) * 1e3
echo "prerun_drift_mv = $&prerun_drift"
let settled = abs(prerun_drift) lt 1
set settled = "$&settled"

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

* operating point at zero differential output
op
let dev_ocm = (v(o1p) + v(o1n)) / 2 - v(vcm)
let dev_od = v(o1p) - v(o1n)
let dev_icm = (v(xint1.ainp) + v(xint1.ainn)) / 2 - v(vcmi)
print dev_ocm dev_od dev_icm
set vcmv = "$&v(vcm)"
let offgrid = (abs(dev_ocm) gt 0.02) + (abs(dev_od) gt 0.02) + (abs(dev_icm) gt 0.02)
set opoff = "$&offgrid"

* noise of each integrator in its transfer configuration, read at its differential output
* This deck leaves KLU off, because KLU breaks .noise.
noise v(o1p, o1n) vip dec 10 1k 100g
let int1_onoise = onoise_total
echo "int1_onoise_v = $&int1_onoise"
noise v(o2p, o2n) vip dec 10 1k 100g
let int2_onoise = onoise_total
echo "int2_onoise_v = $&int2_onoise"

* gain of each OTA against its output level
dc vx -1.3 1.3 5m
let od = v(o1p) - v(o1n)
let vid = v(xint1.ainp) - v(xint1.ainn)
let side = v(o1p) - $vcmv
wrdata gain1.dat od vid side
dc vx2 -1.3 1.3 5m
let od = v(o2p) - v(o2n)
let vid = v(xint2.ainp) - v(xint2.ainn)
let side = v(o2p) - $vcmv
wrdata gain2.dat od vid side
echo "prerun_settled = $settled"
echo "op_off = $opoff"
.endc
.end
