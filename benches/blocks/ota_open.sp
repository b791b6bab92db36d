* kemslewmod model parameters: both OTAs open loop with their outputs held at VCM, output current against input, and their port capacitances
.param vcm = {vdd / 2}
.param vcmi = {vcm - 0.3}

* solver
* With the enhancer disabled its tails are off and its inner nodes float, and at ss_cold two
* points of that sweep fell back to a transient op, 17 of the deck's 21 CPU-s. A 0.1 nS
* shunt on every node keeps them converging and moves Gm, Iomax and the threshold by less
* than 0.01 %.
.options rshunt=1e10

* supply and bias
VVDD vdd 0 {vdd}
IREF vdd iref 10u
RREF vdd iref 10meg
VSL sl 0 {slow * vdd}
RSL sl slow 1k
xbias vdd 0 iref slow ib1 ibs ib2 bias
VCM vcm 0 {vcm}
VEN en 0 {vdd}

* p2 held
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0

* differential input about VCMI, through 0 V sources that carry the input current
VDM dm 0 dc 0 ac 1
VCI cmi 0 {vcmi}
EIP ip cmi dm 0 0.5
EIN in cmi dm 0 -0.5
VIP1 ip inp1 0
VIN1 in inn1 0
VIP2 ip inp2 0
VIN2 in inn2 0

* ota1, its enhancer halves on its outputs as in int1, CMFB gates at the replica level
xo1 vdd 0 inp1 inn1 outp1 outn1 vcm ib1 ibs en p1 p1b p2 p2b cmc cmc srcp srcn snkp snkn ota1
ECM cmc 0 xo1.vbc 0 1
VSRP srcp outp1 0
VSRN srcn outn1 0
VSKP outp1 snkp 0
VSKN outn1 snkn 0

* ota2, CMFB sense node at the sink reference
xo2 vdd 0 inp2 inn2 outp2 outn2 vcm ib2 p1 p1b p2 p2b ota2
ECMD xo2.cmd 0 xo2.vbn 0 1

* held outputs, with a differential ac drive that is switched on for the output capacitance
VOD od 0 dc 0 ac 0
EOP1 outp1 vcm od 0 0.5
EON1 outn1 vcm od 0 -0.5
EOP2 outp2 vcm od 0 0.5
EON2 outn2 vcm od 0 -0.5

* one capacitor unit on its own
VCU cu 0 dc 0 ac 1
XCU cu 0 cap_cmim w=9.1u l=9.1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input and output capacitances a side at 1 MHz, far below every port's pole
op
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let cin1 = imag(i(vip1)) / (0.5 * w)
let cin2 = imag(i(vip2)) / (0.5 * w)
let cunit = -imag(i(vcu)) / w
echo "cin1_f = $&cin1"
echo "cin2_f = $&cin2"
echo "cunit_f = $&cunit"
alter vdm ac = 0
alter vod ac = 1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let cout1 = -imag(i(eop1)) / (0.5 * w)
let cout2 = -imag(i(eop2)) / (0.5 * w)
echo "cout1_f = $&cout1"
echo "cout2_f = $&cout2"

* output current against input, enhancer enabled, then disabled
dc vdm -0.9 0.9 2.5m
let iod1 = i(eop1) - i(eon1)
let iod2 = i(eop2) - i(eon2)
let isrc = i(vsrp) + i(vsrn)
let isnk = i(vskp) + i(vskn)
wrdata open_on.dat iod1 isrc isnk iod2
alter ven dc = 0
dc vdm -0.9 0.9 2.5m
let iod1 = i(eop1) - i(eon1)
let isrc = i(vsrp) + i(vsrn)
let isnk = i(vskp) + i(vskn)
wrdata open_off.dat iod1 isrc isnk
let points = length(iod1)
echo "points = $&points"
.endc
.end
