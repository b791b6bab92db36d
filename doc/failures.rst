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
