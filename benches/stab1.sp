* kemslewmod stab1: first integrator loop gains in p2, p1 and reset, and its CMFB loop
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp

.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}
.param lci = 1e6
* Through 100 Mohm the junction leakage at CMC moved the p1 operating point 20 mV at
* ss_hot in the slow mode, so the sense closure is 10 Mohm and the weaker rerun 100 Mohm.
.param rcm = 10meg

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

* phases held by static sources through 1 kohm, p2 with D high to start
VP1 sp1 0 0
RP1 sp1 p1 1k
VP1B sp1b 0 {vdd}
RP1B sp1b p1b 1k
VP1D sp1d 0 0
RP1D sp1d p1d 1k
VP1DB sp1db 0 {vdd}
RP1DB sp1db p1db 1k
VP2 sp2 0 {vdd}
RP2 sp2 p2 1k
VP2B sp2b 0 0
RP2B sp2b p2b 1k
VP2D sp2d 0 {vdd}
RP2D sp2d p2d 1k
VP2DB sp2db 0 0
RP2DB sp2db p2db 1k
VDP sdp 0 {vdd}
RDP sdp dp 1k
VDPB sdpb 0 0
RDPB sdpb dpb 1k
VDN sdn 0 0
RDN sdn dn 1k
VDNB sdnb 0 {vdd}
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

* DC closure of int1
* Each Ci is bridged by an inductor in series with the voltage that the clocked circuit keeps
* on it, so the OTA sits in unity DC feedback at its clocked operating point. Resistors cannot
* close these loops: the virtual grounds leak about 0.1 nA at 27 C (input-pair gates and
* switch junctions), a volt across 10 Gohm. The inductors are 6 Gohm at 1 kHz and rise with
* frequency, far above the 1 pF of Ci. The CMFB sense capacitors hold VCM - VBN against the
* output average, which two resistors form.
LHP o1p hp {lci}
VHP hp xint1.gp {vcm - vcmi}
LHN o1n hn {lci}
VHN hn xint1.gn {vcm - vcmi}
RKP o1p km {rcm} noisy=0
RKN o1n km {rcm} noisy=0
VKM km xint1.cmc 0

* DC closure of int2, the same way
LHP2 o2p hp2 {lci}
VHP2 hp2 xint2.vgp {vcm - vcmi}
LHN2 o2n hn2 {lci}
VHN2 hn2 xint2.vgn {vcm - vcmi}
LFS2 xint2.bfp vcm {lci}
RKP2 o2p km2 {rcm} noisy=0
RKN2 o2n km2 {rcm} noisy=0
VKM2 km2 xint2.xamp.cmd 0

* current injection for the double-injection method
IDP 0 xint1.ainn dc 0 ac 0
IDN 0 xint1.ainp dc 0 ac 0
ICM 0 xint1.cmg dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
set vh = "$&v(vdd)"

* two passes: the closure as drawn, then ten times weaker
foreach run 0 1
  foreach state 0 1 2

    * phase states: 0 is p2, 1 is p1, 2 is p2 with RST
    if $state = 1
      alter vp1 dc = $vh
      alter vp1b dc = 0
      alter vp1d dc = $vh
      alter vp1db dc = 0
      alter vp2 dc = 0
      alter vp2b dc = $vh
      alter vp2d dc = 0
      alter vp2db dc = $vh
      alter vdp dc = 0
      alter vdpb dc = $vh
    else
      alter vp1 dc = 0
      alter vp1b dc = $vh
      alter vp1d dc = 0
      alter vp1db dc = $vh
      alter vp2 dc = $vh
      alter vp2b dc = 0
      alter vp2d dc = $vh
      alter vp2db dc = 0
      alter vdp dc = $vh
      alter vdpb dc = 0
    end
    if $state = 2
      alter vrs dc = $vh
      alter vrsb dc = 0
    else
      alter vrs dc = 0
      alter vrsb dc = $vh
    end

    * sense capacitor voltages from the bias of this state
    op
    let vk = v(vcm) - v(xint1.xota.vbc)
    alter vkm dc = $&vk
    let vk2 = v(vcm) - v(xint2.xamp.vbn)
    alter vkm2 dc = $&vk2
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
    wrdata stab1_op.dat dev_ocm dev_od dev_icm dev_id dev_p1_ocm dev_p1_od dev_p1_icm dev_rst_ocm dev_rst_icm
    print dev_ocm dev_od dev_icm dev_id dev_p1_ocm dev_p1_od dev_p1_icm dev_rst_ocm dev_rst_icm
  end
  alter lhp = 1e7
  alter lhn = 1e7
  alter rkp = 1g
  alter rkn = 1g
end
.endc
.end
