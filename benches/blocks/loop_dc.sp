* kemslewmod model parameters: both integrators in DC closure after the shared clocked pre-run, gain against output level, offset and thermal noise
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}

.control
set num_threads=1
.endc

* closure of the shared pre-run
.param lci = 1e6
.param rcm = 100meg
.param rcm2 = 1g
.include $ROOT/benches/prerun.inc

* int1 Ci paths, with the output level
* VX adds plus and minus half of itself to the Ci voltages and so sets the differential
* output, which the sweep moves.
VX vx 0 0
LHP o1p lp {lci}
RHP lp hp 1 noisy=0
VHP hp hx dc 0 pwl(0 0)
EHP hx xint1.gp vx 0 0.5
LHN o1n ln {lci}
RHN ln hn 1 noisy=0
VHN hn nx dc 0 pwl(0 0)
EHN nx xint1.gn vx 0 -0.5

* int2 Ci paths for its own sweep
* The shared int2 paths carry no output level, so they are opened after the pre-run and these
* take over, with VX2 as the level. They start open, with short inductors, as the shared
* ones do in the pre-run.
VX2 vx2 0 0
LWP2 o2p lwp2 1n
RWP2 lwp2 hwp2 1e15 noisy=0
VWP2 hwp2 xwp2 dc 0
EWP2 xwp2 xint2.vgp vx2 0 0.5
LWN2 o2n lwn2 1n
RWN2 lwn2 hwn2 1e15 noisy=0
VWN2 hwn2 xwn2 dc 0
EWN2 xwn2 xint2.vgn vx2 0 -0.5

* differential voltages across Ci1 and Ci2
BCI1 ci1 0 v = v(o1p) - v(xint1.gp) - v(o1n) + v(xint1.gn)
BCI2 ci2 0 v = v(o2p) - v(xint2.vgp) - v(o2n) + v(xint2.vgn)

.control
set wr_singlescale
set wr_vecnames
let prerun_ocm = $prerun[1] * 1e3
let prerun_drift = $prerun[2] * 1e3
echo "prerun_ocm_mv = $&prerun_ocm"
echo "prerun_drift_mv = $&prerun_drift"
let settled = abs(prerun_drift) lt 1
set settled = "$&settled"

* hand int2 over to the swept paths
set ci2 = $p2_closure[4]
alter vwp2 dc = $ci2
alter vwn2 dc = $ci2
alter lwp2 = $&lclose
alter lwn2 = $&lclose
alter rwp2 = 1
alter rwn2 = 1
alter rhp2 = 1e15
alter rhn2 = 1e15

* Every bench resistor is noiseless. They stand for the reference buffer, the input driver,
* the clock drivers and the DC closure, none of which is part of the block.
foreach bench rref rsl rse rrp rrn rcm rci rip rin rp1 rp1b rp1d rp1db rp2 rp2b rp2d rp2db
  alter $bench noisy=0
end
foreach bench rdp rdpb rdn rdnb rrs rrsb rpc rhp2 rhn2 rfs2
  alter $bench noisy=0
end

* operating point at zero differential output
op
let dev_ocm = (v(o1p) + v(o1n)) / 2 - v(vcm)
let dev_od = v(o1p) - v(o1n)
let dev_icm = (v(xint1.ainp) + v(xint1.ainn)) / 2 - v(vcmi)
let dev_od2 = v(o2p) - v(o2n)
print dev_ocm dev_od dev_icm dev_od2
set vcmv = "$&v(vcm)"
let offgrid = (abs(dev_ocm) gt 0.02) + (abs(dev_od) gt 0.02) + (abs(dev_icm) gt 0.02)
let offgrid = offgrid + (abs(dev_od2) gt 0.02)
set opoff = "$&offgrid"

* noise of each integrator in its transfer configuration
* The integrator keeps the voltage across Ci when p2 opens, not its output voltage, which
* also carries the virtual ground and so overstates the OTA's noise about 1 / (1 - beta)
* times. BCI1 and BCI2 read the differential Ci voltages without loading them. Each run
* writes its spectrum and every device's share. KLU stays off, because it breaks .noise.
alter @vip[acmag] = 1
set filetype=ascii
noise v(ci1) vip dec 10 {{NOISE_START}} 100g 1
write noise1_parts.raw
setplot noise1
wrdata noise1.dat onoise_spectrum
noise v(ci2) vip dec 10 {{NOISE_START}} 100g 1
write noise2_parts.raw
setplot noise3
wrdata noise2.dat onoise_spectrum

* gain of each OTA against its output level
* The first point of a sweep comes from gmin stepping, not from the operating point checked
* above, and at ss_cold it landed with both int1 outputs near VSS for two points, at -1.3 V
* and at zero alike. Each half therefore starts 50 mV on the other side of zero and runs
* out to one end; the post keeps each half from zero on and checks that both meet there.
dc vx 50m -1.3 -5m
let od = v(o1p) - v(o1n)
let vid = v(xint1.ainp) - v(xint1.ainn)
let side = v(o1p) - $vcmv
wrdata gain1_down.dat od vid side
dc vx -50m 1.3 5m
let od = v(o1p) - v(o1n)
let vid = v(xint1.ainp) - v(xint1.ainn)
let side = v(o1p) - $vcmv
wrdata gain1_up.dat od vid side
dc vx2 50m -1.3 -5m
let od = v(o2p) - v(o2n)
let vid = v(xint2.ainp) - v(xint2.ainn)
let side = v(o2p) - $vcmv
wrdata gain2_down.dat od vid side
dc vx2 -50m 1.3 5m
let od = v(o2p) - v(o2n)
let vid = v(xint2.ainp) - v(xint2.ainn)
let side = v(o2p) - $vcmv
wrdata gain2_up.dat od vid side
echo "prerun_settled = $settled"
echo "op_off = $opoff"
.endc
.end
