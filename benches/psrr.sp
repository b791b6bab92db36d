* kemslewmod psrr: first integrator in p2, supply to differential output at 1 MHz
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}
.param lci = 1e6
.param rcm = 100meg

* supply and bias
VVDD vdd 0 dc {vdd} ac 1
IREF vdd iref 10u
RREF vdd iref 10meg
VSL sl 0 {slow * vdd}
RSL sl slow 1k
RSE vdd sre_en 1k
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
* The high levels come from VDD, as the clock drivers' do.
RP1 0 p1 1k
RP1B vdd p1b 1k
RP1D 0 p1d 1k
RP1DB vdd p1db 1k
RP2 vdd p2 1k
RP2B 0 p2b 1k
RP2D vdd p2d 1k
RP2DB 0 p2db 1k
RDP vdd dp 1k
RDPB 0 dpb 1k
RDN 0 dn 1k
RDNB vdd dnb 1k
RRS 0 rs 1k
RRSB vdd rsb 1k

xint1 vdd 0 vinp vinn vrefp vrefn vcm vcmi ib1 ibs sre_en p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o1p o1n int1

* next stage as the load, comparator in reset
xint2 vdd 0 o1p o1n vinp vinn vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o2p o2n int2
RPC 0 pc 1k
xcomp vdd 0 o2p o2n pc q qb comp

* DC closure as in stab1
LHP o1p hp {lci}
VHP hp xint1.gp {vcm - vcmi}
LHN o1n hn {lci}
VHN hn xint1.gn {vcm - vcmi}
RKP o1p km {rcm} noisy=0
RKN o1n km {rcm} noisy=0
VKM km xint1.cmc 0
LHP2 o2p hp2 {lci}
VHP2 hp2 xint2.vgp {vcm - vcmi}
LHN2 o2n hn2 {lci}
VHN2 hn2 xint2.vgn {vcm - vcmi}
LFS2 xint2.bfp vcm {lci}
RKP2 o2p km2 {rcm} noisy=0
RKN2 o2n km2 {rcm} noisy=0
VKM2 km2 xint2.xamp.cmd 0

.control
set wr_singlescale
set wr_vecnames
foreach run 0 1
  op
  let vk = v(vcm) - v(xint1.xota.vbc)
  alter vkm dc = $&vk
  let vk2 = v(vcm) - v(xint2.xamp.vbn)
  alter vkm2 dc = $&vk2
  op
  if $run = 0
    let dev_ocm = (v(o1p) + v(o1n)) / 2 - v(vcm)
    let dev_od = v(o1p) - v(o1n)
    let dev_icm = (v(xint1.ainp) + v(xint1.ainn)) / 2 - v(vcmi)
    wrdata psrr_op.dat dev_ocm dev_od dev_icm
    print dev_ocm dev_od dev_icm
  end
  ac dec 10 100k 10meg
  let rej = db(1 / abs(v(o1p) - v(o1n)))
  meas ac rej1m find rej at=1meg
  if $run = 0
    echo "psrr_db = $&rej1m"
    set first = "$&rej1m"
  else
    echo "psrr_db_rerun = $&rej1m"
    let shift = rej1m - $first
    echo "psrr_shift_db = $&shift"
  end

  * the same closure ten times weaker
  alter lhp = 1e7
  alter lhn = 1e7
  alter rkp = 1g
  alter rkn = 1g
end
.endc
.end
