# kemslewmod

kemslewmod is a second-order, 1-bit switched-capacitor delta-sigma modulator
for the monitoring ADC of an optical-transceiver chip, on IHP SG13G2 sg13_lv
devices. It runs from 1.08 to 1.32 V over -40 to 105 C with a full scale of
±0.6 V differential. A static pin selects the fast mode (40 MS/s, 156 kHz band
at an oversampling ratio of 128) or the slow mode (5 MS/s, every bias current
at one eighth).

The loop is a Boser-Wooley pair of delaying integrators with feedback to both
and an input feed-in to the second integrator, so the first integrator
carries mostly quantization noise. The first integrator's OTA is a PMOS-input
folded cascode with switched-capacitor common-mode feedback, helped by a
parallel slew-rate enhancer with capacitive boosting. The enhancer drives the
outputs only while the OTA's input is outside its linear range, so gain,
noise and offset stay the OTA's own.

## Block diagram

```
            +--------------------------- Cff feed-in ---------------------------+
            |                                                                   v
 VINP/VINN -+--> [ int1: Cs1, Ci1, ota1 + enhancer ] --O1P/O1N--> [ int2: Cs2, Cff, Ci2, ota2 ] --O2P/O2N--> [ comp ] --D--> DOUT, DOUTB
                        ^                                             ^                                        |
 VREFP/VREFN ----- DAC switches (DP, DN) ---------------------------- DAC switches <--------------------------- D
 CLK, RST ---> [ clkgen ] ---> P1 P1D P2 P2D (and complements), DP DN, PC, RS
 IREF, SLOW --> [ bias ] ---> IB1 (ota1), IBS (enhancer), IB2 (ota2)
```

## Blocks

| Cell | File | Contents | Ports |
|---|---|---|---|
| bias | cells/bias.sp | self-biased cascode master from IREF, mirror tree, SLOW scales every output to 1/8 at the master | VDD VSS IREF SLOW IB1 IBS IB2 |
| ota1 | cells/ota1.sp | PMOS-input folded cascode, SC CMFB, slew-rate enhancer with capacitive boosting and enable | VDD VSS INP INN OUTP OUTN VCM IB IBS EN P1 P1B P2 P2B |
| ota2 | cells/ota2.sp | PMOS-input folded cascode, SC CMFB | VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B |
| comp | cells/comp.sp | StrongARM, buffered SR latch | VDD VSS INP INN CLK Q QB |
| clkgen | cells/clkgen.sp | non-overlapping phases, delayed bottom-plate phases, DAC select, RST buffer | VDD VSS CLK D RST P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB PC RS RSB |
| int1 | assembly/int1.sp | ota1 with Cs1 = 0.5 pF and Ci1 = 1.0 pF a side and their switches | VDD VSS VINP VINN VREFP VREFN VCM VCMI IB1 IBS SRE_EN P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RS RSB O1P O1N |
| int2 | assembly/int2.sp | ota2 with Cs2 = Cff = 0.125 pF and Ci2 = 0.5 pF a side and their switches | VDD VSS O1P O1N VINP VINN VREFP VREFN VCM VCMI IB2 P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RS RSB O2P O2N |
| kemslewmod | assembly/kemslewmod.sp | top level | VDD VSS VINP VINN VREFP VREFN VCM VCMI IREF CLK SLOW SRE_EN RST DOUT DOUTB |

The comparator's latch differs from the first plan, which had a NAND SR latch
on the StrongARM outputs. That latch loaded the two outputs unequally and gave
over 1 mV of hysteresis, so two equal inverters now buffer the outputs and
drive a NOR latch (see doc/failures.rst). The ports are unchanged.

All capacitors are cap_cmim, built from one 125.7 fF unit. The schematics
carry estimated wire loads, with the capacitors' bottom-plate parasitics.

## Operation

| Signal | Level |
|---|---|
| VCM | VDD/2, input, reference and output common mode |
| VREFP, VREFN | VCM ± 0.3 V |
| VCMI | VCM - 0.3 V, the OTAs' input common mode |
| IREF | 10 µA into the pin, both modes |
| CLK | sample clock, 50% duty, high is p1 |
| RST | high for at least 4 cycles before use, and after SLOW or SRE_EN change |
| SRE_EN | high enables the slew-rate enhancer |
| DOUT | 1 for a positive input; the bitstream mean is the input in full scale |

RESULTS_PLACEHOLDER

## Tools

The project needs ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3
with numpy, scipy, pytest and matplotlib, and `signoff`, the sign-off command
that judges the benches against the specification's limits. The last line of
a `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, with its
reason.

## Commands

Simulate the whole modulator at typical in fast mode with a DC input of 0.3 of
full scale, and print the bitstream mean and the power:

    make sim

`make sim CORNER=ss_hot SLOW=1 XIN=-0.5` picks another corner, mode or input.
Run the tests and the whole sign-off, as CI does:

    make test

`make timing` measures the CPU time a clock cycle of the dc deck in both modes.
