kemslewmod datasheet
====================

kemslewmod is a second-order, 1-bit switched-capacitor delta-sigma modulator
for the monitoring ADC of an optical-transceiver chip, on IHP SG13G2 sg13_lv
devices. It converts a differential voltage of up to ±0.6 V into a bitstream
at 40 MS/s (fast mode, 156 kHz band at an oversampling ratio of 128) or at
5 MS/s with one eighth of every bias current (slow mode, 19.5 kHz band). A
readout block counts the ones of each 256-bit window and flags overload.

The first integrator's OTA is a PMOS-input folded cascode with
switched-capacitor common-mode feedback and a parallel slew-rate enhancer
with capacitive boosting. The enhancer drives the outputs only while the
OTA's input is beyond its linear range, so the gain, noise and offset stay
the OTA's own. It can be switched off with SRE_EN. The design itself is
described in doc/design.rst.

Every figure below names the run that made it and says whether it comes
from the real-number model, from the schematic, or from ota1's extracted
layout (the other cells are always schematics with estimated wire loads).

Block diagram
-------------

::

              +------------------------ Cff feed-in ------------------------+
              |                                                             v
   VINP/VINN -+-> [ int1: Cs1, Ci1, ota1 + enhancer ] -O1-> [ int2: Cs2, Cff, Ci2, ota2 ] -O2-> [ comp ] -D-> DOUT
                            ^                                   ^                               |
   VREFP/VREFN ---- DAC switches (DP, DN) --------------------- DAC switches <------------------ D
   CLK, RST ----> [ clkgen ] -> P1, P1D, P2, P2D and complements, DP, DN, PC, RS
   IREF, SLOW --> [ bias ] ---> IB1 (ota1), IBS (enhancer), IB2 (ota2)
   DOUT, CLK ---> [ readout ] -> bit_q, sum[8:0], sum_valid, ovl

The loop is a Boser-Wooley pair of delaying integrators (a1 = b1 = 0.5,
a2 = b2 = 0.25) with a feed-in of 0.25 of the input to the second
integrator, so the first integrator carries mostly quantization noise. A
DOUT of 1 means a positive input: over 256 cycles the mean of the bits
(+1 and -1) equals the input in units of full scale.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Driven by
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - the chip's analog supply
   * - VINP, VINN
     - input
     - VCM ± 0.3 V at full scale (±0.6 V differential)
     - the sensor front end
   * - VREFP, VREFN
     - input
     - VCM + 0.3 V and VCM - 0.3 V
     - a reference buffer
   * - VCM
     - input
     - VDD / 2
     - a common-mode buffer
   * - VCMI
     - input
     - VCM - 0.3 V, the OTAs' input common mode
     - a common-mode buffer
   * - IREF
     - input
     - 10 µA into the pin in both modes
     - a current reference
   * - CLK
     - input
     - 0 to VDD, 50% duty, 40 MHz (fast) or 5 MHz (slow); high is the sampling phase p1
     - the chip's clock
   * - SLOW
     - input
     - static, high selects the slow mode
     - a control register
   * - SRE_EN
     - input
     - static, high enables the enhancer
     - a control register
   * - RST
     - input
     - high for at least 4 cycles before use and after SLOW or SRE_EN changes
     - the readout logic or a control register
   * - DOUT, DOUTB
     - output
     - 0 to VDD, valid from about 2 ns after the CLK rise to the next CLK rise
     - the comparator's latch

The readout (rtl/readout.sv) is synthesisable logic clocked by CLK.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLK; every register takes its value on the falling edge, in p2, when DOUT is stable
   * - rst_n
     - input
     - asynchronous reset, active low
   * - dout
     - input
     - DOUT
   * - bit_q
     - output
     - DOUT as taken at the last CLK fall
   * - sum[8:0]
     - output
     - number of ones in the last 256-bit window (0 to 256); input = (2 sum / 256 - 1) of full scale
   * - sum_valid
     - output
     - high for one cycle after sum is loaded
   * - ovl
     - output
     - high while the last 64 bits or more were all equal (input near or beyond full scale)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Clock
     - 40 MHz in the fast mode, 5 MHz in the slow mode, 50% duty
   * - Input
     - ±0.6 V differential full scale around VCM; the sign-off rows apply DC inputs of up to ±0.5 FS
   * - Reference current
     - 10 µA

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C),
ss_hot (ss, 1.08 V, 105 C) and ff_cold (ff, 1.32 V, -40 C), with the
passives at their worst case at the slow corners. The crossings of supply,
temperature and passives that these corners leave out are run outside CI
and recorded in doc/crossings.rst.

Bench conditions
----------------

Every bench feeds the references and common modes through 50 Ω and the
input through 100 Ω a side, drives CLK with 100 ps edges through 50 Ω, holds
the static pins through 1 kΩ, and loads DOUT and DOUTB with 5 fF. Every level
ramps with the supply from 0 V. Each block is loaded by its next stage: int1
by int2, int2 by the comparator. The AC benches (gain, psrr, stability) first
clock int1 and int2 for 8 cycles and then hold them in the integrating phase
with the voltages that the clocked cycles left on the capacitors. The real-number
model runs with parameters that its own command extracts at the same corner
from block simulations (ota1 extracted); its thermal noise is an estimate
from .noise.

Results
-------

.. results: generated by python3 -m kemslewmod.results

From ``signoff run signoff/kemslewmod.toml`` on commit 704101a, the CI run of a clean clone. Typical is the value at tt without mismatch nearest the limit, Worst the value nearest the limit over every corner, mode and sample, and Where names the run that gave it. Netlist says what the row's bench simulates: ota1 from its extracted layout wherever the bench holds it, every other cell from its schematic. The Status column is signoff's own wording. Each row's text is in the configuration.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Unit
     - Where
     - Netlist
     - Status
   * - function_typ
     - at least -0.02, at most 0.02
     - 0 (slow=0 xin=-0.5)
     - 0
     - FS
     - tt slow=0 xin=-0.5
     - extracted ota1, the rest schematic
     - met on the schematic
   * - dc_accuracy
     - at least -0.02, at most 0.02
     - 0.0046875 (slow=0 xin=0.3)
     - 0.0046875
     - FS
     - tt slow=0 xin=0.3
     - extracted ota1, the rest schematic
     - met on the schematic
   * - dc_accuracy_mismatch
     - at least -0.02, at most 0.02
     -
     - 0.0046875
     - FS
     - tt slow=1 xin=0.3 sample 3
     - extracted ota1, the rest schematic
     - met on the schematic
   * - power_fast
     - at most 2
     - 0.81827 (slow=0 xin=0.3)
     - 0.81827
     - mW
     - tt slow=0 xin=0.3
     - extracted ota1, the rest schematic
     - met on the schematic
   * - power_slow
     - at most 0.3
     - 0.11674 (slow=1 xin=0.3)
     - 0.11674
     - mW
     - tt slow=1 xin=0.3
     - extracted ota1, the rest schematic
     - met on the schematic
   * - settle_fast
     - at most 10
     - 7.1292 (slow=0 sre=1)
     - 8.1669
     - ns
     - ss_hot slow=0 sre=1
     - extracted ota1, the rest schematic
     - met on the schematic
   * - ota1_gain
     - at least 50
     - 53.18 (slow=0)
     - 50.123
     - dB
     - ss_hot slow=1
     - extracted ota1, the rest schematic
     - met on the schematic
   * - ota1_psrr
     - at least 45
     -
     - 58.156
     - dB
     - tt slow=1 sample 17
     - extracted ota1, the rest schematic
     - met on the schematic
   * - ota1_phase_margin
     - at least 60
     - 69.585 (slow=0)
     - 68.379
     - deg
     - ff_cold slow=0
     - extracted ota1, the rest schematic
     - met on the schematic
   * - ota1_cm_phase_margin
     - at least 45
     - 87.36 (slow=0)
     - 86.723
     - deg
     - ff_cold slow=0
     - extracted ota1, the rest schematic
     - met on the schematic
   * - ota2_phase_margin
     - at least 60
     - 85.044 (slow=1)
     - 84.219
     - deg
     - ff_cold slow=1
     - schematic
     - met on the schematic
   * - ota2_cm_phase_margin
     - at least 45
     - 93.648 (slow=0)
     - 93.325
     - deg
     - ss_hot slow=1
     - schematic
     - met on the schematic
   * - startup
     - at most 64
     - 4 (slow=1)
     - 5
     - cycles
     - ff_cold slow=1
     - extracted ota1, the rest schematic
     - met on the schematic
   * - model_agreement
     - at least -0.01, at most 0.01
     - -0.0078125 (slow=0 xin=0.3)
     - -0.0078125
     - FS
     - tt slow=0 xin=0.3
     - real-number model against the transistors (extracted ota1, the rest schematic)
     - met on the schematic
   * - sndr
     - at least 72
     - 78.195 (slow=0)
     - 77.872
     - dB
     - ss_hot slow=0
     - real-number model, parameters from block runs (extracted ota1, the rest schematic)
     - met on the schematic
   * - sndr_stretch
     - at least 78
     - 78.195 (slow=0)
     - 77.872
     - dB
     - ss_hot slow=0
     - real-number model, parameters from block runs (extracted ota1, the rest schematic)
     - missed on the schematic (stretch)
   * - logic_bench
     - at most 0
     - 0
     - 0
     - failures
     - tt
     - readout RTL around the real-number model
     - met
   * - logic_reset
     - at most 0
     - 0
     - 0
     - bits
     - tt
     - readout RTL around the real-number model
     - met
   * - flow_setup_slack
     - at least 0
     - 6.265
     - 6.265
     - ns
     - tt
     - readout routed by the stock OpenROAD flow
     - met
   * - flow_hold_slack
     - at least 0
     - 0.0986
     - 0.0986
     - ns
     - tt
     - readout routed by the stock OpenROAD flow
     - met
   * - flow_route_violations
     - at most 0
     - 0
     - 0
     - violations
     - tt
     - readout routed by the stock OpenROAD flow
     - met
   * - cm_excursion
     - at most 50
     - 25.378 (slow=0 sre=1)
     - 50.427
     - mV
     - ss_cold slow=0 sre=1
     - extracted ota1, the rest schematic
     - missed on the schematic (stretch)
   * - enhancer_source
     - at least 500
     - 437.8 (slow=0 sre=1)
     - 270
     - uA
     - ss_cold slow=0 sre=1
     - extracted ota1, the rest schematic
     - missed on the schematic (stretch)
   * - enhancer_sink
     - at least 500
     - 369.58 (slow=0 sre=1)
     - 192.73
     - uA
     - ss_cold slow=0 sre=1
     - extracted ota1, the rest schematic
     - missed on the schematic (stretch)
   * - settle_steps
     - at most 8.5
     - 7.9017 (slow=0 sre=1)
     - 8.6535
     - ns
     - ss_hot slow=0 sre=1
     - extracted ota1, the rest schematic
     - missed on the schematic (stretch)
   * - enhancer_balance
     - at most 20
     - 53.668 (slow=0 sre=1)
     - 67.893
     - %
     - ss_cold slow=0 sre=1
     - extracted ota1, the rest schematic
     - missed on the schematic (stretch)
   * - enhancer_rest
     - at most 50
     - 0.59813 (slow=0 sre=1)
     - 2.0741
     - nA
     - ss_hot slow=0 sre=1
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - enhancer_rest_mismatch
     - at most 50
     -
     - 0.65521
     - nA
     - tt slow=0 sre=1 sample 2
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - enhancer_gain_shift
     - at least -0.1, at most 0.1
     - 0.0001 (slow=0)
     - 0.0001
     - dB
     - tt slow=0
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - enhancer_gain_shift_mismatch
     - at least -0.1, at most 0.1
     -
     - -0.0001
     - dB
     - tt slow=1 sample 3
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - enhancer_offset_shift
     - at least -0.2, at most 0.2
     - -4.2225e-08 (slow=1)
     - -6.201e-08
     - mV
     - ss_hot slow=1
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - enhancer_offset_shift_mismatch
     - at least -0.2, at most 0.2
     -
     - 1e-06
     - mV
     - tt slow=1 sample 3
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - clock_nonoverlap
     - at least 0.3
     - 0.49023 (slow=0 sre=1)
     - 0.31875
     - ns
     - ff_cold slow=0 sre=1
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - bottom_plate_delay
     - at least 0.2
     - 0.30665 (slow=0 sre=1)
     - 0.21128
     - ns
     - ff_cold slow=0 sre=1
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - phase_delay
     - at most 1
     - 0.71279 (slow=0 sre=1)
     - 1.096
     - ns
     - ss_hot slow=0 sre=1
     - extracted ota1, the rest schematic
     - missed on the schematic (stretch)
   * - p1_recovery
     - at most 10
     - 5.7154 (slow=0 sre=1)
     - 8.7378
     - ns
     - ss_cold slow=0 sre=1
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - sampling_error
     - at most 0.06
     - 0.014323 (slow=0 sre=1)
     - 0.023192
     - mV
     - ff_cold slow=0 sre=1
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - p1_phase_margin
     - at least 45
     - 68.185 (slow=0)
     - 57.773
     - deg
     - ss_cold slow=0
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - reset_phase_margin
     - at least 45
     - 83.202 (slow=1)
     - 82.57
     - deg
     - ff_cold slow=1
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - int1_range
     - at least 0.26
     - 0.27218 (slow=0)
     - 0.15619
     - V
     - ss_hot slow=0
     - extracted ota1, the rest schematic
     - missed on the schematic (stretch)
   * - reset_input_cm
     - at most 10
     - 2.0126 (slow=0 xin=0.3)
     - 2.9045
     - mV
     - ss_cold slow=0 xin=0.3
     - extracted ota1, the rest schematic
     - met on the schematic (stretch)
   * - int1_output_cm
     - at most 10
     - 12.626 (slow=1)
     - 19.499
     - mV
     - ff_cold slow=1
     - extracted ota1, the rest schematic
     - missed on the schematic (stretch)

.. end of results

The sign-off figures above are all met except our own stretch rows and
goals, which signoff/pending lists with their best figures and the design
review's recorded attempts. The power figures are the whole modulator's
supply and IREF at tt, 0.818 mW in the fast mode and 0.117 mW in the slow
mode.

SNDR from the real-number model
-------------------------------

The sndr rows come from the real-number model with each corner's own
parameters, measured by the block runs of the same CI run: a -6 dBFS sine on
bin 53 of 65,536 cycles (32.3 kHz) after 1,024 cycles of settling, in the
156 kHz band, with a 7-term Blackman-Harris window. The thermal noise that
the model adds is an estimate from .noise (0.21 to 0.27 mV rms a cycle
referred to the input, of which about half is the kT/C of Cs1).

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB), noise estimate included
     - SNDR (dB), noise-free
     - Largest in-band harmonic (dBc)
   * - tt
     - 78.2
     - 85.1
     - -91.0
   * - ss_hot
     - 77.9
     - 83.6
     - -89.6
   * - ss_cold
     - 80.0
     - 85.0
     - -90.8
   * - ff_cold
     - 77.9
     - 84.7
     - -89.5

From the sndr bench of the CI run of commit 704101a (model). The 72 dB row
holds at every corner, and the 78 dB stretch row is missed by about 0.1 dB
at ss_hot and ff_cold, where the noise estimate sets the figure (83.6 and
84.7 dB noise-free).

.. figure:: plots/spectrum_tt.png

   Model spectrum at tt, parameters from the CI run of commit 704101a.

.. figure:: plots/spectrum_ss_hot.png

   Model spectrum at ss_hot, the worst corner, from the same run.

The model is checked against the transistors on a spectrum too. ``python3
-m kemslewmod.model sine FILE --noise-free`` runs the model with the
transistor sine's own record (bin 5 of 4096 cycles after 64 cycles, Hann
window) from the parameter file FILE that the sndr bench wrote, and ``make
sine`` runs the whole modulator in transistors (no device noise in a
transient, so both are noise-free).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dB)
     - Transistors (dB)
     - Model minus transistors (dB)
   * - tt
     - 86.1 (second harmonic -89.2 dBc)
     - 83.8 (third harmonic -85.4 dBc)
     - 2.2
   * - ss_hot
     - 81.4 (third harmonic -83.3 dBc)
     - 78.9 (third harmonic -79.8 dBc)
     - 2.5
   * - ss_cold
     - 81.5 (third harmonic -86.0 dBc)
     - 78.65 (third harmonic -80.8 dBc)
     - 2.9

The model's figures use the parameter files of the CI run of commit 3284c66;
the transistor figures are from ``make sine`` on the same circuit (doc/crossings.rst
gives each run). Both are of the circuit before the enhancer fix of design
review V12; neither side was rerun on the present circuit, whose model is
held against the transistors only at DC, by the model_agreement row of each
CI run. On that earlier circuit the model read 2 to 3 dB better than the transistors at
every corner, within the 3 dB that the comparison allows, and its third
harmonic was 3.5 and 5.2 dB lower at ss_hot and ss_cold. A 4096-cycle record has only 16 bins in the
band, and the ideal loop alone reads 80.2 to 85.2 dB over eight phases of
the sine, so the comparison cannot resolve much less than this. The model
does not yet carry the slower tail that the transistors show after a step
that slews without the enhancer (0.4 V steps at ss_cold left 0.15 and
0.22 mV in the step runs of the first extraction, against a few µV in the
model), which is the likely reason for the lower harmonic.

DC transfer
-----------

``make linearity PARAMS=FILE`` runs the model at 181 DC levels from -0.9 to
+0.9 FS in 0.01 FS steps, 65,536 cycles each, and fits a straight line
through the levels below overload.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Offset (FS)
     - Largest deviation from the line (FS)
     - Overload
   * - tt
     - 1.00000
     - -3e-7
     - 3.6e-5 at 0.13 FS
     - none within ±0.9 FS
   * - ss_hot
     - 1.00002
     - -2e-7
     - 9.4e-5 at 0.13 FS
     - none within ±0.9 FS

From ``make linearity`` with the parameter files of the sndr bench in the CI
run of commit 704101a (model, thermal noise estimate included). The model's
offset is that of its parameters, which the block runs measure without
mismatch. In transistors the untrimmed offset reaches 0.0047 FS at 0.3 FS
(row dc_accuracy), so a reading at DC is limited by offset, not by
linearity.

Curves
------

.. figure:: plots/settle_tt.png

   int1's 0.6 V step, from -0.3 V to +0.3 V differential, at tt in the fast
   mode with the enhancer on and off, from the settle bench with ota1
   extracted (``make plots``). A step that ends beyond int1's output range
   settles later, and the row does not cover it.

.. figure:: plots/gain_curve.png

   ota1's incremental DC gain in int1's integrating phase against the
   differential output level, fast mode, from the block runs of the model's
   parameter extraction with ota1 extracted.

.. figure:: plots/startup_cm.png

   Both integrators' output common modes from the 1 µs supply ramp at
   ss_cold in the fast mode (startup bench, ota1 extracted). The start-up
   row counts the cycles until every later phase-end sample is within
   30 mV of VCM.

.. figure:: plots/ota1_layout.png

   ota1 (OTA, common-mode feedback and enhancer) as drawn by layout/ota1.py.

What the enhancer is worth
--------------------------

The settle bench measures int1's supply energy for the full-scale 0.6 V
transfer, from the start of the transfer until the output is within 0.6 mV
of its final value, and divides it by the energy that the transfer delivers
to its load, E_L of the reference paper (Energy Efficiency in Slew-Rate
Enhanced Single-Stage OTAs for Switched-Capacitor Applications, Section 3,
Eq. 8 to 12, with the OTA's input capacitance left out and the common-mode
sense capacitor as the load).

.. list-table::
   :header-rows: 1

   * - Enhancer
     - Settling time (ns)
     - E_sup (pJ)
     - E_L (pJ)
     - E_sup / E_L
   * - on
     - 7.13
     - 4.72
     - 0.433
     - 10.9
   * - off
     - 12.65
     - 5.92
     - 0.433
     - 13.7

From the two settle runs of ``make plots`` (``signoff sim
signoff/kemslewmod.toml settle --corner tt --at slow=0 --at sre=1``, then
``sre=0``) on the circuit of the enhancer fix (design review V12), ota1
extracted. With the enhancer the transfer settles in 56% of the time and
takes 20% less energy from the supply, because the OTA's standing current
flows for a shorter time.
