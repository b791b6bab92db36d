* kemslewmod sine: whole modulator, -6 dBFS differential sine at 48.8 kHz, fast mode, 4096 measured cycles
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp
.include $ROOT/assembly/kemslewmod.sp

* Bin 5 of 4096 at 40 MS/s keeps the third harmonic (146.5 kHz) inside the 156 kHz band.
.param period = 25n
.param fin = {5 / (4096 * period)}
.param ramp = 20n
* With RST released after 4.75 periods the run at tt stopped with a time step too small
* 89.8 us in (doc/failures.rst); one period later it runs to the end.
.param release = {5.75 * period}
.param tstop = {release + (64 + 4096 + 0.5) * period}
.param vcm = {vdd / 2}

* supply and bias reference
VVDD vdd 0 pwl(0 0 {ramp} {vdd})
IREF vdd iref pwl(0 0 {ramp} 10u)
RREF vdd iref 10meg

* ramp breakpoints, as in the dc deck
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

* input, 0.15 V peak a side through 100 ohm, on the ramped common mode
VIC inc 0 pwl(0 0 {ramp} {vcm})
VIPS inp inc sin(0 0.15 {fin})
RIP inp vinp 100
VINS inn inc sin(0 -0.15 {fin})
RIN inn vinn 100

* clock, 100 ps edges through 50 ohm, at the supply level; CLK high is p1
VCK ck 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
BCK cks 0 v = v(ck) * v(vdd) / vdd
RCK cks clk 50

* fast mode, enhancer on, RST released in the middle of p1
RSL slow 0 1k
VSE se 0 pwl(0 0 {ramp} {vdd})
RSE se sre_en 1k
VRS rs 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 100p} 0)
RRS rs rst 1k

* decision breakpoints, as in the dc deck
VBK brk 0 pulse(0 1 {period / 2 + 0.25n} 0.25n 0.25n 0.25n {period})
VBL brl 0 pulse(0 1 {period / 2 + 1.25n} 0.25n 0.25n 0.25n {period})

xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi iref clk slow sre_en rst dout doutb kemslewmod

* readout input
CDO dout 0 5f
CDB doutb 0 5f

* solver, as in the dc deck
.options reltol=1e-3 trtol=7 method=trap xmu=0.4
.options klu rshunt=1e13


.save v(clk) v(dout) v(rst)
.tran 0.1n {tstop} 0 {period / 25}
.control
set wr_singlescale
set wr_vecnames
run
wrdata sine.dat v(clk) v(dout) v(rst)
.endc
.end
