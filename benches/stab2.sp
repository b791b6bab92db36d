* kemslewmod stab2: second integrator loop gains in p2, differential and common mode
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}
.param rci = 100meg
.param rcc = 10meg

* supply and bias
VVDD vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10meg
VSL sl 0 {slow * vdd}
RSL sl slow 1k
xbias vdd 0 iref slow ib1 ibs ib2 bias
RB1 vdd ib1 1k noisy=0
RB2 vdd ibs 1k noisy=0

* references and common modes through 50 ohm
VRP refp 0 {vcm + 0.3}
RRP refp vrefp 50
VRN refn 0 {vcm - 0.3}
RRN refn vrefn 50
VCM cmo 0 {vcm}
RCM cmo vcm 50
VCI cmi 0 {vcmi}
RCI cmi vcmi 50

* input and int1 outputs at the common mode, 100 ohm a side
VIP inp 0 {vcm}
RIP inp vinp 100
VIN inn 0 {vcm}
RIN inn vinn 100
VOP o1 0 {vcm}
ROP o1 o1p 100
ROM o1 o1n 100

* phases held in p2 with D high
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

xdut vdd 0 o1p o1n vinp vinn vrefp vrefn vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb o2p o2n int2

* comparator in reset as the load
RPC 0 pc 1k
xcomp vdd 0 o2p o2n pc q qb comp

* DC closure
* Each Ci and each CMFB sense capacitor gets a resistor in series with the voltage that the
* clocked circuit keeps on it, so the operating point is the clocked steady state with no
* differential charge. The resistors are 100 Mohm and 10 Mohm rather than 10 Gohm, because
* the input pair's gate leakage (up to 35 pA at ff_cold) would move the virtual grounds by I*R.
RHP o2p hp {rci} noisy=0
VHP hp xdut.vgp {vcm - vcmi}
RHN o2n hn {rci} noisy=0
VHN hn xdut.vgn {vcm - vcmi}
RFS xdut.bfp vcm {rci} noisy=0
RKP o2p kp {rcc} noisy=0
VKP kp xdut.xamp.cmd 0
RKN o2n kn {rcc} noisy=0
VKN kn xdut.xamp.cmd 0

* current injection for the double-injection method
IDP 0 xdut.ainn dc 0 ac 0
IDN 0 xdut.ainp dc 0 ac 0
ICM 0 xdut.xamp.cmc dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let runs = 0

* two passes: the closure as drawn, then ten times higher
while runs < 2
  op
  let vk = v(vcm) - v(xdut.xamp.vbn)
  alter vkp dc = vk
  alter vkn dc = vk
  op
  let dev1 = (v(o2p) + v(o2n)) / 2 - v(vcm)
  let dev2 = v(o2p) - v(o2n)
  let dev3 = (v(xdut.ainp) + v(xdut.ainn)) / 2 - v(vcmi)
  if runs = 0
    wrdata stab2_op.dat dev1 dev2 dev3
  else
    let devcm = 1e3 * dev1
    let devin = 1e3 * dev3
    echo "op_cm_high_r_mv = $&devcm"
    echo "op_in_high_r_mv = $&devin"
  end

  * differential loop, probes driven in antiphase
  alter @v.xdut.vlgp[acmag] = 1
  alter @v.xdut.vlgn[acmag] = 1
  alter @v.xdut.vlgn[acphase] = 180
  ac dec 20 1k 10g
  let dv1 = v(xdut.ainn)
  let di1 = -i(v.xdut.vlgp)
  set first = $curplot
  alter @v.xdut.vlgp[acmag] = 0
  alter @v.xdut.vlgn[acmag] = 0
  alter @idp[acmag] = 1
  alter @idn[acmag] = 1
  alter @idn[acphase] = 180
  ac dec 20 1k 10g
  let dv2 = v(xdut.ainn)
  let di2 = -i(v.xdut.vlgp)
  alter @idp[acmag] = 0
  alter @idn[acmag] = 0
  let dv1 = {$first}.dv1
  let di1 = {$first}.di1
  * Tian's double injection, L with the closed loop as 1/(1+L)
  let lg = -1 / (1 - 1 / (2 * (dv1 * di2 - di1 * dv2) + dv1 - di2))
  let lgdb = db(lg)
  let lgph = 180 / pi * cph(lg)
  meas ac udm when lgdb=0 fall = 1
  let ugf = udm / 1e6
  meas ac phdm find lgph when lgdb=0 fall = 1
  let pm = 180 + phdm
  set ugfdm = "$&ugf"
  if runs = 0
    wrdata stab2_dm.dat lg
    set pmfirst = "$&pm"
  else
    let pm_shift = pm - $pmfirst
    echo "pm_shift_deg = $&pm_shift"
  end

  * common-mode loop at the CMFB probe
  alter @v.xdut.xamp.vlgc[acmag] = 1
  ac dec 20 1k 10g
  let cv1 = v(xdut.xamp.cmc)
  let ci1 = -i(v.xdut.xamp.vlgc)
  set first = $curplot
  alter @v.xdut.xamp.vlgc[acmag] = 0
  alter @icm[acmag] = 1
  ac dec 20 1k 10g
  let cv2 = v(xdut.xamp.cmc)
  let ci2 = -i(v.xdut.xamp.vlgc)
  alter @icm[acmag] = 0
  let cv1 = {$first}.cv1
  let ci1 = {$first}.ci1
  let lg = -1 / (1 - 1 / (2 * (cv1 * ci2 - ci1 * cv2) + cv1 - ci2))
  let lgdb = db(lg)
  let lgph = 180 / pi * cph(lg)
  meas ac ucm when lgdb=0 fall = 1
  let cmugf = ucm / 1e6
  meas ac phcm find lgph when lgdb=0 fall = 1
  let cmpm = 180 + phcm
  if runs = 0
    wrdata stab2_cm.dat lg
    set cmpmfirst = "$&cmpm"
    echo "pm_meas_deg = $pmfirst"
    echo "ugf_mhz = $ugfdm"
    echo "cm_pm_meas_deg = $&cmpm"
    echo "cm_ugf_mhz = $&cmugf"
  else
    let cmpm_shift = cmpm - $cmpmfirst
    echo "cm_pm_shift_deg = $&cmpm_shift"
  end

  alter rhp = 1g
  alter rhn = 1g
  alter rfs = 1g
  alter rkp = 100meg
  alter rkn = 100meg
  let runs = runs + 1
end
.endc
.end
