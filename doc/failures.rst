Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
went into the circuit, bench or measurement.

Bias tree: slow-mode currents off the 1/8 ratio
-----------------------------------------------

The first bias master was a plain diode with its unit devices switched in and
out by SLOW. In slow mode its drain sat at the low VGS of a device at one
eighth of the current, while the output sinks sat at the drain voltages set by
the blocks they feed, so drain-induced barrier lowering moved the output
currents away from the ratio. The master is now a self-biased cascode (a
resistor of about 20 kΩ between the cascode and mirror gates). Master and
outputs see the same drain voltage in both modes, and SLOW switches gates
only, so no switch carries bias current.

Clock generator: complements skewed from their phases
-----------------------------------------------------

In the first clock generator P1B and P1DB were taken one stage earlier than
P1 and P1D, so each complement led its true line by 0.2 to 0.47 ns and one
device of a transmission gate switched early. Each true line and its
complement now come from one node, one through an inverter and the other
through an always-on transmission gate of the same size. The skew is 12 to
31 ps over the four corners (``benches/clk.sp``, schematic).

Clock generator: bottom plate opening too soon after the top plate
------------------------------------------------------------------

At ff_cold the bottom-plate switches started to open only 0.10 ns after the
top-plate switches, against the 0.2 ns that the timing plan needs. P1D was
delayed by two stages but P1DB by one, and the delay was measured on one
device of the gate only. The delayed copies now come from a single slow
stage (long PMOS) and a sharpening inverter, with aligned complements. The
smallest delay is 0.227 ns at ff_cold (``benches/clk.sp``, schematic).

Clock generator: DAC lines overlapping the next p1
--------------------------------------------------

DP and DN were built two gates behind P2D and were still on 0.098 ns after
P1 turned on at ff_cold. Each DAC line is now one gate from the same
pre-drivers as P2D, and all late lines turn off within 40 ps of each other.

Clock generator: gap lost with NAND phase gates
-----------------------------------------------

To start the transfer sooner, both phase gates were made NANDs straight from
CLK. With 1u/0.13u series NMOS the gap between the phases fell to 0.18 ns at
ff_cold, and NMOS long enough for 0.32 ns stretched it to 0.84 ns at ss_hot,
which gave back all that the shorter path had gained. The delay of long NMOS
spreads 2.7 times between those corners and that of long PMOS 2.3 times. Only
p1's gate is a NAND now, and p2's gate, whose gap leads into the transfer,
is a NOR with long PMOS (settle bench, ota1 extracted).

Settle bench: CLK feedthrough read as resting current
-----------------------------------------------------

Once the phase gates took CLK straight from the pin, the enhancer's resting
current read 30 to 52 nA, against about 1 nA before. The largest value lay
40 to 48 ps before CLK crossed mid-supply at the end of each step, in the
first part of the 100 ps edge, and 0.2 ns earlier the currents were below
1 nA. The rest window now ends 0.2 ns before that crossing and is still
2 ns long.

Comparator: hysteresis from the SR latch load
---------------------------------------------

The first comparator repeated its previous decision for a 1 mV input (and
for 50 µV) at tt, ss_cold and ff_cold. Its NAND latch sat directly on the
StrongARM output nodes and loaded them unequally, depending on the state it
held. Two equal inverters with a low switching threshold now buffer the
outputs, followed by a NOR latch, and every ±1 mV decision right after a
±0.3 V decision of the other sign is correct at the four corners (scratch
comparator testbench, schematic).

Comparator: metastable start
----------------------------

The operating point solves the latch to Q = QB at about 0.65 V, which holds
until the first comparator strobe. In the dc and start-up benches that
strobe falls inside RST, so D is undefined only during reset.

Second OTA: no operating point
------------------------------

The first ota2 stopped with "timestep too small" before the first step. Its
CMFB sense node carried only gates and capacitors, so it had no DC path. A
minimum device held off at VGS = 0 now gives it a leakage path, which the
clocked CMFB overrides.

Second OTA: sinks in triode in slow mode
----------------------------------------

At one eighth of the current the weak diode that made the cascode bias fell
into weak inversion, and the sinks were left with 23 mV across them. A
self-cascode pair (a diode at the cascode's current density over a much
weaker device on the same gate) now makes the cascode bias. The folding nodes
sit at 0.17 to 0.26 V in fast mode and at 0.08 V or more in slow mode.

Second OTA: slewing through the whole integrating phase
-------------------------------------------------------

With a 40 µA tail and 7.5 µA output branches, int2 was still slewing at the
end of p2 and left 2.5 to 3% of its step. The output branches now carry half
the tail (tail 70 µA, branches 35 µA), so the stage slews equally both ways.
This puts ota2 at 156 µA in fast mode against the plan's 60 µA, which the
power rows can afford.

Second OTA: output common mode off by 12 to 19 mV
-------------------------------------------------

The CMFB reference was a cascoded sink whose cascode sat in triode, because
VBN is too low to cascode it, and its finger width differed from the sinks',
which gave a 15% current mismatch. A plain diode reference with the same
2 µm fingers as the sinks brought the common mode within 7 mV.

Second OTA: 37 dB of gain at ss_hot
-----------------------------------

The NMOS cascodes had a gm/gds of about 11 at L = 0.13 µm. Longer sinks
(1 µm) and cascodes (0.5 and 0.3 µm) give 44 dB at ss_hot in fast mode.

Second integrator: feed-in coefficient 12% low at ss_cold
---------------------------------------------------------

The 2u/4u mid-rail transmission gates were tens of kΩ at ss_cold, so Cff did
not charge in p1. They are now 6u/12u, and 12u/24u for the Cff short in p2.

Second integrator: differential offset after reset
--------------------------------------------------

At ss_cold the reset left -36 mV across the outputs because the 0.5 µm
virtual-ground reset switch could not absorb the charge of p2. The switch is
now 2 µm, with a wider output short.

AC benches: 10 GΩ closure moved the operating point
---------------------------------------------------

Gate tunnelling of the OTA input pairs puts 6 to 65 pA into each virtual
ground, which moves it by 65 to 650 mV through 10 GΩ, so the operating point
check of stab2 failed. The closure resistors are now 100 MΩ (in series with
the voltage that the clocked circuit keeps on each capacitor), and the second
pass at ten times that resistance must not move the margin. The closure poles
sit at a few kHz, far below the loops' crossovers.

Whole modulator: no operating point at ss_cold
----------------------------------------------

The operating point of the whole modulator failed at ss_cold (trouble with
node iref), with or without int2, and passed without the clock generator. A
shunt of 10^13 Ω on every node (``.options rshunt=1e13``) let it converge.
That is 0.1 pA a volt, far below any current of the design. After the wider
input switches and the new enhancer the operating point failed again at
ss_cold, in both modes, so the dc deck now ramps the supply over the first
20 ns, as the settle deck does, and starts from the trivial operating point.

Whole modulator: time step too small in the slow mode
-----------------------------------------------------

The dc run at ss_cold in the slow mode stopped 2.6 ns after a CLK rise with
a time step too small at node iref. That node only comes first in the deck:
with ``set ngdebug`` ngspice reports a NaN in the solution, and moving the
bias sources to the end of the deck moved the name to vrefp. Every one of
seven such stops was in the slow mode, nearly all within 2.6 ns of a CLK
rise, and changing the iteration limit, gmin, abstol or vntol left each at
the same instant, while a change of the step sequence moved it. The deck now
integrates with damped trapezoidal steps (``xmu=0.4``), which also take a
third fewer iterations than gear, sets breakpoints every nanosecond of the
supply ramp and every 0.25 ns in the first 2.5 ns of p1, and caps the step
at a 25th of the period. All 22 dc runs of the sign-off finish with it, which
is measured, not proven: another corner or seed could still meet a stop.
``make sine CORNER=tt`` with the same settings stopped the same way in the
fast mode, 89.8 µs into its 104 µs, 0.9 ns after a CLK rise, while the
comparator decides, so the stops are not confined to the slow mode.

A short run meets the stop. The dc deck at tt in the slow mode (0.3 FS),
with one decision breakpoint every 0.5 ns in place of the two sources at
0.25 ns, stops at 50.3009 µs, 0.9 ns after the CLK rise at 50.3 µs, after
about 5 CPU-min (ota1 extracted). With Sparse 1.3 in place of KLU it
stops at the same instant after the same 23765 time points, so the linear
solver is not the cause. After the stop ``show all`` gives a NaN current for
every device, and every retry fails down to a step of 1e-20 s, so the NaN
outlives the rejected step and the device that returned it first cannot be
picked out afterwards. Without any decision breakpoints the run at tt in the
slow mode (0.3 FS) stops as well, at 42.5006 µs, 0.6 ns after a CLK rise.

At the last accepted point of the run with 0.5 ns breakpoints the comparator
is regenerating (PC at 1.03 V, OUTP at 1.108 V and OUTN at 1.122 V) and the
steps are 64 and 76 ps. Its latch regenerates with a time constant of 53 to
62 ps at tt (comparator alone, 40 µV differential input, 1 ps steps,
schematic), so these steps sit where the Newton matrix of the latch can come
close to singular, and PSP has no voltage limiting. Two ways of holding the
step short through the decision were run on the short deck:

- A breakpoint every 20 ps from 0.5 to 1.5 ns after each CLK rise. The run
  finishes, at 2.3 times the CPU time.
- An 8 GHz sine on a capacitor of its own, switched on from each CLK rise
  until OUTP and OUTN are 0.75 VDD apart, which holds the truncation-error
  step near 25 ps there. The run stops at the CLK rise at 50.3 µs itself,
  before the guard turns on and before the comparator is strobed. The same
  guard written without ``abs()`` stops at the same point.

A short step through the decision is therefore not enough on its own, and
the cause is still open. The run with 0.5 ns breakpoints and the guarded run
stop at the same CLK rise although 56 of their first 246 decisions differ,
so the state of the loop does not explain that either. With RST released one
period later, both runs reach their end at 52.45 µs without a stop, so the
instant is not tied to the absolute time. The comparator alone, with an
ideal strobe and the same solver settings, made 4000 decisions on a ±3 mV
differential input without a stop. With ota1's schematic in place of its
extracted netlist, the run without decision breakpoints finishes, but the
step sequence changes with it, so this does not single out ota1. The next
step is to save every node of the short run and to evaluate each block alone
from its state just before 50.3 µs. ``make sine CORNER=tt`` with RST released one
period later ran to its end (83.83 dB), so the sine deck now releases RST
after 5.75 periods. That moves the stop, as every change of the step
sequence does, and does not remove its cause. The entry on a Newton iterate
of thousands of volts in the comparator, below, traces the cause.

Settle measurement: feedthrough counted as sampling error
---------------------------------------------------------

The first p1 sampling measurement took the charge on Cs1 at the internal P1
falling edge and reported 3 mV at tt. By then the top-plate switch had begun
to turn off, and its clock feedthrough (about 1 mV a side, nearly equal on
both sides) was in the sample. The sample is now taken at the CLK fall, just
ahead of the P1 edge, and only from the p1 ahead of the step onwards, because
earlier cycles run while the bias is still coming up. The error at tt is then
under 2 µV.

First integrator: input sampling unsettled at mid-rail
------------------------------------------------------

At ss_cold and 1.08 V both devices of a mid-rail input transmission gate are
close to threshold. With 20u/40u gates the settle bench left 2.0 mV of a
0.3 V step on Cs1 at the end of p1 (the p1 that samples a zero input after
VREFP), against 0.06 mV for 0.01%. Twice the width left 0.10 mV, and three
times (60u/120u) leaves 13 µV. The P1D and P1DB drivers in the clock
generator were doubled to carry the extra gate load (settle bench, ss_cold,
schematic).

First OTA: output common mode 30 to 40 mV off
---------------------------------------------

The folding-node sinks sat at the knee of their drain voltage, the NMOS
reference diode was not cascoded, and the split between fixed and CMFB-driven
sinks was unbalanced. A cascoded reference (VBC) for the CMFB devices, a
10 + 4 unit split and a lower closure resistance in the AC benches brought
the operating point within 8 mV at every corner (stab1 operating point,
schematic).

First OTA: 47 dB of gain at tt
------------------------------

The NMOS devices of sg13_lv have an Early voltage of only about 1.8 V even at
L = 1 µm, which capped the folding node's resistance. The input pair went to
L = 0.3 µm, the sinks to 2 µm and the cascodes to 1 µm, and the folding-node
level was moved. The gain is now 50.4 dB at ss_hot in slow mode, the worst
case (CI run of commit cb83b26, schematic), against 50 dB for the row and
56 dB for the plan's target. A
gain-boosted NMOS cascode is the next step if more is needed.

First OTA: enhancer on at rest in the slow mode
-----------------------------------------------

One of 20 mismatch samples gave 39.4 dB of supply rejection in the slow
mode, against 57 dB or more on the others (CI run of e8b47f4). On that
sample one sourcing output device was on at rest, with its gate 290 mV below
VDD. The threshold sinks were biased from VBN, which comes from IB, while the
enhancer tails come from IBS, a separate output of the bias cell. In the slow
mode both run in weak inversion, and their ratio spread over mismatch far
enough to overcome the 0.6 threshold. The sinks now mirror a copy of IBS
(VBT). Over 100 slow-mode samples on the schematic the largest threshold node
fell from 0.297 V to 0.154 V, and the extracted PSRR is at least 57.1 dB on
all 40 samples of both modes.

First OTA: supply rejection set by the input wiring
---------------------------------------------------

With the outlier mended, the extracted PSRR sat at 49 to 52 dB on every
sample, against 56 to 92 dB on the schematic, so the floor came from the
layout. VDD coupled 5.9 fF more to INN than to INP, and IBS 5.3 fF more to
INP than to INN. The inputs now run on tracks of their own with a VSS track
under them, and their vertical wires run side by side, clear of the others.
Every difference between the two inputs is now below 0.33 fF.

First OTA: clamp leakage at fast, hot and low supply
----------------------------------------------------

At ff, 105 C and 1.08 V ota1 gave 46.2 dB of gain. The folding-node clamps
(10u/0.13u) leaked 3.7 µA, and their 69 µS was the largest load on the
folding nodes. At L = 2u they stay off at rest. The gain there rose to
49.9 dB in the fast mode, and the slow mode, whose sinks sit at their knee
(design review V4), is still at 48.7 dB (listed).

First OTA: folding node slow to recover after slewing
-----------------------------------------------------

During a full step one folding node rose to 0.76 V and took about 5 ns to come
back, which the plan's review had warned about. Small PMOS clamps now hold the
folding nodes near their operating level while the input pair is cut off.

Enhancer: subthreshold tail after slewing
-----------------------------------------

After slewing, the enhancer's output mirrors kept 0.5 to 1 µA of
subthreshold current for about 10 ns, which overshot the output by 1 mV. An
8 µA pull-up on the PMOS mirror gate, a 1:20 first mirror and a lower
threshold now turn the mirrors off sharply.

First integrator: reset short weak at ss_cold
---------------------------------------------

The O1P to O1N short in reset is a mid-rail transmission gate, which is weak
at ss_cold and 1.08 V. It was widened to 8u/16u. The differential output is
still about 20 mV off at RST release at ss_cold, which the first cycles after
reset absorb.

Settle bench: no operating point at ss_cold
-------------------------------------------

With the final OTA the full-supply operating point of the settle deck failed
at ss_cold, and gmin and source stepping, rshunt, nodesets and itl did not
help. The deck now ramps the supply over the first 20 ns, so the
operating point is the trivial one at zero supply.

AC benches: CMFB closure by inductors shorted the outputs
---------------------------------------------------------

Closing the CMFB sense capacitors with inductors, as for Ci, tied OUTP to OUTN
at DC. Two resistors to an averaging node now close that loop, 100 MΩ in the
first pass (at 1 GΩ the leakage at 105 C moved the common mode by 14 mV) and
1 GΩ in the rerun.

ngspice: comparison in a control expression
-------------------------------------------

A ``>`` inside a ``.control`` expression is taken as output redirection. It
created stray files and the measurement failed. Control expressions use
``gt`` and ``lt``.

Whole modulator: lost convergence in slow mode at ss_cold
---------------------------------------------------------

The slow-mode dc run at ss_cold stopped with "timestep too small" at a CLK
rising edge, a different one for each variant tried. A capacitor on IREF, a
tighter tolerance, more iterations, a larger gmin or a looser abstol only
moved the failure. Holding the largest step to 1 ns (it was period/50, 4 ns in
slow mode) let the run finish, with the same mean as the fast mode.
Later the cap gave way to breakpoints every 0.5 ns through the comparator's
decision after each CLK rise, with a truncation-error tolerance of 14 and KLU,
which keeps the step at a fiftieth of the period elsewhere. Neighbouring
settings (a tolerance of 10 or 20 without the breakpoints, a 2 ns step cap)
stopped with a time step too small at node iref.

Enhancer: sinking half four times weaker than the sourcing half
---------------------------------------------------------------

The sinking half first drove the outputs through one 1:50 NMOS mirror whose
25 µm output gate sat straight on the input pair's drain. Most of the boost
charge went into that gate, so the half peaked at 122 to 150 µA while the
sourcing half reached 410 to 670 µA, and the imbalance pushed the output
common mode by 100 to 200 mV in every step. The sinking half now has its gain
in a small first mirror like the sourcing half (NMOS 1:20, PMOS 1:2,
NMOS 1:3, a gain of 120 in all), with an 8 µA hold-off at the PMOS gate and a
4 µA hold-off at the output gate, and the sourcing output was cut to the same
gain of 120. The excursion fell to 50 to 70 mV and the two halves deliver
similar charge. A gain of 200 on both halves overshot and took 21 ns to
settle, because the enhancer turns off about 0.3 ns late, and a gain of 100
missed 10 ns at ss_cold (settle bench, schematic).

Start-up: int1 common mode off at the phase ends at ss_cold
-----------------------------------------------------------

At ss_cold in fast mode the start-up row counts the full run (127 cycles):
int1's output common mode sits 20 to 30 mV above VCM at the end of the
phases, where it is sampled. Averaged over a cycle it is within 1 mV of VCM.
It dips by about 65 mV in every p2 while the bottom plates switch (87 mV with
the enhancer off, so the enhancer is not the cause), and the CMFB then holds
it high for the rest of the cycle. This one is not fixed yet. The candidates
are the timing of the two reference switch paths in int1 and the main OTA's
one-sided slewing (20 µA sourcing against about 130 µA sinking).

First OTA: CMFB refresh gates at threshold at ss_cold
-----------------------------------------------------

The 0.5u/1u refresh transmission gates of ota1's CMFB had both devices at or
below threshold at mid-rail at ss_cold, about 430 kΩ against the refresh
capacitor. The capacitor ended each p2 half recharged, int1's output common
mode sat 20 mV high at the phase ends, and the startup row counted the whole
run. The gates are now 2u/4u, and start-up at ss_cold takes 4 cycles
(startup bench, schematic).

First OTA: output common mode 50 mV low after a sink resize
-----------------------------------------------------------

When the output branches went to 40 µA, the fixed folding sinks were first
widened to 96u to carry the extra current. The CMFB sinks then had to carry
less than their nominal 40 µA, which they only do with their gates below
VBC, so the output common mode settled 50 mV low at ss_hot and the AC benches
refused the operating point. The tail came down to 220 µA instead and the
fixed sinks stayed at 80u, so the CMFB sinks carry their nominal current at
VCM again.

First OTA: longer cascodes for gain cost the phase margin
---------------------------------------------------------

NMOS cascodes at L = 2 µm (48u wide, to keep their density) and a doubled
PMOS unit raised the gain at ss_hot to 52 dB, but the cascodes' gate
capacitance on the folding nodes pulled the p2 phase margin at ff_cold down
to 41° and the 0.6 V step took 13 to 16 ns. The cascodes stayed at L = 1 µm.

Enhancer: idle on the drawn node capacitance
--------------------------------------------

The first cut's enhancer had a 5 µA tail a half and a threshold at 0.8 of it,
tuned with 2 to 6 fF on its nodes. The drawn nodes carry about 20 fF each,
so the boost charge no longer lifted the first mirror above its threshold:
at ss_cold the sinking half peaked at 5 µA and the 0.6 V step took 11.06 ns
on the extracted netlist. With the extracted capacitances added to the
schematic the same run gave 11.5 ns, which let us tune on the schematic. The
tails are now 10 µA with the threshold at 0.6 of them, and the hold-offs are
12 µA and 3 µA (7.2 ns at ss_cold and 9.7 ns at ss_hot, extracted, in the CI
run of e8b47f4).

Enhancer: late turn-off with a low threshold
--------------------------------------------

A threshold at 0.6 of the tail with the last hold-off cut to 2 µA kept the
sinking half on after the output had passed its final value, and at ss_hot
the 0.6 V step overshot by 116 mV before settling in 9.9 ns. A stronger
hold-off at the PMOS gates (12 µA) turns the halves off sooner.

ota1 layout: LVS refuses the probe sources
------------------------------------------

The schematic of ota1 held 0 V sources that the benches read as probes (the
CMFB loop break and the enhancer output currents) and estimated wire loads.
LVS accepts no ideal element inside a drawn cell, so the probes moved into
int1 and ota1 got six more ports (CMC, CMG, SOURCEP, SOURCEN, SINKP, SINKN),
joined there. The wire loads went away with the extraction.

ota1 layout: merged fingers changed the settling
------------------------------------------------

Magic extracts each gate finger of ota1 as a device of its own (305 against
the schematic's 101), and the whole-modulator decks run about 40% slower on
that netlist. Merging the fingers of each device into one multi-finger
device, with the summed widths and junctions, gave the same dc mean at tt and
ran the fast dc deck in 203 CPU-s against 341 CPU-s, but the settle bench's
0.6 V step at ss_cold took 9.28 ns against 7.23 ns on Magic's own netlist, and
the enhancer's peaks rose by a third to a half. The two netlists are not equivalent in
a fast transient, so the benches simulate Magic's netlist, and the CPU-time
target of the dc deck is missed with the drawn ota1.

First OTA: a PSRR outlier in the slow mode
------------------------------------------

After the output branches went to 40 µA, one of the 20 mismatch samples at tt
gave 44.4 dB of PSRR in the slow mode (sample 12, against 55 dB or more for
the others). A wider level device (XNCX from 0.8u to 0.9u), which sets the
folding nodes a little lower, brought that sample to the others' level
(55.3 dB worst of 20) and kept the gain at 50.19 dB at ss_hot in the slow mode. A
higher level (0.7u) made it worse (41.1 dB).

AC benches: the shared pre-run moved an operating point over its edge
---------------------------------------------------------------------

gain, psrr and stab1 were given one shared clocked pre-run
(``benches/prerun.inc``), whose enable and reset drivers differ from the
decks' own only in elements that carry no DC current. In the CI run of
commit f423c0f, psrr's operating point after the pre-run then failed at tt in
the fast mode on mismatch sample 3: dynamic gmin, true gmin and source
stepping all failed, and the transient operating point stopped with a time
step too small. The same sample passes with psrr's own pre-run of commit
d5355ce (61.9 to 73.1 dB on samples 1 to 3), and the same change had
rescued the gain bench at ff devices with wcs passives. Both are the
operating point of design review V8, which converges only through gmin
stepping and sits on an edge of that homotopy. psrr keeps its own pre-run
until the operating points converge directly, and gain, stab1 and the
model's loop deck share the include.

Model: the first integrator clipped where its gain was 6 dB down
----------------------------------------------------------------

The first cut of the real-number model clipped int1's output at twice the
output range that the gain bench reports, and took the finite gain as
Vid = Vo / A(Vo) with the incremental gain at the new level. At ss_hot that
range is 0.155 V a side, where the gain is still about 44 dB, while the loop
swings int1 to about ±0.25 V a side at -6 dBFS. The model gave 38.9 dB of
SNDR there with a third harmonic at -42 dBc, against 78.9 dB for the
transistors. The clip now sits at the end of the measured gain curve, and
the input that the OTA needs for an output level is the integral of 1/A over
the curve, which is what an incremental gain means. The noise-free SNDR at
ss_hot then came within 3 dB of the transistor sine.

Model parameters: noise read at the output and from 1 kHz
---------------------------------------------------------

The first noise estimate integrated int1's output noise from 1 kHz to
100 GHz with the bench's 50 Ω source resistors noisy, and gave 0.53 mV rms a
cycle referred to the input at tt, four times the kT/C of Cs1, which left the
model's SNDR at 72.5 dB. Three things were wrong with it. The output carries
the virtual ground as well as the charge on Ci, which overstates the OTA's
part by (Ci + Cs + Cp) / (Cs + Cp), about 2.1 times. Below 1 MHz the spectrum
rises with flicker noise and the gate current's shot noise into the floating
virtual grounds, which are not thermal noise sampled a cycle. The source
resistors stand for the reference buffer, not the IP. The estimate now reads
the differential voltage across Ci, integrates from 10 MHz (the flicker
share is under 1%) with the band below counted at the 10 MHz density, and
leaves every bench resistor noiseless: 0.25 mV rms at tt, of which 0.13 mV
is the kT/C of Cs1.

Enhancer: slewing past the input's reversal at hot, high supply
----------------------------------------------------------------

The settle bench at 1.32 V and 105 C, which no locked corner joins, took
12.01 ns for the +0.6 V step with ff devices, 11.76 ns with tt and 10.02 ns
with ss, against 10 ns (ota1 extracted, settle bench of the crossings
configuration). Both halves fired at about 430 µA and still drove 260 µA
when int1's input had reversed to -0.09 V, so the output overshot by 0.40 V
and came back on the OTA's own 40 µA branches. The cause was the first
mirror's input node. Once the pair current is gone, only the 6 µA threshold
sink pulls that node down, against the 1:20 mirror's gate and about 20 fF of
wiring, and at 105 C the mirror stops only at a lower gate voltage. At
1.08 V the halves peak lower (234 µA at ss_hot against 385 µA with ss
devices at 1.32 V and 105 C), so the locked corners did not show it.

The fix keeps the structure and its 0.6 threshold ratio. The tails went
from 10 to 30 µA with 18 µA sinks and 9 µm pairs, the first mirrors from
1:20 to 1:10, the PMOS hold-offs from 12 to 24 µA, and the output devices
from a gain of 120 to 50. The node now falls at 0.23 V/ns instead of 0.10 V/ns, the
halves are below 10% of their peak 0.5 to 0.6 ns after the reversal and the
overshoot at ff, 1.32 V and 105 C is 0.21 V. The step takes 8.26 ns there
and 8.17 ns at ss_hot, against 8.77 ns before. On the way, a 20 µA tail with
12 µA sinks and a 1:10 mirror gave 10.56 ns at ff, 1.32 V and 105 C, and
the 24 µA hold-offs on top of it 9.87 ns. A 40 µA tail with a 1:5 mirror
reached 8.48 ns there but 9.43 ns at ss_hot, and a threshold of 0.7 of the
tail 11.24 ns at ss_hot. Each of these was one settle run with ota1
extracted.

Start-up deck: time step too small at ff, 1.32 V and 105 C
-----------------------------------------------------------

With the enhancer of the entry above, the start-up run at ff, 1.32 V and
105 C stopped 2.263 µs into its 4.2 µs, 0.8 ns after a CLK rise, with a time
step too small at node iref. The previous circuit ran to the end there (0 cycles,
13.3 mV). The deck restarted the step every 0.5 ns through the comparator's
decision, the spacing at which the dc deck had stopped at tt. It now uses the
dc deck's breakpoints, every 0.25 ns, and runs to the end at that corner
(0 cycles, 10.0 mV) at 2.6% more CPU time at tt. The entry below traces
the stop.

Whole-modulator decks: a Newton iterate of thousands of volts in the comparator
-------------------------------------------------------------------------------

With the enhancer of the entries above, the first clean-clone CI run stopped
two dc runs (ff_cold in the fast mode at 2.338 µs, 0.65 ns after a CLK rise,
and the fifth mismatch sample at tt in the slow mode at 35.7 µs, 0.9 ns after
one) and the parameter extraction's step deck at ss_cold (514.79 ns, 2.2 ns
after a CLK rise), each with a time step too small at node iref. Each run
stops at the same instant when rerun, and a plain resistor of the same value in
place of the bias cell's rhigh leaves the step deck's stop where it was, now
named at node vcmi. A wrapper around the PSP model's OSDI library, which
reports every device that loads a NaN and every iterate beyond 100 V (a
diagnosis tool, not part of the project), showed the sequence in the step
deck. Up to the stop no iterate of the run passed 100 V. The first try of
the next step, 0.19 ns long, put the test comparator's latch nodes at
-2100 to +2500 V in one Newton iterate. PSP has no limiting, so the next
iterate reached 1e10 V and PSP loaded NaN. ngspice then began each shorter
try from that iterate, so every try down to 3e-22 s failed on the same NaN.
That is why the stops outlive the rejected step and why every device reads
NaN afterwards.

The steps grow into the latch's regeneration because the decks ran with a
truncation-error tolerance of 14, twice ngspice's default. The dc, start-up,
sine and step decks now keep ngspice's 7. With it the two dc runs reach
their end with no iterate beyond 100 V and the step deck with one, from
which Newton recovered, and the dc deck takes about 6% more CPU time at tt
in the fast mode (722 against 679 CPU-s, runs under different loads on this
machine). Breakpoints every 0.1 ns from 0.2 to 1.7 ns after each CLK rise
also ran the two dc runs to the end at about the same cost, but they hold a
fixed window, while DOUT changes 0.8 to 0.9 ns after the CLK rise at
ff_cold and 1.8 to 2.3 ns after it at ss_cold, so they were not kept. Gear integration ran the dc runs to the end at 1.24
times the CPU time, but the step deck already integrates with gear and
stopped. The bitstream means moved by at most two decisions of the 256.
As before, that the decks finish is measured on these runs and CI, not
proven for every corner and seed.

Parameter extraction: DC sweep from a wrong first point
-------------------------------------------------------

With the same enhancer, the sndr bench's DC sweep of int1 at ss_cold, from
-1.3 V to +1.3 V of output level, found its first two points with both
outputs near VSS and the differential output near zero, then jumped to
-1.07 V, so the gain curve did not rise steadily and the bench gave no
figure. Each point after the first starts from the one before, but the
first comes from gmin stepping, not from the operating point that the deck
checks before the sweep. Sweeps from zero output to either end mended the
good circuit (within 6 µV of the old sweep away from the two bad points),
but in the CI run of 20caf35 the planted transfer-switch fault, whose
model must miss the sndr row, landed the same way at zero: two points with
both outputs near VSS, then the right branch, so the bench gave no figure
instead of a miss. Each half now starts 50 mV on the other side of zero,
the post keeps it from zero on, and the two halves must agree within 1 mV
at zero.
