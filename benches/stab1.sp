* kemslewmod stab1: first integrator loop gains in p2, p1 and reset, and its CMFB loop
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}
.param lci = 1e6
* Through 100 Mohm the junction leakage at CMC moved the p1 operating point 20 mV at
* ss_hot in the slow mode, so the sense closure is 10 Mohm and the weaker rerun 100 Mohm.
.param rcm = 10meg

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
* Each source carries the held level as its DC value, which the op and the AC runs use, and
* a ramp from 0 V for the pre-run.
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
VIP inp 0 dc {vcm} pwl(0 0 {ramp} {vcm})
RIP inp vinp 100
VIN inn 0 dc {vcm} pwl(0 0 {ramp} {vcm})
RIN inn vinn 100

* phases as fractions of the supply, p2 with D high to start
* The pre-run holds p1 and p2 together until HOLD, while the bias settles, then clocks with
* D alternating as a zero input would. It ends in a p2 with D high. RST stays low. The
* control section sets the DC values of each held state.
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
* switch junctions), a volt across 10 Gohm. The inductors are 6 Gohm at 1 kHz and rise with
* frequency, far above the 1 pF of Ci. The CMFB sense capacitors hold their clocked voltage
* against the output average, which two resistors form. The voltages come from the pre-run,
* which opens the series resistors and shortens the inductors to 1 nH, because with 1 MH
* inductors in the circuit ngspice stopped there with a time step too small.
LHP o1p lp {lci}
RHP lp hp 1
VHP hp xint1.gp dc 0 pwl(0 0)
LHN o1n ln {lci}
RHN ln hn 1
VHN hn xint1.gn dc 0 pwl(0 0)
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
RKP2 o2p km2 {rcm} noisy=0
RKN2 o2n km2 {rcm} noisy=0
VKM2 km2 xint2.xamp.cmd dc 0 pwl(0 0)

* current injection for the double-injection method
IDP 0 xint1.ainn dc 0 ac 0
IDN 0 xint1.ainp dc 0 ac 0
ICM 0 xint1.cmg dc 0 ac 0

* output clamps of the pre-run's hold
* With both phases on, only the refresh switches hold the OTA outputs, and the output common
* mode sat 90 mV high at ss_cold. The clamps hold it to VCM, so the sense capacitors start
* at VCM - VBC and Ci at VCM - VCMI. int1 starts at -0.15 V differential and then swings
* about zero. The clamps carry no current after the hold, nor in the op.
BKP o1p cmo i = v(clamp) * (v(o1p) - v(cmo) + 0.075) / 100
BKN o1n cmo i = v(clamp) * (v(o1n) - v(cmo) - 0.075) / 100
BKP2 o2p cmo i = v(clamp) * (v(o2p) - v(cmo)) / 100
BKN2 o2n cmo i = v(clamp) * (v(o2n) - v(cmo)) / 100

* the pre-run ends in its last p2, and reads the p1 before it and the same p2 two cycles earlier
VTP tp1 0 {tstop - half}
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
let prerun_ocm = ocm1 - v(vcm)[last]

* the same at the end of the last p1, for the p1 state
let tp1 = v(tp1)[0]
meas tran p1_op find v(o1p) at=$&tp1
meas tran p1_on find v(o1n) at=$&tp1
meas tran p1_gp find v(xint1.gp) at=$&tp1
meas tran p1_gn find v(xint1.gn) at=$&tp1
meas tran p1_cmc find v(xint1.cmc) at=$&tp1
meas tran p1_op2 find v(o2p) at=$&tp1
meas tran p1_on2 find v(o2n) at=$&tp1
meas tran p1_gp2 find v(xint2.vgp) at=$&tp1
meas tran p1_gn2 find v(xint2.vgn) at=$&tp1
meas tran p1_cmd find v(xint2.xamp.cmd) at=$&tp1
let p1_sense = (p1_op + p1_on) / 2 - p1_cmc
let p1_ci = (p1_op + p1_on - p1_gp - p1_gn) / 2
let p1_sense2 = (p1_op2 + p1_on2) / 2 - p1_cmd
let p1_ci2 = (p1_op2 + p1_on2 - p1_gp2 - p1_gn2) / 2

* kept as strings, which outlive the pre-run's plot
set p2_closure = ( "$&sense" "$&ci" "$&sense2" "$&ci2" )
set p1_closure = ( "$&p1_sense" "$&p1_ci" "$&p1_sense2" "$&p1_ci2" )

* settling check, the sense voltage two cycles earlier
let tearly = v(tearly)[0]
meas tran early_op find v(o1p) at=$&tearly
meas tran early_on find v(o1n) at=$&tearly
meas tran early_cmc find v(xint1.cmc) at=$&tearly
let prerun_drift = sense - (early_op + early_on) / 2 + early_cmc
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
set wr_singlescale
set wr_vecnames

* two passes: the closure as drawn, then ten times weaker
foreach run 0 1
  foreach state 0 1 2

    * phase states: 0 is p2, 1 is p1, 2 is p2 with RST
    if $state = 1
      alter vc1 dc = 1
      alter vc1d dc = 1
      alter vc2 dc = 0
      alter vc2d dc = 0
      alter vcdp dc = 0
    else
      alter vc1 dc = 0
      alter vc1d dc = 0
      alter vc2 dc = 1
      alter vc2d dc = 1
      alter vcdp dc = 1
    end
    if $state = 2
      alter vcrs dc = 1
    else
      alter vcrs dc = 0
    end

    * the pre-run's voltages at the end of this phase, those of p2 in reset
    if $state = 1
      set closure = ( $p1_closure )
    else
      set closure = ( $p2_closure )
    end
    alter vkm dc = $closure[1]
    alter vhp dc = $closure[2]
    alter vhn dc = $closure[2]
    alter vkm2 dc = $closure[3]
    alter vhp2 dc = $closure[4]
    alter vhn2 dc = $closure[4]
    op
    let ocm = (v(o1p) + v(o1n)) / 2 - v(vcm)
    let od = v(o1p) - v(o1n)
    let icm = (v(xint1.ainp) + v(xint1.ainn)) / 2 - v(vcmi)
    let id = v(xint1.ainp) - v(xint1.ainn)
    set ocm$state = "$&ocm"
    set od$state = "$&od"
    set icm$state = "$&icm"
    set id$state = "$&id"

    * differential loop, probes and injections in antiphase
    alter @v.xint1.vlgp[acmag] = 1
    alter @v.xint1.vlgn[acmag] = 1
    alter @v.xint1.vlgn[acphase] = 180
    ac dec 20 1k 10g
    let dv1 = v(xint1.ainn)
    let di1 = -i(v.xint1.vlgp)
    set first = $curplot
    alter @v.xint1.vlgp[acmag] = 0
    alter @v.xint1.vlgn[acmag] = 0
    alter @idp[acmag] = 1
    alter @idn[acmag] = 1
    alter @idn[acphase] = 180
    ac dec 20 1k 10g
    let dv2 = v(xint1.ainn)
    let di2 = -i(v.xint1.vlgp)
    alter @idp[acmag] = 0
    alter @idn[acmag] = 0
    let dv1 = {$first}.dv1
    let di1 = {$first}.di1
    let lg = -1 / (1 - 1 / (2 * (dv1 * di2 - di1 * dv2) + dv1 - di2))
    let lgdb = db(lg)
    let lgph = 180 / pi * cph(lg)
    let lgpeak = vecmax(lgdb)
    set crossing = 1
    if lgpeak lt 0
      set crossing = 0
    end
    if $run = 0
      if $state = 0
        wrdata stab1_dm.dat lg
        let lg0 = lgdb[0]
        echo "lg_dc_db = $&lg0"
      end
      if $state = 1
        wrdata stab1_p1.dat lg
      end
    end

    * the loop in reset may stay below unity, then it has no phase margin to report
    if $crossing = 1
      meas ac ugf when lgdb=0 fall=1
      meas ac phu find lgph when lgdb=0 fall=1
      let pm = 180 + phu
      let ugfm = ugf / 1e6
      if $run = 0
        set pm$state = "$&pm"
        if $state = 0
          echo "pm_deck_deg = $&pm"
          echo "ugf_mhz = $&ugfm"
        end
        if $state = 1
          echo "p1_pm_deck_deg = $&pm"
          echo "p1_ugf_mhz = $&ugfm"
        end
        if $state = 2
          echo "rst_dm_pm_deck_deg = $&pm"
        end
      else
        if $state = 0
          let shift = pm - $pm0
          echo "pm_shift_deg = $&shift"
        end
        if $state = 1
          let shift = pm - $pm1
          echo "p1_pm_shift_deg = $&shift"
        end
      end
    else
      if $run = 0
        if $state = 2
          echo "rst_lg_peak_db = $&lgpeak"
        end
      end
    end

    * common-mode loop at the CMFB probe, in p2 and in reset
    * With OUTP shorted to OUTN and both inputs on VCMI, the CMFB loop is the only loop
    * left in reset, so its margin there is the reset margin.
    if $state ne 1
      alter @v.xint1.vlgc[acmag] = 1
      ac dec 20 1k 10g
      let cv1 = v(xint1.cmg)
      let ci1 = -i(v.xint1.vlgc)
      set first = $curplot
      alter @v.xint1.vlgc[acmag] = 0
      alter @icm[acmag] = 1
      ac dec 20 1k 10g
      let cv2 = v(xint1.cmg)
      let ci2 = -i(v.xint1.vlgc)
      alter @icm[acmag] = 0
      let cv1 = {$first}.cv1
      let ci1 = {$first}.ci1
      let lg = -1 / (1 - 1 / (2 * (cv1 * ci2 - ci1 * cv2) + cv1 - ci2))
      let lgdb = db(lg)
      let lgph = 180 / pi * cph(lg)
      meas ac cmugf when lgdb=0 fall=1
      meas ac cmphu find lgph when lgdb=0 fall=1
      let cmpm = 180 + cmphu
      let cmugfm = cmugf / 1e6
      if $state = 0
        if $run = 0
          set pmcm = "$&cmpm"
          wrdata stab1_cm.dat lg
          echo "cm_pm_deck_deg = $&cmpm"
          echo "cm_ugf_mhz = $&cmugfm"
        else
          let shift = cmpm - $pmcm
          echo "cm_pm_shift_deg = $&shift"
        end
      else
        if $run = 0
          set pmcmr = "$&cmpm"
          wrdata stab1_rst.dat lg
          echo "rst_pm_deck_deg = $&cmpm"
          echo "rst_ugf_mhz = $&cmugfm"
        else
          let shift = cmpm - $pmcmr
          echo "rst_pm_shift_deg = $&shift"
        end
      end
    end
  end

  if $run = 0
    op
    let dev_ocm = $ocm0
    let dev_od = $od0
    let dev_icm = $icm0
    let dev_id = $id0
    let dev_p1_ocm = $ocm1
    let dev_p1_od = $od1
    let dev_p1_icm = $icm1
    let dev_rst_ocm = $ocm2
    let dev_rst_icm = $icm2
    let prerun_ocm = $prerun[1]
    let prerun_drift = $prerun[2]
    wrdata stab1_op.dat dev_ocm dev_od dev_icm dev_id dev_p1_ocm dev_p1_od dev_p1_icm dev_rst_ocm dev_rst_icm prerun_ocm prerun_drift
    print dev_ocm dev_od dev_icm dev_id dev_p1_ocm dev_p1_od dev_p1_icm dev_rst_ocm dev_rst_icm
  end
  alter lhp = 1e7
  alter lhn = 1e7
  alter rkp = 1g
  alter rkn = 1g
end
.endc
.end
