* kemslewmod dc: whole modulator, DC input, 256 measured cycles after reset
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp
.include $ROOT/assembly/kemslewmod.sp

.param period = {slow > 0.5 ? 200n : 25n}
.param ramp = 20n
.param release = {4.75 * period}
.param tstop = {release + 256.5 * period}
.param vcm = {vdd / 2}

* supply and bias reference
* Every bench level ramps with the supply inside the reset, so the operating point
* at t = 0 is the unpowered circuit and converges without stepping.
VVDD vdd 0 pwl(0 0 {ramp} {vdd})
IREF vdd iref pwl(0 0 {ramp} 10u)
RREF vdd iref 10meg

* references through 50 ohm
VRP refp 0 pwl(0 0 {ramp} {vcm + 0.3})
RRP refp vrefp 50
VRN refn 0 pwl(0 0 {ramp} {vcm - 0.3})
RRN refn vrefn 50
VCM cmo 0 pwl(0 0 {ramp} {vcm})
RCM cmo vcm 50
VCI cmi 0 pwl(0 0 {ramp} {vcm - 0.3})
RCI cmi vcmi 50

* input through 100 ohm a side
VIP inp 0 pwl(0 0 {ramp} {vcm + 0.3 * xin})
RIP inp vinp 100
VIN inn 0 pwl(0 0 {ramp} {vcm - 0.3 * xin})
RIN inn vinn 100

* clock, 100 ps edges through 50 ohm, at the supply level; CLK high is p1
VCK ck 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
BCK cks 0 v = v(ck) * v(vdd) / vdd
RCK cks clk 50

* static pins through 1 kohm; RST released in the middle of p1
VSL sl 0 pwl(0 0 {ramp} {slow * vdd})
RSL sl slow 1k
VSE se 0 pwl(0 0 {ramp} {vdd})
RSE se sre_en 1k
VRS rs 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 100p} 0)
RRS rs rst 1k

* time-step breakpoints
* The comparator decides in the first 2 ns of p1. Breakpoints every 0.5 ns there restart
* the step short, because longer steps across the decision stopped ngspice at ss_cold
* (time step too small at node iref).
VBK brk 0 pulse(0 1 {period / 2 + 0.5n} 0.5n 0.5n 0.5n {period})

xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi iref clk slow sre_en rst dout doutb kemslewmod

* readout input
CDO dout 0 5f
CDB doutb 0 5f

* The loop needs the bitstream, not 0.01% waveforms, and the looser tolerances
* halve the run time. KLU is kept to the transient decks because it breaks .noise.
.options reltol=1e-3 trtol=14
.options klu

* Without a tiny shunt on every node the operating point of the whole modulator
* fails at ss_cold (trouble with node iref), even though the circuit is fine.
.options rshunt=1e13

.save v(clk) v(dout) v(rst) vvdd#branch v(vcmi)
+ v(xdut.xint1.ainp) v(xdut.xint1.ainn) v(xdut.xint2.ainp) v(xdut.xint2.ainn)
* The clock edges and VBK's corners are breakpoints, after which ngspice restarts from a
* short step, so the largest step can grow to a fiftieth of the period in between (4 ns in
* slow mode).
.tran 0.1n {tstop} 0 {period / 50}
.control
set wr_singlescale
set wr_vecnames
run
* OTA input common modes against VCMI
let cmi1 = (v(xdut.xint1.ainp) + v(xdut.xint1.ainn)) / 2 - v(vcmi)
let cmi2 = (v(xdut.xint2.ainp) + v(xdut.xint2.ainn)) / 2 - v(vcmi)
wrdata dc.dat v(clk) v(dout) v(rst) i(vvdd) cmi1 cmi2
.endc
.end
