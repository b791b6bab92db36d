* kemslewmod psrr: first integrator in p2, supply to differential output at 1 MHz
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}

* closure of the shared pre-run
.param lci = 1e6
.param rcm = 100meg
.param rcm2 = 100meg
.include $ROOT/benches/prerun.inc

* Ci paths
LHP o1p lp {lci}
RHP lp hp 1
VHP hp xint1.gp dc 0 pwl(0 0)
LHN o1n ln {lci}
RHN ln hn 1
VHN hn xint1.gn dc 0 pwl(0 0)

.control
* The supply carries the AC stimulus, and SRE_EN and the phase drivers follow it.
alter @vvdd[acmag] = 1

set wr_singlescale
set wr_vecnames
foreach run 0 1
  op
  if $run = 0
    let dev_ocm = (v(o1p) + v(o1n)) / 2 - v(vcm)
    let dev_od = v(o1p) - v(o1n)
    let dev_icm = (v(xint1.ainp) + v(xint1.ainn)) / 2 - v(vcmi)
    let prerun_ocm = $prerun[1]
    let prerun_drift = $prerun[2]
    wrdata psrr_op.dat dev_ocm dev_od dev_icm prerun_ocm prerun_drift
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
