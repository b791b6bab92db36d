* kemslewmod sine: whole modulator, -6 dBFS differential sine at 48.8 kHz, fast mode, 4096 measured cycles
.include $ROOT/assembly/int1.sp
.include $ROOT/assembly/int2.sp
.include $ROOT/assembly/kemslewmod.sp

* Bin 5 of 4096 at 40 MS/s keeps the third harmonic (146.5 kHz) inside the 156 kHz band.
.param period = 25n
.param fin = {5 / (4096 * period)}
.param release = {4.75 * period}
.param tstop = {release + (64 + 4096 + 0.5) * period}
.param vcm = {vdd / 2}

* supply and bias reference
VVDD vdd 0 pwl(0 0 20n {vdd})
IREF vdd iref 10u
RREF vdd iref 10meg

* references through 50 ohm
VRP refp 0 {vcm + 0.3}
RRP refp vrefp 50
VRN refn 0 {vcm - 0.3}
RRN refn vrefn 50
VCM cmo 0 {vcm}
RCM cmo vcm 50
VCI cmi 0 {vcm - 0.3}
RCI cmi vcmi 50

* input, 0.15 V peak a side through 100 ohm
VIP inp 0 sin({vcm} 0.15 {fin})
RIP inp vinp 100
VIN inn 0 sin({vcm} -0.15 {fin})
RIN inn vinn 100

* clock, 100 ps edges through 50 ohm; CLK high is p1
VCK ck 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
RCK ck clk 50

* fast mode, enhancer on, RST released in the middle of p1
RSL slow 0 1k
VSE se 0 {vdd}
RSE se sre_en 1k
VRS rs 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
RRS rs rst 1k

xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi iref clk slow sre_en rst dout doutb kemslewmod

* readout input
CDO dout 0 5f
CDB doutb 0 5f

* The spectrum needs the bitstream only, so the dc deck's looser tolerance serves.
.options reltol=1e-3

* Without a tiny shunt on every node the operating point of the whole modulator
* fails at ss_cold (trouble with node iref), even though the circuit is fine.
.options rshunt=1e13

.save v(clk) v(dout) v(rst)
.tran 0.1n {tstop} 0 {period / 50}
.control
set wr_singlescale
set wr_vecnames
run
wrdata sine.dat v(clk) v(dout) v(rst)
.endc
.end
