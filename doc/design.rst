kemslewmod design
=================

kemslewmod is a fully differential, second-order, 1-bit switched-capacitor
delta-sigma modulator on IHP SG13G2 sg13_lv devices. It runs from 1.08 to
1.32 V and -40 to 105 C, at 40 MS/s in the fast mode and at 5 MS/s with one
eighth of every bias current in the slow mode. This note explains how the
circuit is built and why the values are what they are. Measured figures are
in the results table of the README, which names the run that made each one.

Loop
----

We use the Boser-Wooley loop: two delaying integrators, with the 1-bit DAC
fed back to both, and an input feed-in to the second integrator. No adder is
needed in front of the comparator, so the comparator has all of p1 to decide.

.. list-table::
   :header-rows: 1

   * - Stage
     - Sampling capacitor (a side)
     - Integrating capacitor
     - Coefficients
   * - int1
     - Cs1 = 0.5 pF (4 units), input and DAC
     - Ci1 = 1.0 pF (8 units)
     - a1 = b1 = 0.5
   * - int2
     - Cs2 = 0.125 pF from int1 and DAC, Cff = 0.125 pF from the input
     - Ci2 = 0.5 pF (4 units)
     - a2 = b2 = 0.25, c = 0.25

Every capacitor is built from one cap_cmim unit of 9.1 µm by 9.1 µm
(125 fF). The input and the DAC share Cs1 and Cs2, so each DAC coefficient
equals its input coefficient exactly. a1 = 0.5 follows from the 0.6 V
settling step of the specification. The feed-in Cff makes the signal
transfer a plain delay, so int1 carries mostly quantization noise and its
peak at -6 dBFS drops from about ±0.41 V to ±0.26 V a side in the ideal loop
(``kemslewmod/loop.py`` and its tests).

The sign chain is kept in one place. D = 1 means a positive input and
connects the VINP-side bottom plates of Cs1 and Cs2 to VREFP. DOUT = D.

Signal levels
-------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Level
     - Reason
   * - VCM
     - VDD/2
     - input, reference and output common mode
   * - VREFP, VREFN
     - VCM ± 0.3 V
     - full scale is ±0.6 V differential, a bitstream mean of +1 is +FS
   * - VCMI
     - VCM - 0.3 V
     - OTA input common mode; it keeps the PMOS tails in saturation at
       1.08 V and gives the NMOS top-plate switches 0.7 V of drive
   * - IREF
     - 10 µA into the pin
     - in both modes; the bias block divides by eight for the slow mode

Clock phases
------------

One clock CLK at the sample rate is turned into two non-overlapping phases
and a delayed copy of each by ``cells/clkgen.sp``. CLK high is p1.

::

   CLK   ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________/‾‾‾‾‾‾
   P1    ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________/
   P1D   ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________
   P2    ‾‾\_________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   P2D   ‾‾‾‾\_________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   DP/DN ‾‾‾‾\_______________________/‾‾‾‾‾‾ (the one D selects)

In p1 the top plates of Cs1 and Cs2 go to VCMI and their bottom plates to
the input (int1) or to int1's output (int2). In p2 the top plates go to the
OTA inputs and the bottom plates to the reference that D selects. The top
plate always opens before its bottom plate (P1 before P1D, and P2 before
P2D and the reference lines), so the charge that is kept does not depend on
the bottom-plate switches.

The transfer starts when both P2 and the selected reference line have
closed, so those two start together. Each phase gate takes CLK straight
from the pin: P1 is a NAND of CLK and P2B and ends two gates after the CLK
fall, and P2 is a NOR of CLK and P1 whose long series PMOS set the gap
before it. The reference lines are complex gates that start from P2's
pre-driver and end from P2D's, so they close with P2 and open with P2D. The
one ordering left to the gap is that P1D must have opened before P2 and the
references close, and the gap covers it by 0.11 ns at ff_cold. The settle
bench prints the delay from the CLK fall to the start of the transfer, the
shortest of the four gaps that must not overlap (top plates p1 to p2 and
back, bottom plates p1d to the references and back) and the shortest delay
of a bottom plate behind its top plate.

The comparator is strobed at the p1 rise and its latch holds D for the
next p2. RST connects each OTA input to VCMI and shorts the outputs, so the
integrating capacitors keep their common-mode charge through a reset.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - bias
     - self-biased cascode master from IREF, SLOW switch at the master,
       20 µA (IB1), 5 µA (IBS) and 10 µA (IB2) in the fast mode
   * - ota1
     - PMOS-input folded cascode, switched-capacitor CMFB, slew-rate
       enhancer with capacitive boosting and enable
   * - ota2
     - PMOS-input folded cascode with its CMFB on the sinks
   * - comp
     - StrongARM latch, its outputs buffered into a NOR latch
   * - clkgen
     - non-overlap generator, bottom-plate delays, drivers, DAC select and
       RST buffer

The integrators (``assembly/int1.sp``, ``assembly/int2.sp``) carry the
switches and capacitors around the OTAs, and ``assembly/kemslewmod.sp`` joins
them into the top cell.

ota1 has six ports beyond the plan's: CMC and CMG (the CMFB sense node and
the CMFB gates) and SOURCEP, SOURCEN, SINKP and SINKN (the outputs of the
enhancer halves). They are joined to each other and to OUTP and OUTN in
int1, through 0 V sources that the benches read. The layout is compared with
the schematic by LVS, which accepts no source inside the cell, so the probe
points had to move one level up.

First integrator
----------------

The first OTA settles a 0.6 V differential step, from -0.3 V to +0.3 V, into
0.6 mV within 10 ns of the CLK fall at every corner. The budget splits that
time into the phase and switch delay, the slewing carried by the enhancer and
the linear settling of the OTA.

Input pair and tail. The pair is 110u/0.3u (16 fingers a side) in weak
inversion, so gm is close to its best for the current, and 0.3 µm keeps
enough output resistance for the gain. The tail is 220 µA (11 units of the
20 µA PMOS unit). The output branches carry 40 µA each. During a transfer
the whole tail runs into one folding node, so the output of the other side
is pulled down by the sink while its own source delivers only 40 µA. With
the first cut's 260 µA tail and 20 µA branches the output common mode fell
by 60 to 100 mV in every step, and the falling output ran into the NMOS
cascode's knee. The present split pulls the common mode down by 70 µA
instead of 110 µA, and the 0.6 V step at ss_cold settled 2 ns sooner on the
schematic.

Gain. The gain is set by the folding node conductance (the sinks at L = 2 µm,
the CMFB sinks at L = 1 µm and the input pair) against the cascode's own
gain. At 1.08 V and 105 C the four stacked devices need about 0.65 V of
saturation voltage together, which leaves little more than 0.2 V a side for
the output. The gain meets the specification's 50 dB in both modes at the
four sign-off corners. In the slow mode at 1.08 V and 105 C it fails with ff
and with tt devices (listed). We did not reach our own goal of 52 dB, nor the
0.26 V output range, at ss_hot. The attempts are listed in the design
review.

CMFB. The sense capacitors sit across the outputs and the refresh capacitors
are recharged to VCM - VBC in p2. The refresh switches are 2u/4u
transmission gates, because 0.5u/1u gates had both devices at threshold at
ss_cold and left the refresh capacitors half charged.

Top-plate dummies. The 8u top-plate switches close onto the virtual grounds
at every P2 rise, and their channel charge lifted both virtual grounds by
about 20 mV. An 8u dummy on P2B on each side returns that charge.

Slew-rate enhancer
------------------

The enhancer has two halves, each a PMOS pair on the OTA inputs with a 30 µA
tail and a boost capacitor on its tail node. A pair drain feeds an NMOS diode
in parallel with a threshold sink of 18 µA, 0.6 of the tail, so the half stays
off until one side of the pair carries more than the sink. The threshold
sinks mirror a copy of the enhancer's own 5 µA unit (node VBT), so the
threshold is a ratio within one bias chain. The pair is sized for moderate
inversion, so the threshold falls inside the OTA's linear input range. When an input step pulls the tail node down, the boost capacitor
discharges through the conducting device and charges the mirror gates far
faster than the tail current alone could.

The sourcing half mirrors NMOS 1:10 into PMOS 1:5 onto the outputs. The
sinking half mirrors NMOS 1:10 into PMOS 1:2 into NMOS 1:2.5. Both have a
current gain of 50. With PMOS input pairs, a sourcing path always has an
even number of mirrors and a sinking path an odd number, so the two halves
cannot share one structure. Hold-off currents (24 µA at the PMOS gates and
3 µA at the last NMOS gate) cut each half off sharply once its input falls
back below the threshold, and keep its resting output current at a few nA
at the sign-off corners (about 0.1 µA with ff devices at 105 C).

The turn-off sets the tail current. Once int1's input reverses, a pair drain
is pulled down only by its threshold sink, and at 105 C the first mirror
needs its gate lower before it stops. Each such node carries the small gate
of the 1:10 mirror and about 20 fF of drawn wiring, so the 18 µA sink brings
the halves below 10% of their peak within about 0.6 ns of the reversal at
ff, 1.32 V and 105 C, where they peak near 550 µA. The gain of 50 is set
between two ends. At 1.32 V and 105 C more gain overshoots the step, and at
ss_hot, where the halves peak near 290 µA at 1.08 V, less gain leaves the
step slewing longer. The larger tails and hold-offs raise the whole
modulator's power at tt from 0.768 to 0.818 mW in the fast mode and from
0.110 to 0.117 mW in the slow mode (the power rows of the CI runs of
023be40 and 704101a).

Second integrator and comparator
--------------------------------

ota2 is a smaller PMOS-input folded cascode with a 70 µA tail and 35 µA output
branches, whose CMFB acts on its sinks. It drives Ci2 and the comparator.
Its input sees int1's output through Cs2 and the input through Cff. Both
share one top plate a side. The comparator is a StrongARM latch clocked by
PC, a copy of P1. Two equal inverters buffer its outputs into a NOR latch
that holds D for the next p2.

Layout of ota1
--------------

``layout/ota1.py`` draws ota1 from the kit's PCells, one device at a time,
in rows that are centred on the cell's axis, and wires them with straight
Metal2 drops, Metal3 tracks and Metal4 spines. Every width, length and finger
count is read from ``cells/ota1.sp``, so a resize needs no edit of the
script. The input pair is split into two halves a side and cross-coupled
over two rows with dummies at the ends. The folding sinks are cross-coupled
over two rows. The CMFB capacitors are placed symmetrically about the axis,
and the matched devices of each pair sit side by side in the same
orientation. ``make layout`` writes ``build/ota1.gds``, and
``doc/plots/ota1_layout.png`` shows it.

Our own rule script ``layout/rules.py`` measures two of the kit's rules on
that GDS in CI: every part of an N+ area outside a well lies within 20 µm of
a substrate tie (LU.b), and the space beside a wide line on Metal1 to Metal5
and TopMetal2.

Real-number model and readout
-----------------------------

Long records (the SNDR over 65,536 cycles, the DC transfer) cannot be run in
transistors, so a real-number model in ``model/`` runs them in Verilator.
Each cycle, int1 samples the input with the p1 sampling error that the
transistors show for that input level and previous decision. In p2 the
charge redistribution puts a step dVi(0+) on the OTA's input, which then
slews at the OTA's current (plus the enhancer's once the input is above its
threshold and its turn-on delay has passed) until it is inside Vdmax, and
then settles exponentially, as the two-region model of the reference paper
has it (Energy Efficiency in Slew-Rate Enhanced Single-Stage OTAs for
Switched-Capacitor Applications, Section 2.1, Eq. 1). The residue at the end
of the transfer is the settling error. The finite gain enters through the
input that the OTA needs to hold each output level, the integral of 1/A over
the measured incremental gain curve. int2 and the comparator follow the same
pattern, and each integrator adds seeded Gaussian noise of the size that
.noise gives (an estimate, since ngspice has no periodic noise analysis).

Every parameter is measured at the run's own corner by three short block
decks in ``benches/blocks/``: ota1 and ota2 open loop for Iod(Vid), Gm,
Iomax and Vdmax; int1 and int2 in their DC-closed integrating phase for the
gain curves, offsets and noise; and the clocked int1 with its clock
generator for step responses of 0.1 to 0.6 V with the enhancer on and off,
the enhancer's threshold and delays, the sampling error and a second
comparator on small inputs. Nothing is fitted to a loop-level figure.

The readout takes DOUT on the CLK fall, half a period after the decision,
and counts ones over 256-bit windows. A 256-cycle sum gives the input to
1/128 of full scale, which is what a monitoring ADC reads at DC.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - How it was met
   * - ota1
     - tail 220 µA, output branches 40 µA each
     - the enhancer carries the slewing, so the tail only sets gm
   * - enhancer at rest
     - at most 50 nA from either half
     - the threshold sinks hold every mirror off; our own rows
       enhancer_rest and enhancer_rest_mismatch
   * - settling of int1
     - 10 ns from the CLK fall, extracted
     - about 1.1 ns of phase and switch delay at the slow corners, the rest
       slewing and linear settling; rows settle_fast and settle_steps
   * - power
     - 2.0 mW fast, 0.3 mW slow
     - rows power_fast and power_slow
   * - whole-modulator run
     - at most 1.0 CPU-s a clock cycle on one thread
     - ``make timing``; the README records the figures
