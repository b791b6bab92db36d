* kemslewmod startup: whole modulator from a 1 us supply ramp, RST low, 128 cycles after it
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp
.include $ROOT/assembly/kemslewmod.sp

.param period = {slow > 0.5 ? 200n : 25n}
.param ramp = 1u
.param tstop = {ramp + 128 * period}
.param vcm = {vdd / 2}

* every bench level ramps with the supply
VVDD vdd 0 pwl(0 0 {ramp} {vdd})
IREF vdd iref pwl(0 0 {ramp} 10u)
RREF vdd iref 10meg
VRP refp 0 pwl(0 0 {ramp} {vcm + 0.3})
RRP refp vrefp 50
VRN refn 0 pwl(0 0 {ramp} {vcm - 0.3})
RRN refn vrefn 50
VCM cmo 0 pwl(0 0 {ramp} {vcm})
RCM cmo vcm 50
VCI cmi 0 pwl(0 0 {ramp} {vcm - 0.3})
RCI cmi vcmi 50

* input at 0.3 FS
VIP inp 0 pwl(0 0 {ramp} {vcm + 0.09})
RIP inp vinp 100
VIN inn 0 pwl(0 0 {ramp} {vcm - 0.09})
RIN inn vinn 100

* the clock runs through the ramp
VCK ck 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
BCK cks 0 v = v(ck) * v(vdd) / vdd
RCK cks clk 50
VSL sl 0 pwl(0 0 {ramp} {slow * vdd})
RSL sl slow 1k
VSE se 0 pwl(0 0 {ramp} {vdd})
RSE se sre_en 1k
RRS rst 0 1k

* decision breakpoints, as in the dc deck
* Breakpoints every 0.5 ns through the decision stopped ngspice at ff, 1.32 V and 105 C
* (time step too small at node iref, 0.8 ns after a CLK rise).
VBK brk 0 pulse(0 1 {period / 2 + 0.25n} 0.25n 0.25n 0.25n {period})
VBL brl 0 pulse(0 1 {period / 2 + 1.25n} 0.25n 0.25n 0.25n {period})

xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi iref clk slow sre_en rst dout doutb kemslewmod
CDO dout 0 5f
CDB doutb 0 5f

* Common modes within 30 mV need no 0.01% waveforms, so the loose reltol serves; trtol
* stays at ngspice's 7, as in the dc deck. KLU is kept to the transient decks because it
* breaks .noise.
.options reltol=1e-3 trtol=7
.options klu

* Without a tiny shunt on every node the operating point of the whole modulator
* fails at ss_cold (trouble with node iref), even though the circuit is fine.
.options rshunt=1e13

.save v(vdd) v(clk) v(vcm) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
* The clock edges and VBK's corners are breakpoints, after which ngspice restarts from a
* short step, so the largest step can grow to a fiftieth of the period in between (4 ns in
* slow mode).
.tran 0.1n {tstop} 0 {period / 50}
.control
set wr_singlescale
set wr_vecnames
run
let cm1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
let cm2 = (v(xdut.o2p) + v(xdut.o2n)) / 2
wrdata startup.dat v(vdd) v(clk) v(vcm) cm1 cm2
.endc
.end
