* kemslewmod gain: first OTA DC gain in the integrating phase, swept over its output level
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}
.param period = {slow > 0.5 ? 200n : 25n}
.param half = {period / 2}
.param cycles = 24
.csparam period = {period}
.csparam cycles = {cycles}

* supply and bias
VVDD vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10meg
VSL sl 0 {slow * vdd}
RSL sl slow 1k
VSE se 0 {vdd}
RSE se sre_en 1k
xbias vdd 0 iref slow ib1 ibs ib2 bias

* references and common modes through 50 ohm
VRP refp 0 {vcm + 0.3}
RRP refp vrefp 50
VRN refn 0 {vcm - 0.3}
RRN refn vrefn 50
VCM cmo 0 {vcm}
RCM cmo vcm 50
VCI cmi 0 {vcmi}
RCI cmi vcmi 50

* input at the common mode, 100 ohm a side
VIP inp 0 {vcm}
RIP inp vinp 100
VIN inn 0 {vcm}
RIN inn vinn 100

* phases through 1 kohm
* The DC values hold p2 with D high for the AC runs. The pulses clock int1 for the run that
* finds its steady state, from p2 at t = 0, with 0.5 ns of non-overlap and the bottom-plate
* phases 0.5 ns late. D follows the pattern 1, 0, 0, 1, so the output steps down, back,
* up and back by 0.3 V.
VP1 sp1 0 dc 0 pulse(0 {vdd} {half - 0.6n} 100p 100p {half - 1n} {period})
RP1 sp1 p1 1k
VP1B sp1b 0 dc {vdd} pulse({vdd} 0 {half - 0.6n} 100p 100p {half - 1n} {period})
RP1B sp1b p1b 1k
VP1D sp1d 0 dc 0 pulse(0 {vdd} {half - 0.6n} 100p 100p {half - 0.5n} {period})
RP1D sp1d p1d 1k
VP1DB sp1db 0 dc {vdd} pulse({vdd} 0 {half - 0.6n} 100p 100p {half - 0.5n} {period})
RP1DB sp1db p1db 1k
VP2 sp2 0 dc {vdd} pulse({vdd} 0 {half - 1.5n} 100p 100p {half + 0.9n} {period})
RP2 sp2 p2 1k
VP2B sp2b 0 dc 0 pulse(0 {vdd} {half - 1.5n} 100p 100p {half + 0.9n} {period})
RP2B sp2b p2b 1k
VP2D sp2d 0 dc {vdd} pulse({vdd} 0 {half - 1n} 100p 100p {half + 0.4n} {period})
RP2D sp2d p2d 1k
VP2DB sp2db 0 dc 0 pulse(0 {vdd} {half - 1n} 100p 100p {half + 0.4n} {period})
RP2DB sp2db p2db 1k

* each DAC line is the sum of two pulses, one for each of its p2 phases in the pattern
VDP sdpa 0 dc {vdd} pulse({vdd} 0 {half - 1n} 100p 100p {half + 3 * period + 0.4n} {4 * period})
VDP3 sdp sdpa dc 0 pulse(0 {vdd} {3 * period - 0.5n} 100p 100p {half - 0.6n} {4 * period})
RDP sdp dp 1k
VDPB sdpba 0 dc 0 pulse(0 {vdd} {half - 1n} 100p 100p {half + 3 * period + 0.4n} {4 * period})
VDPB3 sdpb sdpba dc 0 pulse(0 {-vdd} {3 * period - 0.5n} 100p 100p {half - 0.6n} {4 * period})
RDPB sdpb dpb 1k
VDN sdna 0 dc 0 pulse(0 {vdd} {period - 0.5n} 100p 100p {half - 0.6n} {4 * period})
VDN2 sdn sdna dc 0 pulse(0 {vdd} {2 * period - 0.5n} 100p 100p {half - 0.6n} {4 * period})
RDN sdn dn 1k
VDNB sdnba 0 dc {vdd} pulse({vdd} 0 {period - 0.5n} 100p 100p {half - 0.6n} {4 * period})
VDNB2 sdnb sdnba dc 0 pulse(0 {-vdd} {2 * period - 0.5n} 100p 100p {half - 0.6n} {4 * period})
RDNB sdnb dnb 1k
VRS srs 0 0
RRS srs rs 1k
VRSB srsb 0 {vdd}
RRSB srsb rsb 1k

xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi ib1 ibs sre_en p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o1p o1n int1

* next stage as the load, comparator in reset
xint2 vdd 0 o1p o1n vinp vinn vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o2p o2n int2
RPC 0 pc 1k
xcomp vdd 0 o2p o2n pc q qb comp

* output level set through the charge on Ci
* Each Ci is bridged by a DC path that holds its clocked voltage plus half of VX, so the
* OTA sits in unity DC feedback and its differential output follows VX. An inductor makes the path,
* because the virtual grounds leak about 0.1 nA and any resistor would add its own drop.
VX vx 0 0
LHP o1p hl 1e6
SHP hl hp ind 0 cut
VHP hp hx {vcm - vcmi}
EHP hx xint1.gp vx 0 0.5
LHN o1n nl 1e6
SHN nl hn ind 0 cut
VHN hn nx {vcm - vcmi}
EHN nx xint1.gn vx 0 -0.5

* CMFB sense capacitors hold their clocked voltage against the output average
RKP o1p km 100meg noisy=0
RKN o1n km 100meg noisy=0
SKM km kms free 0 closure
VKM kms xint1.cmc 0

* DC closure of int2
LHP2 o2p hl2 1e6
SHP2 hl2 hp2 ind 0 cut
VHP2 hp2 xint2.vgp {vcm - vcmi}
LHN2 o2n nl2 1e6
SHN2 nl2 hn2 ind 0 cut
VHN2 hn2 xint2.vgn {vcm - vcmi}
LFS2 xint2.bfp fl2 1e6
SFS2 fl2 vcm ind 0 cut
RKP2 o2p km2 1g noisy=0
RKN2 o2n km2 1g noisy=0
SKM2 km2 kms2 free 0 closure
VKM2 kms2 xint2.xamp.cmd 0

* closures in the clocked run
* The sense-capacitor closures open 1 ns into the run, so the CMFB nodes then move with
* their refresh alone. The inductors stopped ngspice's first time step at most corners, so
* they are cut to 1 Gohm for the whole run, and 1 Mohm paths hold their voltages for the
* operating point at t = 0 and open at 1 ns too.
RHT o1p ht 1meg noisy=0
SHT ht hp start 0 closure
RNT o1n nt 1meg noisy=0
SNT nt hn start 0 closure
RHT2 o2p ht2 1meg noisy=0
SHT2 ht2 hp2 start 0 closure
RNT2 o2n nt2 1meg noisy=0
SNT2 nt2 hn2 start 0 closure
RFT2 xint2.bfp ft2 1meg noisy=0
SFT2 ft2 vcm start 0 closure
VFREE free 0 dc 1 pwl(0 1 1n 1 1.1n 0)
VIND ind 0 dc 1 pwl(0 0)
VSTART start 0 dc 0 pwl(0 1 1n 1 1.1n 0)
.model closure sw vt=0.5 vh=0 ron=1 roff=1e12
.model cut sw vt=0.5 vh=0 ron=1 roff=1e9

.control
op

* clocked steady state of int1
* The run starts from VCM - VCMI on Ci, and on the sense capacitors from the voltage that
* puts the outputs at VCM with the CMFB gates where the first operating point left them.
* It then ends on the charges that the CMFB refresh really leaves, at the end of each p2
* of the last D pattern, and the AC closure holds those.
let vk = v(vcm) - v(xint1.cmg)
alter vkm dc = $&vk
let vk2 = v(vcm) - v(xint2.xamp.vbn)
alter vkm2 dc = $&vk2
let tstop = cycles * period
* A 0.5 ns step and shunts of 1e13 ohm on every node carry the run through the slow
* mode's phase edges, where ngspice stopped with a time step too small at ss_cold.
let tmax = 0.5n
option reltol=1e-3 rshunt=1e13
tran 0.1n $&tstop 0 $&tmax
option reltol=1e-4

let ocm = (v(o1p) + v(o1n)) / 2 - v(vcm)
let ci = (v(o1p) - v(xint1.gp) + v(o1n) - v(xint1.gn)) / 2
let sense = (v(o1p) + v(o1n)) / 2 - v(xint1.cmc)
let icm = (v(xint1.ainp) + v(xint1.ainn)) / 2 - v(vcmi)

* phase ends of the last two D patterns, the earlier one for the drift
let ocm_p2 = 0
let ci_p2 = 0
let sense_p2 = 0
let icm_p2 = 0
let ocm_before = 0
let ocm_worst = 0
let step = 0
while step < 8
  let tp2 = (cycles - step - 0.5) * period - 1.7n
  let tp1 = (cycles - step) * period - 1.7n
  meas tran ocm2 find ocm at=$&tp2
  meas tran ocm1 find ocm at=$&tp1
  if step < 4
    meas tran ci2 find ci at=$&tp2
    meas tran sense2 find sense at=$&tp2
    meas tran icm2 find icm at=$&tp2
    let ocm_p2 = ocm_p2 + ocm2 / 4
    let ci_p2 = ci_p2 + ci2 / 4
    let sense_p2 = sense_p2 + sense2 / 4
    let icm_p2 = icm_p2 + icm2 / 4
    if abs(ocm2) gt ocm_worst
      let ocm_worst = abs(ocm2)
    end
    if abs(ocm1) gt ocm_worst
      let ocm_worst = abs(ocm1)
    end
  else
    let ocm_before = ocm_before + ocm2 / 4
  end
  let step = step + 1
end

let worst_mv = 1e3 * ocm_worst
let drift_mv = 1e3 * (ocm_p2 - ocm_before)
let ocm_p2_mv = 1e3 * ocm_p2
echo "int1_ocm_err_mv = $&worst_mv"
echo "int1_ocm_p2_mv = $&ocm_p2_mv"
echo "int1_ocm_drift_mv = $&drift_mv"
set ocmref = "$&ocm_p2"
set icmref = "$&icm_p2"
alter vhp dc = $&ci_p2
alter vhn dc = $&ci_p2
alter vkm dc = $&sense_p2

* operating point at zero differential output, against the clocked run's
op
let dev_ocm = (v(o1p) + v(o1n)) / 2 - v(vcm) - $ocmref
let dev_od = v(o1p) - v(o1n)
let dev_icm = (v(xint1.ainp) + v(xint1.ainn)) / 2 - v(vcmi) - $icmref
print dev_ocm dev_od dev_icm
set vcmv = "$&v(vcm)"
let offgrid = (abs(dev_ocm) gt 0.02) + (abs(dev_od) gt 0.02) + (abs(dev_icm) gt 0.02)
set opoff = "$&offgrid"

* incremental gain against the output level
dc vx -1.3 1.3 5m
let od = v(o1p) - v(o1n)
let vid = v(xint1.ainp) - v(xint1.ainn)
let gain = deriv(od) / deriv(vid)
let gdb = db(abs(gain))
meas dc a0 find gdb when od=0
let edge = a0 - 6
meas dc vhigh find v(o1p) when gdb=$&edge cross=last
meas dc vlow find v(o1p) when gdb=$&edge cross=1
let high = vhigh - $vcmv
let low = $vcmv - vlow
let range = high
if low lt high
  let range = low
end
if $opoff = 0
  echo "a0_db = $&a0"
  echo "range_v = $&range"
else
  echo "a0_db = operating_point_off"
  echo "range_v = operating_point_off"
end
echo "range_high_v = $&high"
echo "range_low_v = $&low"
.endc
.end
