* kemslewmod gain: first OTA DC gain in the integrating phase, swept over its output level
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}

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

* phases held in p2 with D high, through 1 kohm
VHI hi 0 {vdd}
RP1 0 p1 1k
RP1B hi p1b 1k
RP1D 0 p1d 1k
RP1DB hi p1db 1k
RP2 hi p2 1k
RP2B 0 p2b 1k
RP2D hi p2d 1k
RP2DB 0 p2db 1k
RDP hi dp 1k
RDPB 0 dpb 1k
RDN 0 dn 1k
RDNB hi dnb 1k
RRS 0 rs 1k
RRSB hi rsb 1k

xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi ib1 ibs sre_en p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o1p o1n int1

* next stage as the load, comparator in reset
xint2 vdd 0 o1p o1n vinp vinn vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o2p o2n int2
RPC 0 pc 1k
xcomp vdd 0 o2p o2n pc q qb comp

* output level set through the charge on Ci
* Each Ci is bridged by a DC path that holds VCM - VCMI plus half of VX, so the OTA sits in
* unity DC feedback and its differential output follows VX. An inductor makes the path,
* because the virtual grounds leak about 0.1 nA and any resistor would add its own drop.
VX vx 0 0
LHP o1p hp 1e6
VHP hp hx {vcm - vcmi}
EHP hx xint1.gp vx 0 0.5
LHN o1n hn 1e6
VHN hn nx {vcm - vcmi}
EHN nx xint1.gn vx 0 -0.5

* CMFB sense capacitors hold VCM - VBC against the output average
RKP o1p km 100meg noisy=0
RKN o1n km 100meg noisy=0
VKM km xint1.cmc 0

* DC closure of int2
LHP2 o2p hp2 1e6
VHP2 hp2 xint2.vgp {vcm - vcmi}
LHN2 o2n hn2 1e6
VHN2 hn2 xint2.vgn {vcm - vcmi}
LFS2 xint2.bfp vcm 1e6
RKP2 o2p km2 1g noisy=0
RKN2 o2n km2 1g noisy=0
VKM2 km2 xint2.xamp.cmd 0

.control
op
let vk = v(vcm) - v(xint1.xota.vbc)
alter vkm dc = $&vk
let vk2 = v(vcm) - v(xint2.xamp.vbn)
alter vkm2 dc = $&vk2

* operating point at zero differential output
op
let dev_ocm = (v(o1p) + v(o1n)) / 2 - v(vcm)
let dev_od = v(o1p) - v(o1n)
let dev_icm = (v(xint1.ainp) + v(xint1.ainn)) / 2 - v(vcmi)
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
