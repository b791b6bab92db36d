clk: clkgen timing at 40 MHz with switch and DAC loads

.param period=25n
.param tstart=5n
.param vh={vdd/2}

* supply and inputs
VDD vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} {tstart} 100p 100p {period/2-100p} {period})
RCLK clks clk 50

* D changes 2 ns after each CLK rise, as the comparator latch would, and toggles every cycle
VD ds 0 PULSE(0 {vdd} {tstart+2n} 100p 100p {period-100p} {2*period})
RD ds d 1k

* RST held for the first three cycles
VRST rsts 0 PWL(0 {vdd} {tstart+3*period+2n} {vdd} {tstart+3*period+2.1n} 0)
RRST rsts rst 1k

XDUT vdd 0 clk d rst p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb pc rs rsb clkgen

* switch gate and wiring loads
CP1 p1 0 150f
CP1B p1b 0 150f
CP1D p1d 0 150f
CP1DB p1db 0 150f
CP2 p2 0 150f
CP2B p2b 0 150f
CP2D p2d 0 150f
CP2DB p2db 0 150f
CDP dp 0 60f
CDPB dpb 0 60f
CDN dn 0 60f
CDNB dnb 0 60f
CPC pc 0 30f
CRS rs 0 60f
CRSB rsb 0 60f

.tran 5p {tstart+8*period}

* two measured cycles after reset, one with D high and one with D low
* cycle k starts at CLK rise tstart+k*period, p1 ends after tstart+k*period+6n, p2 after +18n
.meas tran no12a trig v(p1d) val={vh} fall=1 td={tstart+5*period+6n} targ v(p2) val={vh} rise=1 td={tstart+5*period+6n}
.meas tran no12b trig v(p1d) val={vh} fall=1 td={tstart+6*period+6n} targ v(p2) val={vh} rise=1 td={tstart+6*period+6n}
.meas tran no21a trig v(p2d) val={vh} fall=1 td={tstart+5*period+18n} targ v(p1) val={vh} rise=1 td={tstart+5*period+18n}
.meas tran no21b trig v(p2d) val={vh} fall=1 td={tstart+6*period+18n} targ v(p1) val={vh} rise=1 td={tstart+6*period+18n}

* same gaps for transmission gates, from the later of a pair turning off to the earlier turning on
.meas tran t1doff when v(p1d)={vh} fall=1 td={tstart+5*period+6n}
.meas tran t1dboff when v(p1db)={vh} rise=1 td={tstart+5*period+6n}
.meas tran t2on when v(p2)={vh} rise=1 td={tstart+5*period+6n}
.meas tran t2bon when v(p2b)={vh} fall=1 td={tstart+5*period+6n}
.meas tran t2doff when v(p2d)={vh} fall=1 td={tstart+5*period+18n}
.meas tran t2dboff when v(p2db)={vh} rise=1 td={tstart+5*period+18n}
.meas tran t1on when v(p1)={vh} rise=1 td={tstart+5*period+18n}
.meas tran t1bon when v(p1b)={vh} fall=1 td={tstart+5*period+18n}

* top plate to bottom plate delay on the falling edge
.meas tran pd1a trig v(p1) val={vh} fall=1 td={tstart+5*period+6n} targ v(p1d) val={vh} fall=1 td={tstart+5*period+6n}
.meas tran pd1b trig v(p1) val={vh} fall=1 td={tstart+6*period+6n} targ v(p1d) val={vh} fall=1 td={tstart+6*period+6n}
.meas tran pd2a trig v(p2) val={vh} fall=1 td={tstart+5*period+18n} targ v(p2d) val={vh} fall=1 td={tstart+5*period+18n}
.meas tran pd2b trig v(p2) val={vh} fall=1 td={tstart+6*period+18n} targ v(p2d) val={vh} fall=1 td={tstart+6*period+18n}
.meas tran pdr1 trig v(p1) val={vh} rise=1 td={tstart+5*period-3n} targ v(p1d) val={vh} rise=1 td={tstart+5*period-3n}
.meas tran pdr2 trig v(p2) val={vh} rise=1 td={tstart+5*period+6n} targ v(p2d) val={vh} rise=1 td={tstart+5*period+6n}

* phase widths
.meas tran w1a trig v(p1) val={vh} rise=1 td={tstart+5*period-3n} targ v(p1) val={vh} fall=1 td={tstart+5*period-3n}
.meas tran w1b trig v(p1) val={vh} rise=1 td={tstart+6*period-3n} targ v(p1) val={vh} fall=1 td={tstart+6*period-3n}
.meas tran w2a trig v(p2) val={vh} rise=1 td={tstart+5*period+6n} targ v(p2) val={vh} fall=1 td={tstart+5*period+6n}
.meas tran w2b trig v(p2) val={vh} rise=1 td={tstart+6*period+6n} targ v(p2) val={vh} fall=1 td={tstart+6*period+6n}

* integrating window, from p2d rising to p2 falling
.meas tran win2 trig v(p2d) val={vh} rise=1 td={tstart+5*period+6n} targ v(p2) val={vh} fall=1 td={tstart+5*period+6n}

* 10 to 90 percent edges
.meas tran r_p1 trig v(p1) val={0.1*vdd} rise=1 td={tstart+5*period-3n} targ v(p1) val={0.9*vdd} rise=1 td={tstart+5*period-3n}
.meas tran f_p1 trig v(p1) val={0.9*vdd} fall=1 td={tstart+5*period+6n} targ v(p1) val={0.1*vdd} fall=1 td={tstart+5*period+6n}
.meas tran r_p1b trig v(p1b) val={0.1*vdd} rise=1 td={tstart+5*period+6n} targ v(p1b) val={0.9*vdd} rise=1 td={tstart+5*period+6n}
.meas tran f_p1b trig v(p1b) val={0.9*vdd} fall=1 td={tstart+5*period-3n} targ v(p1b) val={0.1*vdd} fall=1 td={tstart+5*period-3n}
.meas tran r_p1d trig v(p1d) val={0.1*vdd} rise=1 td={tstart+5*period-3n} targ v(p1d) val={0.9*vdd} rise=1 td={tstart+5*period-3n}
.meas tran f_p1d trig v(p1d) val={0.9*vdd} fall=1 td={tstart+5*period+6n} targ v(p1d) val={0.1*vdd} fall=1 td={tstart+5*period+6n}
.meas tran r_p1db trig v(p1db) val={0.1*vdd} rise=1 td={tstart+5*period+6n} targ v(p1db) val={0.9*vdd} rise=1 td={tstart+5*period+6n}
.meas tran f_p1db trig v(p1db) val={0.9*vdd} fall=1 td={tstart+5*period-3n} targ v(p1db) val={0.1*vdd} fall=1 td={tstart+5*period-3n}
.meas tran r_p2 trig v(p2) val={0.1*vdd} rise=1 td={tstart+5*period+6n} targ v(p2) val={0.9*vdd} rise=1 td={tstart+5*period+6n}
.meas tran f_p2 trig v(p2) val={0.9*vdd} fall=1 td={tstart+5*period+18n} targ v(p2) val={0.1*vdd} fall=1 td={tstart+5*period+18n}
.meas tran r_p2b trig v(p2b) val={0.1*vdd} rise=1 td={tstart+5*period+18n} targ v(p2b) val={0.9*vdd} rise=1 td={tstart+5*period+18n}
.meas tran f_p2b trig v(p2b) val={0.9*vdd} fall=1 td={tstart+5*period+6n} targ v(p2b) val={0.1*vdd} fall=1 td={tstart+5*period+6n}
.meas tran r_p2d trig v(p2d) val={0.1*vdd} rise=1 td={tstart+5*period+6n} targ v(p2d) val={0.9*vdd} rise=1 td={tstart+5*period+6n}
.meas tran f_p2d trig v(p2d) val={0.9*vdd} fall=1 td={tstart+5*period+18n} targ v(p2d) val={0.1*vdd} fall=1 td={tstart+5*period+18n}
.meas tran r_p2db trig v(p2db) val={0.1*vdd} rise=1 td={tstart+5*period+18n} targ v(p2db) val={0.9*vdd} rise=1 td={tstart+5*period+18n}
.meas tran f_p2db trig v(p2db) val={0.9*vdd} fall=1 td={tstart+5*period+6n} targ v(p2db) val={0.1*vdd} fall=1 td={tstart+5*period+6n}
.meas tran r_dp trig v(dp) val={0.1*vdd} rise=1 td={tstart+4*period} targ v(dp) val={0.9*vdd} rise=1 td={tstart+4*period}
.meas tran f_dp trig v(dp) val={0.9*vdd} fall=1 td={tstart+4*period} targ v(dp) val={0.1*vdd} fall=1 td={tstart+4*period}
.meas tran r_dn trig v(dn) val={0.1*vdd} rise=1 td={tstart+4*period} targ v(dn) val={0.9*vdd} rise=1 td={tstart+4*period}
.meas tran f_dn trig v(dn) val={0.9*vdd} fall=1 td={tstart+4*period} targ v(dn) val={0.1*vdd} fall=1 td={tstart+4*period}
.meas tran r_dpb trig v(dpb) val={0.1*vdd} rise=1 td={tstart+4*period} targ v(dpb) val={0.9*vdd} rise=1 td={tstart+4*period}
.meas tran f_dpb trig v(dpb) val={0.9*vdd} fall=1 td={tstart+4*period} targ v(dpb) val={0.1*vdd} fall=1 td={tstart+4*period}
.meas tran r_dnb trig v(dnb) val={0.1*vdd} rise=1 td={tstart+4*period} targ v(dnb) val={0.9*vdd} rise=1 td={tstart+4*period}
.meas tran f_dnb trig v(dnb) val={0.9*vdd} fall=1 td={tstart+4*period} targ v(dnb) val={0.1*vdd} fall=1 td={tstart+4*period}
.meas tran r_pc trig v(pc) val={0.1*vdd} rise=1 td={tstart+5*period-3n} targ v(pc) val={0.9*vdd} rise=1 td={tstart+5*period-3n}
.meas tran f_pc trig v(pc) val={0.9*vdd} fall=1 td={tstart+5*period+6n} targ v(pc) val={0.1*vdd} fall=1 td={tstart+5*period+6n}

* PC must rise with P1
.meas tran pc_lead trig v(pc) val={vh} rise=1 td={tstart+5*period-3n} targ v(p1) val={vh} rise=1 td={tstart+5*period-3n}

* DAC lines both pulse, and RS follows RST
.meas tran dp_peak max v(dp) from={tstart+4*period} to={tstart+8*period}
.meas tran dn_peak max v(dn) from={tstart+4*period} to={tstart+8*period}
.meas tran rs_low max v(rs) from={tstart+5*period} to={tstart+8*period}
.meas tran rsb_low min v(rsb) from={tstart+5*period} to={tstart+8*period}

* supply current over two cycles
.meas tran vsupply avg v(vdd) from=0 to=1n
.meas tran idd avg i(VDD) from={tstart+5*period} to={tstart+7*period}

.control
save v(vdd) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(dp) v(dpb) v(dn) v(dnb) v(pc) v(rs) v(rsb) i(VDD)
run

define least(a, b) 0.5*(a + b - abs(a - b))
define most(a, b) 0.5*(a + b + abs(a - b))
let vhalf = 0.5*vsupply
let nonoverlap_ns = 1e9*least(least(no12a, no12b), least(no21a, no21b))
let nonoverlap_tg_ns = 1e9*least(least(t2on, t2bon) - most(t1doff, t1dboff), least(t1on, t1bon) - most(t2doff, t2dboff))
let pd_delay_ns = 1e9*least(least(pd1a, pd1b), least(pd2a, pd2b))
let pd_rise_delay_ns = 1e9*most(pdr1, pdr2)
let phase_width_ns = 1e9*least(least(w1a, w1b), least(w2a, w2b))
let window_ns = 1e9*win2
let edges_p = vector(16)
let edges_p[0] = r_p1
let edges_p[1] = f_p1
let edges_p[2] = r_p1b
let edges_p[3] = f_p1b
let edges_p[4] = r_p1d
let edges_p[5] = f_p1d
let edges_p[6] = r_p1db
let edges_p[7] = f_p1db
let edges_p[8] = r_p2
let edges_p[9] = f_p2
let edges_p[10] = r_p2b
let edges_p[11] = f_p2b
let edges_p[12] = r_p2d
let edges_p[13] = f_p2d
let edges_p[14] = r_p2db
let edges_p[15] = f_p2db
let edge_phase_ns = 1e9*vecmax(edges_p)
let edge_dac_ns = 1e9*most(most(most(r_dp, f_dp), most(r_dn, f_dn)), most(most(r_dpb, f_dpb), most(r_dnb, f_dnb)))
let edge_pc_ns = 1e9*most(r_pc, f_pc)
let pc_lead_ns = 1e9*pc_lead

* overlap of DP with DN and of either with P1, in ns above VDD/2
let dph = v(dp) gt vhalf
let dnh = v(dn) gt vhalf
let p1h = v(p1) gt vhalf
let overlap = dph*dnh + dph*p1h + dnh*p1h
meas tran overlap_s integ overlap from=105n to=205n
let dp_overlap_check = 1e9*overlap_s

let dac_peak_v = least(dp_peak, dn_peak)
let rs_release_ok = (rs_low lt 0.1*vsupply) * (rsb_low gt 0.9*vsupply)
let idd_ua = -1e6*idd

print nonoverlap_ns nonoverlap_tg_ns pd_delay_ns pd_rise_delay_ns phase_width_ns window_ns
print edge_phase_ns edge_dac_ns edge_pc_ns pc_lead_ns dp_overlap_check dac_peak_v rs_release_ok idd_ua
.endc

.end
