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

* ramp breakpoints
* Steps double freely while everything ramps, and one of 3.7 ns across the turn-on of
* the devices left ngspice unable to take the next step (time step too small at about
* 8 ns). A breakpoint every nanosecond of the ramp keeps the steps short there.
VRB rb 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0
+ 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0)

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

* decision breakpoints
* The comparator decides in the first 2 ns of p1. Breakpoints every 0.25 ns there restart
* the step short. With none, slow-mode runs at ff_cold (0.3 FS) and at tt (-0.5 FS) stopped
* with a time step too small at a CLK rise and 0.6 ns after one, and with one every 0.5 ns
* the run at tt (0.3 FS) stopped 0.9 ns after a CLK rise.
VBK brk 0 pulse(0 1 {period / 2 + 0.25n} 0.25n 0.25n 0.25n {period})
VBL brl 0 pulse(0 1 {period / 2 + 1.25n} 0.25n 0.25n 0.25n {period})

xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi iref clk slow sre_en rst dout doutb kemslewmod

* readout input
CDO dout 0 5f
CDB doutb 0 5f

* solver
* The loop needs the bitstream, not 0.01% waveforms, so reltol is loose. trtol stays at
* ngspice's 7. With 14 the steps grew into the comparator's regeneration, where one
* Newton iterate went to thousands of volts and the PSP model, which has no limiting,
* returned NaN. ngspice restarts each shorter step from that iterate, so the run stopped
* (time step too small; "trouble with node iref" names only the first node in deck order).
* Damped trapezoidal integration replaces the configuration's gear because it took over a
* third fewer iterations (measured with trtol=14). Plain trapezoidal rang through the
* reset and left int1 0.8 mV off at RST release in fast mode, and xmu=0.4 damps that.
.options reltol=1e-3 trtol=7 method=trap xmu=0.4

* KLU is kept to the transient decks because it breaks .noise.
.options klu

* A 0.1 pS shunt gives the nodes between open switches a DC path.
.options rshunt=1e13

.save v(clk) v(dout) v(rst) vvdd#branch v(vcmi)
+ v(xdut.xint1.ainp) v(xdut.xint1.ainn) v(xdut.xint2.ainp) v(xdut.xint2.ainn)
* The largest step is a 25th of the period (1 ns fast, 8 ns slow). With a tenth and plain
* trapezoidal, int1's step a cycle came out 0.7 mV off in fast mode.
.tran 0.1n {tstop} 0 {period / 25}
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
