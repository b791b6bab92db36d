* kemslewmod gain: first OTA DC gain in the integrating phase, swept over its output level
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}

* closure of the shared pre-run
.param lci = 1e6
.param rcm = 100meg
.param rcm2 = 1g
.include $ROOT/benches/prerun.inc

* Ci paths, with the output level
* VX adds plus and minus half of itself to the Ci voltages and so sets the differential
* output, which the sweep moves.
VX vx 0 0
LHP o1p lp {lci}
RHP lp hp 1
VHP hp hx dc 0 pwl(0 0)
EHP hx xint1.gp vx 0 0.5
LHN o1n ln {lci}
RHN ln hn 1
VHN hn nx dc 0 pwl(0 0)
EHN nx xint1.gn vx 0 -0.5

.control
let prerun_ocm = $prerun[1] * 1e3
let prerun_drift = $prerun[2] * 1e3
echo "prerun_ocm_mv = $&prerun_ocm"
echo "prerun_drift_mv = $&prerun_drift"
let settled = abs(prerun_drift) lt 1
set settled = "$&settled"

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
if $settled = 0
  echo "a0_db = prerun_unsettled"
  echo "range_v = prerun_unsettled"
else
  if $opoff = 0
    echo "a0_db = $&a0"
    echo "range_v = $&range"
  else
    echo "a0_db = operating_point_off"
    echo "range_v = operating_point_off"
  end
end
echo "range_high_v = $&high"
echo "range_low_v = $&low"
.endc
.end
