* kemslewmod stab1: first integrator loop gains in p2, p1 and reset, and its CMFB loop
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}

* closure of the shared pre-run
* Through 100 Mohm the junction leakage at CMC moved the p1 operating point 20 mV at
* ss_hot in the slow mode, so the sense closure is 10 Mohm and the weaker rerun 100 Mohm.
.param lci = 1e6
.param rcm = 10meg
.param rcm2 = 10meg
.include $ROOT/benches/prerun.inc

* Ci paths
LHP o1p lp {lci}
RHP lp hp 1
VHP hp xint1.gp dc 0 pwl(0 0)
LHN o1n ln {lci}
RHN ln hn 1
VHN hn xint1.gn dc 0 pwl(0 0)

* current injection for the double-injection method
IDP 0 xint1.ainn dc 0 ac 0
IDN 0 xint1.ainp dc 0 ac 0
ICM 0 xint1.cmg dc 0 ac 0

* the last p1 of the pre-run, for the p1 state
VTP tp1 0 {tstop - half}

.control
* closure voltages at the end of the last p1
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

set p1_closure = ( "$&p1_sense" "$&p1_ci" "$&p1_sense2" "$&p1_ci2" )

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
