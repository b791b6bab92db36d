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
with the voltages that the clocked cycles left on the capacitors. The real
model runs with parameters that its own command extracts at the same corner
from block simulations (ota1 extracted); its thermal noise is an estimate
from .noise.

Results
-------

.. results: generated by python3 -m kemslewmod.results
.. end of results

Curves
------

.. figure:: plots/settle_tt.png

   int1's 0.6 V step at tt in the fast mode with the enhancer on and off,
   from the settle bench with ota1 extracted (``make plots``).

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
     - 8.46
     - 5.02
     - 0.433
     - 11.6
   * - off
     - 12.62
     - 5.90
     - 0.433
     - 13.6

From ``signoff sim signoff/kemslewmod.toml settle --corner tt --at slow=0
--at sre=0,1`` on the circuit and decks of commit a05e13f, ota1 extracted. With
the enhancer the transfer settles in two thirds of the time and takes 15%
less energy from the supply, because the OTA's standing current flows for a
shorter time.
