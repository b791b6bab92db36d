* kemslewmod clk: clock generator timing with switch and DAC loads

.param period = {slow > 0.5 ? 200n : 25n}
.param half = {period / 2}
.param tstart = 5n
.param vh = {vdd / 2}
.param vlo = {0.1 * vdd}
.param vhi = {0.9 * vdd}
.param dlate = 3n
.param ramp = 2n

* cycle k has CLK rising at t1k and falling at t2k
.param t15 = {tstart + 5 * period}
.param t25 = {t15 + half}
.param t16 = {tstart + 6 * period}
.param t26 = {t16 + half}
.param t17 = {tstart + 7 * period}

* supply and inputs
* The supply ramps up before the first clock edge, so the operating point at t = 0 is the
* unpowered circuit and converges without stepping.
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VCLK clks 0 pulse(0 {vdd} {tstart} 100p 100p {half - 100p} {period})
RCLK clks clk 50

* D moves dlate after each CLK rise, as the comparator latch would, and toggles every cycle.
* D is low in the p2 of odd cycles, so DN is chosen in cycle 5 and DP in cycle 6.
VD ds 0 pulse(0 {vdd} {tstart + dlate} 100p 100p {period - 100p} {2 * period})
RD ds d 1k

* RST held for the first three cycles
VRST rsts 0 pwl(0 0 {ramp} {vdd} {tstart + 3 * period + 2n} {vdd} {tstart + 3 * period + 2.1n} 0)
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

.options reltol=1e-4 method=gear
.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(dp) v(dpb) v(dn) v(dnb) v(pc) v(rs) v(rsb) i(VDD)
.tran 5p {tstart + 8 * period} 0 {period / 100}

* edge times in cycles 5 and 6
.meas tran p1on5 when v(p1)={vh} rise=1 td={t15 - 3n}
.meas tran p1bon5 when v(p1b)={vh} fall=1 td={t15 - 3n}
.meas tran p1off5 when v(p1)={vh} fall=1 td={t25 - 3n}
.meas tran p1boff5 when v(p1b)={vh} rise=1 td={t25 - 3n}
.meas tran p1doff5 when v(p1d)={vh} fall=1 td={t25 - 3n}
.meas tran p1dboff5 when v(p1db)={vh} rise=1 td={t25 - 3n}
.meas tran p2on5 when v(p2)={vh} rise=1 td={t25 - 3n}
.meas tran p2bon5 when v(p2b)={vh} fall=1 td={t25 - 3n}
.meas tran p2don5 when v(p2d)={vh} rise=1 td={t25 - 3n}
.meas tran p2dbon5 when v(p2db)={vh} fall=1 td={t25 - 3n}
.meas tran p2off5 when v(p2)={vh} fall=1 td={t16 - 3n}
.meas tran p2boff5 when v(p2b)={vh} rise=1 td={t16 - 3n}
.meas tran p2doff5 when v(p2d)={vh} fall=1 td={t16 - 3n}
.meas tran p2dboff5 when v(p2db)={vh} rise=1 td={t16 - 3n}
.meas tran p1on6 when v(p1)={vh} rise=1 td={t16 - 3n}
.meas tran p1bon6 when v(p1b)={vh} fall=1 td={t16 - 3n}
.meas tran p1don6 when v(p1d)={vh} rise=1 td={t16 - 3n}
.meas tran p1dbon6 when v(p1db)={vh} fall=1 td={t16 - 3n}
.meas tran p1off6 when v(p1)={vh} fall=1 td={t26 - 3n}
.meas tran p1doff6 when v(p1d)={vh} fall=1 td={t26 - 3n}
.meas tran p2on6 when v(p2)={vh} rise=1 td={t26 - 3n}
.meas tran p2off6 when v(p2)={vh} fall=1 td={t17 - 3n}
.meas tran p2doff6 when v(p2d)={vh} fall=1 td={t17 - 3n}
.meas tran p1on7 when v(p1)={vh} rise=1 td={t17 - 3n}

* non-overlap, from the later of a pair turning off to the earlier of the next turning on
.meas tran gap_p1d_p2 param='min(p2on5, p2bon5) - max(p1doff5, p1dboff5)'
.meas tran gap_p2d_p1 param='min(p1on6, p1bon6) - max(p2doff5, p2dboff5)'
.meas tran gap_p1_p2 param='min(p2on5, p2bon5) - max(p1off5, p1boff5)'
.meas tran gap_p2_p1 param='min(p1on6, p1bon6) - max(p2off5, p2boff5)'
.meas tran gap_6 param='min(p2on6 - p1doff6, p1on7 - p2doff6)'
.meas tran gap_phases_ns param='1e9 * min(min(gap_p1d_p2, gap_p2d_p1), gap_6)'

* top plate fully off before the bottom plate starts to open
.meas tran pd1 param='min(p1doff5, p1dboff5) - max(p1off5, p1boff5)'
.meas tran pd2 param='min(p2doff5, p2dboff5) - max(p2off5, p2boff5)'
.meas tran pd_delay_ns param='1e9 * min(pd1, pd2)'
.meas tran pd_rise_ns param='1e9 * max(p1don6 - p1on6, p2don5 - p2on5)'

* skew between each phase and its complement
.meas tran skew1 param='max(abs(p1on5 - p1bon5), abs(p1off5 - p1boff5))'
.meas tran skew1d param='max(abs(p1don6 - p1dbon6), abs(p1doff5 - p1dboff5))'
.meas tran skew2 param='max(abs(p2on5 - p2bon5), abs(p2off5 - p2boff5))'
.meas tran skew2d param='max(abs(p2don5 - p2dbon5), abs(p2doff5 - p2dboff5))'
.meas tran skew_ns param='1e9 * max(max(skew1, skew1d), max(skew2, skew2d))'

* phase widths and the integrating window from p2d on to p2 off
.meas tran width1_ns param='1e9 * min(p1off5 - p1on5, p1off6 - p1on6)'
.meas tran width2_ns param='1e9 * min(p2off5 - p2on5, p2off6 - p2on6)'
.meas tran window_ns param='1e9 * (p2off5 - p2don5)'

* 10 to 90 percent edges
.meas tran r_p1 trig v(p1) val={vlo} rise=1 td={t15 - 3n} targ v(p1) val={vhi} rise=1 td={t15 - 3n}
.meas tran f_p1 trig v(p1) val={vhi} fall=1 td={t25 - 3n} targ v(p1) val={vlo} fall=1 td={t25 - 3n}
.meas tran r_p1b trig v(p1b) val={vlo} rise=1 td={t25 - 3n} targ v(p1b) val={vhi} rise=1 td={t25 - 3n}
.meas tran f_p1b trig v(p1b) val={vhi} fall=1 td={t15 - 3n} targ v(p1b) val={vlo} fall=1 td={t15 - 3n}
.meas tran r_p1d trig v(p1d) val={vlo} rise=1 td={t15 - 3n} targ v(p1d) val={vhi} rise=1 td={t15 - 3n}
.meas tran f_p1d trig v(p1d) val={vhi} fall=1 td={t25 - 3n} targ v(p1d) val={vlo} fall=1 td={t25 - 3n}
.meas tran r_p1db trig v(p1db) val={vlo} rise=1 td={t25 - 3n} targ v(p1db) val={vhi} rise=1 td={t25 - 3n}
.meas tran f_p1db trig v(p1db) val={vhi} fall=1 td={t15 - 3n} targ v(p1db) val={vlo} fall=1 td={t15 - 3n}
.meas tran r_p2 trig v(p2) val={vlo} rise=1 td={t25 - 3n} targ v(p2) val={vhi} rise=1 td={t25 - 3n}
.meas tran f_p2 trig v(p2) val={vhi} fall=1 td={t16 - 3n} targ v(p2) val={vlo} fall=1 td={t16 - 3n}
.meas tran r_p2b trig v(p2b) val={vlo} rise=1 td={t16 - 3n} targ v(p2b) val={vhi} rise=1 td={t16 - 3n}
.meas tran f_p2b trig v(p2b) val={vhi} fall=1 td={t25 - 3n} targ v(p2b) val={vlo} fall=1 td={t25 - 3n}
.meas tran r_p2d trig v(p2d) val={vlo} rise=1 td={t25 - 3n} targ v(p2d) val={vhi} rise=1 td={t25 - 3n}
.meas tran f_p2d trig v(p2d) val={vhi} fall=1 td={t16 - 3n} targ v(p2d) val={vlo} fall=1 td={t16 - 3n}
.meas tran r_p2db trig v(p2db) val={vlo} rise=1 td={t16 - 3n} targ v(p2db) val={vhi} rise=1 td={t16 - 3n}
.meas tran f_p2db trig v(p2db) val={vhi} fall=1 td={t25 - 3n} targ v(p2db) val={vlo} fall=1 td={t25 - 3n}
.meas tran r_pc trig v(pc) val={vlo} rise=1 td={t15 - 3n} targ v(pc) val={vhi} rise=1 td={t15 - 3n}
.meas tran f_pc trig v(pc) val={vhi} fall=1 td={t25 - 3n} targ v(pc) val={vlo} fall=1 td={t25 - 3n}
.meas tran r_dp trig v(dp) val={vlo} rise=1 td={t26 - 3n} targ v(dp) val={vhi} rise=1 td={t26 - 3n}
.meas tran f_dp trig v(dp) val={vhi} fall=1 td={t26 - 3n} targ v(dp) val={vlo} fall=1 td={t26 - 3n}
.meas tran r_dpb trig v(dpb) val={vlo} rise=1 td={t26 - 3n} targ v(dpb) val={vhi} rise=1 td={t26 - 3n}
.meas tran f_dpb trig v(dpb) val={vhi} fall=1 td={t26 - 3n} targ v(dpb) val={vlo} fall=1 td={t26 - 3n}
.meas tran r_dn trig v(dn) val={vlo} rise=1 td={t25 - 3n} targ v(dn) val={vhi} rise=1 td={t25 - 3n}
.meas tran f_dn trig v(dn) val={vhi} fall=1 td={t25 - 3n} targ v(dn) val={vlo} fall=1 td={t25 - 3n}
.meas tran r_dnb trig v(dnb) val={vlo} rise=1 td={t25 - 3n} targ v(dnb) val={vhi} rise=1 td={t25 - 3n}
.meas tran f_dnb trig v(dnb) val={vhi} fall=1 td={t25 - 3n} targ v(dnb) val={vlo} fall=1 td={t25 - 3n}
.meas tran edge_phase_ns param='1e9 * max(max(max(max(r_p1, f_p1), max(r_p1b, f_p1b)), max(max(r_p1d, f_p1d), max(r_p1db, f_p1db))), max(max(max(r_p2, f_p2), max(r_p2b, f_p2b)), max(max(r_p2d, f_p2d), max(r_p2db, f_p2db))))'
.meas tran edge_dac_ns param='1e9 * max(max(max(r_dp, f_dp), max(r_dpb, f_dpb)), max(max(r_dn, f_dn), max(r_dnb, f_dnb)))'
.meas tran edge_pc_ns param='1e9 * max(r_pc, f_pc)'

* DAC select, DN in the p2 of cycle 5 and DP in the p2 of cycle 6
.meas tran dnon5 when v(dn)={vh} rise=1 td={t25 - 3n}
.meas tran dnbon5 when v(dnb)={vh} fall=1 td={t25 - 3n}
.meas tran dnoff5 when v(dn)={vh} fall=1 td={t16 - 3n}
.meas tran dnboff5 when v(dnb)={vh} rise=1 td={t16 - 3n}
.meas tran dpon6 when v(dp)={vh} rise=1 td={t26 - 3n}
.meas tran dpbon6 when v(dpb)={vh} fall=1 td={t26 - 3n}
.meas tran dpoff6 when v(dp)={vh} fall=1 td={t17 - 3n}
.meas tran dpboff6 when v(dpb)={vh} rise=1 td={t17 - 3n}
.meas tran p2don6 when v(p2d)={vh} rise=1 td={t26 - 3n}
.meas tran p2boff6 when v(p2b)={vh} rise=1 td={t17 - 3n}
.meas tran p1don7 when v(p1d)={vh} rise=1 td={t17 - 3n}
.meas tran p1dbon7 when v(p1db)={vh} fall=1 td={t17 - 3n}
.meas tran p1bon7 when v(p1b)={vh} fall=1 td={t17 - 3n}
.meas tran gap_dac_p1_ns param='1e9 * min(min(p1on6, p1bon6) - max(dnoff5, dnboff5), min(p1on7, p1bon7) - max(dpoff6, dpboff6))'
.meas tran gap_dac_p1d_ns param='1e9 * min(min(p1don6, p1dbon6) - max(dnoff5, dnboff5), min(p1don7, p1dbon7) - max(dpoff6, dpboff6))'
.meas tran pd_dac_ns param='1e9 * min(min(dnoff5, dnboff5) - max(p2off5, p2boff5), min(dpoff6, dpboff6) - max(p2off6, p2boff6))'
.meas tran dac_lag_ns param='1e9 * max(max(dnon5, dnbon5) - p2don5, max(dpon6, dpbon6) - p2don6)'
.meas tran dac_skew_ns param='1e9 * max(max(abs(dnon5 - dnbon5), abs(dnoff5 - dnboff5)), max(abs(dpon6 - dpbon6), abs(dpoff6 - dpboff6)))'
.meas tran nonoverlap_ns param='min(gap_phases_ns, gap_dac_p1_ns)'

* the chosen line stays up through p2d, the other stays down from the D change on
.meas tran dn_on_min min v(dn) from={t25 + half / 2} to={t16}
.meas tran dp_on_min min v(dp) from={t26 + half / 2} to={t17}
.meas tran dp_off_max max v(dp) from={t15 + dlate - 0.2n} to={t26}
.meas tran dn_off_max max v(dn) from={t16 + dlate - 0.2n} to={t17 + half}
.meas tran dac_on_v param='min(dp_on_min, dn_on_min)'
.meas tran dac_stray_v param='max(dp_off_max, dn_off_max)'

* PC against P1
.meas tran pcon5 when v(pc)={vh} rise=1 td={t15 - 3n}
.meas tran pcoff5 when v(pc)={vh} fall=1 td={t25 - 3n}
.meas tran pc_skew_ns param='1e9 * max(abs(pcon5 - p1on5), abs(pcoff5 - p1off5))'

* reset lines after release
.meas tran rs_max max v(rs) from={t15} to={t17}
.meas tran rsb_min min v(rsb) from={t15} to={t17}

* supply current over two cycles
.meas tran idd avg i(VDD) from={t15} to={t17}
.meas tran idd_ua param='-1e6 * idd'

.end
