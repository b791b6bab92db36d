* kemslewmod ota: first OTA alone, differential DC gain with int1's integrating-phase load
.include $ROOT/cells/bias.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}

* supply and bias
VVDD vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10meg
VSL sl 0 {slow * vdd}
RSL sl slow 1k
xbias vdd 0 iref slow ib1 ibs ib2 bias
RIB2 vdd ib2 20k
VCM cmo 0 {vcm}
RCM cmo vcm 50

* p2 held, enhancer enabled, through 1 kohm
VHI hi 0 {vdd}
RP1 0 p1 1k
RP1B hi p1b 1k
RP2 hi p2 1k
RP2B 0 p2b 1k
REN hi en 1k

* CMFB sense node and gates joined, enhancer outputs on the outputs, as int1 does
xdut vdd 0 inp inn outp outn vcm ib1 ibs en p1 p1b p2 p2b cmc cmc outp outn outp outn ota1

* integrating capacitors, 8 units a side, input to output
XCIP1 inn outp cap_cmim w=9.1u l=9.1u
XCIP2 inn outp cap_cmim w=9.1u l=9.1u
XCIP3 inn outp cap_cmim w=9.1u l=9.1u
XCIP4 inn outp cap_cmim w=9.1u l=9.1u
XCIP5 inn outp cap_cmim w=9.1u l=9.1u
XCIP6 inn outp cap_cmim w=9.1u l=9.1u
XCIP7 inn outp cap_cmim w=9.1u l=9.1u
XCIP8 inn outp cap_cmim w=9.1u l=9.1u
XCIN1 inp outn cap_cmim w=9.1u l=9.1u
XCIN2 inp outn cap_cmim w=9.1u l=9.1u
XCIN3 inp outn cap_cmim w=9.1u l=9.1u
XCIN4 inp outn cap_cmim w=9.1u l=9.1u
XCIN5 inp outn cap_cmim w=9.1u l=9.1u
XCIN6 inp outn cap_cmim w=9.1u l=9.1u
XCIN7 inp outn cap_cmim w=9.1u l=9.1u
XCIN8 inp outn cap_cmim w=9.1u l=9.1u

* sampling capacitors, 4 units a side, bottom plates on the references in p2
VRP refp 0 {vcm + 0.3}
VRN refn 0 {vcm - 0.3}
XCSP1 inn refp cap_cmim w=9.1u l=9.1u
XCSP2 inn refp cap_cmim w=9.1u l=9.1u
XCSP3 inn refp cap_cmim w=9.1u l=9.1u
XCSP4 inn refp cap_cmim w=9.1u l=9.1u
XCSN1 inp refn cap_cmim w=9.1u l=9.1u
XCSN2 inp refn cap_cmim w=9.1u l=9.1u
XCSN3 inp refn cap_cmim w=9.1u l=9.1u
XCSN4 inp refn cap_cmim w=9.1u l=9.1u

* int2's sampling capacitors, one unit a side on the outputs
* int2 connects them in p1; keeping them in p2 too gives the heavier load.
XCS2P outp 0 cap_cmim w=9.1u l=9.1u
XCS2N outn 0 cap_cmim w=9.1u l=9.1u

* DC closure
* An inductor in series with the voltage that the clocked circuit keeps on each Ci puts the
* OTA in unity DC feedback, with its inputs at VCMI and its differential output following VX.
* Resistors would not do, because the input gates and junctions leak near 0.1 nA.
VX vx 0 0
LHP outp hp 1e6
VHP hp hx {vcm - vcmi}
EHP hx inn vx 0 0.5
LHN outn hn 1e6
VHN hn nx {vcm - vcmi}
EHN nx inp vx 0 -0.5

* CMFB sense capacitors hold VCM - VBC against the output average
* Controlled sources set the sense node, because through bench resistors the switch junctions'
* leakage moved the output common mode by 90 mV and the gain by 0.9 dB from 10 to 100 Gohm.
ECP cmc ka outp 0 0.5
ECN ka kb outn 0 0.5
VKM kb 0 0

.control
op
let vk = v(xdut.vbc) - v(vcm)
alter vkm dc = $&vk

* operating point at zero differential output
* The output common mode is left where the CMFB puts it against this charge, which is where the
* clocked circuit holds it, so only a CMFB that has lost control (0.1 V off) voids the figure.
op
let dev_ocm = (v(outp) + v(outn)) / 2 - v(vcm)
let dev_od = v(outp) - v(outn)
print dev_ocm dev_od
let offgrid = (abs(dev_ocm) gt 0.1) + (abs(dev_od) gt 0.02)
set opoff = "$&offgrid"

* incremental gain at zero differential output
dc vx -0.1 0.1 2m
let od = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let gain = deriv(od) / deriv(vid)
let gdb = db(abs(gain))
meas dc a0 find gdb when od=0
if $opoff = 0
  echo "a0_db = $&a0"
else
  echo "a0_db = operating_point_off"
end
.endc
.end
