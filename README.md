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
noise and offset stay the OTA's own. The datasheet is doc/datasheet.rst,
the design is explained in doc/design.rst, the review findings and their fixes are in
doc/design_review.rst, and the failures met on the way are in
doc/failures.rst.

## Quick start

The tests of the measurement code, the ideal loop, the real-number model, the
parameter extraction, the readout's report parsers and the rule script take
about a minute (the first run also builds the model in Verilator):

    make check

The whole check that CI runs (tests, ota1's layout and our own rule check on
it, both sign-offs, and the pending list) is

    make test

and `make help` lists every target. `make sim` simulates the whole modulator
in transistors at typical in fast mode with a DC input of 0.3 of full scale
and prints the bitstream mean and the power (a few CPU-minutes, see
Simulation time below). `make sim CORNER=ss_hot SLOW=1 XIN=-0.5` picks another
corner, mode or input. The row lines after the `dc` line judge every row at
these settings, so the slow-mode power row shows as missed in a fast-mode run.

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

## Pins

| Pin | Direction | Level | Driven by |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | the chip's analog supply |
| VINP, VINN | input | VCM ± 0.3 V at full scale | the sensor front end, 100 Ω a side in the benches |
| VREFP, VREFN | input | VCM + 0.3 V, VCM - 0.3 V | a reference buffer, 50 Ω in the benches |
| VCM | input | VDD/2 | a common-mode buffer, 50 Ω |
| VCMI | input | VCM - 0.3 V | a common-mode buffer, 50 Ω; the OTAs' input common mode |
| IREF | input | 10 µA into the pin, both modes | a current reference |
| CLK | input | 0 to VDD, 50% duty, 40 or 5 MHz; high is p1 | the chip's clock, 100 ps edges through 50 Ω in the benches |
| SLOW | input | static, high for the slow mode | a control register, through 1 kΩ |
| SRE_EN | input | static, high enables the enhancer | a control register, through 1 kΩ |
| RST | input | high for at least 4 cycles before use and after SLOW or SRE_EN change | the readout logic |
| DOUT, DOUTB | output | 0 to VDD; DOUT is 1 for a positive input | the comparator latch, 5 fF of load in the benches |

## Blocks

| Cell | File | Contents | Ports |
|---|---|---|---|
| bias | cells/bias.sp | self-biased cascode master from IREF, mirror tree, SLOW scales every output to 1/8 at the master | VDD VSS IREF SLOW IB1 IBS IB2 |
| ota1 | cells/ota1.sp | PMOS-input folded cascode, SC CMFB, slew-rate enhancer with capacitive boosting and enable; drawn in layout/ota1.py | VDD VSS INP INN OUTP OUTN VCM IB IBS EN P1 P1B P2 P2B CMC CMG SOURCEP SOURCEN SINKP SINKN |
| ota2 | cells/ota2.sp | PMOS-input folded cascode, SC CMFB | VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B |
| comp | cells/comp.sp | StrongARM, buffered latch | VDD VSS INP INN CLK Q QB |
| clkgen | cells/clkgen.sp | non-overlapping phases, delayed bottom-plate phases, DAC select, RST buffer | VDD VSS CLK D RST P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB PC RS RSB |
| int1 | assembly/int1.sp | ota1 with Cs1 = 0.5 pF and Ci1 = 1.0 pF a side and their switches | VDD VSS VINP VINN VREFP VREFN VCM VCMI IB1 IBS SRE_EN P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RS RSB O1P O1N |
| int2 | assembly/int2.sp | ota2 with Cs2 = Cff = 0.125 pF and Ci2 = 0.5 pF a side and their switches | VDD VSS O1P O1N VINP VINN VREFP VREFN VCM VCMI IB2 P1 P1B P1D P1DB P2 P2B P2D P2DB DP DPB DN DNB RS RSB O2P O2N |
| kemslewmod | assembly/kemslewmod.sp | top level | VDD VSS VINP VINN VREFP VREFN VCM VCMI IREF CLK SLOW SRE_EN RST DOUT DOUTB |

ota1's last six ports are the CMFB sense node and gates and the outputs of
the two enhancer halves. int1 joins them through 0 V sources that the benches
read, because LVS accepts no source inside the drawn cell. All capacitors are
cap_cmim, built from one 125.7 fF unit. ota1 is simulated from its extracted
layout; the other cells are schematics with estimated wire loads.

## Bench conditions

| Bench | What it drives | Sources and loads |
|---|---|---|
| dc, startup, sine | the whole modulator | references and common modes through 50 Ω, input through 100 Ω a side, CLK with 100 ps edges through 50 Ω, IREF 10 µA with 10 MΩ across, static pins through 1 kΩ, 5 fF on DOUT and DOUTB; every level ramps with the supply |
| settle | int1 with the clock generator, int2 and the comparator as its load | as dc, with the comparator decision D driven through 1 kΩ in place of the loop |
| gain, psrr, stab1 | int1 held in p2 with int2 as its load, after 8 clocked cycles | the phases through 1 kΩ; each Ci closed at DC through a 1 MH inductor in series with the voltage that the clocked cycles left on it, the CMFB sense node through 10 or 100 MΩ to its clocked voltage |
| enhancer | int1 held in p2 with int2 as its load | the phases through 1 kΩ; each Ci closed at DC through a 1 MH inductor in series with VCM - VCMI, the CMFB sense node through 100 MΩ to VCM - VBC |
| stab2 | int2 held in p2 | as stab1, with 100 MΩ closures |
| ota (ota1's own configuration) | ota1 alone on the extracted netlist | the integrating and sampling capacitors of int1 and int2's sampling capacitors as its load |

## Results

<!-- results: generated by python3 -m kemslewmod.results -->

From `signoff run signoff/kemslewmod.toml` on commit 704101a, the CI run of a clean clone. Typical is the value at tt without mismatch nearest the limit, Worst the value nearest the limit over every corner, mode and sample, and Where names the run that gave it. Netlist says what the row's bench simulates: ota1 from its extracted layout wherever the bench holds it, every other cell from its schematic. The Status column is signoff's own wording. Each row's text is in the configuration.

| Row | Limit | Typical | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typ | at least -0.02, at most 0.02 | 0 (slow=0 xin=-0.5) | 0 | FS | tt slow=0 xin=-0.5 | extracted ota1, the rest schematic | met on the schematic |
| dc_accuracy | at least -0.02, at most 0.02 | 0.0046875 (slow=0 xin=0.3) | 0.0046875 | FS | tt slow=0 xin=0.3 | extracted ota1, the rest schematic | met on the schematic |
| dc_accuracy_mismatch | at least -0.02, at most 0.02 |  | 0.0046875 | FS | tt slow=1 xin=0.3 sample 3 | extracted ota1, the rest schematic | met on the schematic |
| power_fast | at most 2 | 0.81827 (slow=0 xin=0.3) | 0.81827 | mW | tt slow=0 xin=0.3 | extracted ota1, the rest schematic | met on the schematic |
| power_slow | at most 0.3 | 0.11674 (slow=1 xin=0.3) | 0.11674 | mW | tt slow=1 xin=0.3 | extracted ota1, the rest schematic | met on the schematic |
| settle_fast | at most 10 | 7.1292 (slow=0 sre=1) | 8.1669 | ns | ss_hot slow=0 sre=1 | extracted ota1, the rest schematic | met on the schematic |
| ota1_gain | at least 50 | 53.18 (slow=0) | 50.123 | dB | ss_hot slow=1 | extracted ota1, the rest schematic | met on the schematic |
| ota1_psrr | at least 45 |  | 58.156 | dB | tt slow=1 sample 17 | extracted ota1, the rest schematic | met on the schematic |
| ota1_phase_margin | at least 60 | 69.585 (slow=0) | 68.379 | deg | ff_cold slow=0 | extracted ota1, the rest schematic | met on the schematic |
| ota1_cm_phase_margin | at least 45 | 87.36 (slow=0) | 86.723 | deg | ff_cold slow=0 | extracted ota1, the rest schematic | met on the schematic |
| ota2_phase_margin | at least 60 | 85.044 (slow=1) | 84.219 | deg | ff_cold slow=1 | schematic | met on the schematic |
| ota2_cm_phase_margin | at least 45 | 93.648 (slow=0) | 93.325 | deg | ss_hot slow=1 | schematic | met on the schematic |
| startup | at most 64 | 4 (slow=1) | 5 | cycles | ff_cold slow=1 | extracted ota1, the rest schematic | met on the schematic |
| model_agreement | at least -0.01, at most 0.01 | -0.0078125 (slow=0 xin=0.3) | -0.0078125 | FS | tt slow=0 xin=0.3 | real-number model against the transistors (extracted ota1, the rest schematic) | met on the schematic |
| sndr | at least 72 | 78.195 (slow=0) | 77.872 | dB | ss_hot slow=0 | real-number model, parameters from block runs (extracted ota1, the rest schematic) | met on the schematic |
| sndr_stretch | at least 78 | 78.195 (slow=0) | 77.872 | dB | ss_hot slow=0 | real-number model, parameters from block runs (extracted ota1, the rest schematic) | missed on the schematic (stretch) |
| logic_bench | at most 0 | 0 | 0 | failures | tt | readout RTL around the real-number model | met |
| logic_reset | at most 0 | 0 | 0 | bits | tt | readout RTL around the real-number model | met |
| flow_setup_slack | at least 0 | 6.265 | 6.265 | ns | tt | readout routed by the stock OpenROAD flow | met |
| flow_hold_slack | at least 0 | 0.0986 | 0.0986 | ns | tt | readout routed by the stock OpenROAD flow | met |
| flow_route_violations | at most 0 | 0 | 0 | violations | tt | readout routed by the stock OpenROAD flow | met |
| cm_excursion | at most 50 | 25.378 (slow=0 sre=1) | 50.427 | mV | ss_cold slow=0 sre=1 | extracted ota1, the rest schematic | missed on the schematic (stretch) |
| enhancer_source | at least 500 | 437.8 (slow=0 sre=1) | 270 | uA | ss_cold slow=0 sre=1 | extracted ota1, the rest schematic | missed on the schematic (stretch) |
| enhancer_sink | at least 500 | 369.58 (slow=0 sre=1) | 192.73 | uA | ss_cold slow=0 sre=1 | extracted ota1, the rest schematic | missed on the schematic (stretch) |
| settle_steps | at most 8.5 | 7.9017 (slow=0 sre=1) | 8.6535 | ns | ss_hot slow=0 sre=1 | extracted ota1, the rest schematic | missed on the schematic (stretch) |
| enhancer_balance | at most 20 | 53.668 (slow=0 sre=1) | 67.893 | % | ss_cold slow=0 sre=1 | extracted ota1, the rest schematic | missed on the schematic (stretch) |
| enhancer_rest | at most 50 | 0.59813 (slow=0 sre=1) | 2.0741 | nA | ss_hot slow=0 sre=1 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| enhancer_rest_mismatch | at most 50 |  | 0.65521 | nA | tt slow=0 sre=1 sample 2 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| enhancer_gain_shift | at least -0.1, at most 0.1 | 0.0001 (slow=0) | 0.0001 | dB | tt slow=0 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| enhancer_gain_shift_mismatch | at least -0.1, at most 0.1 |  | -0.0001 | dB | tt slow=1 sample 3 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| enhancer_offset_shift | at least -0.2, at most 0.2 | -4.2225e-08 (slow=1) | -6.201e-08 | mV | ss_hot slow=1 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| enhancer_offset_shift_mismatch | at least -0.2, at most 0.2 |  | 1e-06 | mV | tt slow=1 sample 3 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| clock_nonoverlap | at least 0.3 | 0.49023 (slow=0 sre=1) | 0.31875 | ns | ff_cold slow=0 sre=1 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| bottom_plate_delay | at least 0.2 | 0.30665 (slow=0 sre=1) | 0.21128 | ns | ff_cold slow=0 sre=1 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| phase_delay | at most 1 | 0.71279 (slow=0 sre=1) | 1.096 | ns | ss_hot slow=0 sre=1 | extracted ota1, the rest schematic | missed on the schematic (stretch) |
| p1_recovery | at most 10 | 5.7154 (slow=0 sre=1) | 8.7378 | ns | ss_cold slow=0 sre=1 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| sampling_error | at most 0.06 | 0.014323 (slow=0 sre=1) | 0.023192 | mV | ff_cold slow=0 sre=1 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| p1_phase_margin | at least 45 | 68.185 (slow=0) | 57.773 | deg | ss_cold slow=0 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| reset_phase_margin | at least 45 | 83.202 (slow=1) | 82.57 | deg | ff_cold slow=1 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| int1_range | at least 0.26 | 0.27218 (slow=0) | 0.15619 | V | ss_hot slow=0 | extracted ota1, the rest schematic | missed on the schematic (stretch) |
| reset_input_cm | at most 10 | 2.0126 (slow=0 xin=0.3) | 2.9045 | mV | ss_cold slow=0 xin=0.3 | extracted ota1, the rest schematic | met on the schematic (stretch) |
| int1_output_cm | at most 10 | 12.626 (slow=1) | 19.499 | mV | ff_cold slow=1 | extracted ota1, the rest schematic | missed on the schematic (stretch) |

<!-- end of results -->

ota1's layout moves the rows that simulate it. On the schematic of the same
commit (`signoff sim signoff/kemslewmod.toml settle gain --schematic`, every
corner) settle_fast is 3.87 to 6.48 ns and the worst gain 50.19 dB, against
6.16 to 8.17 ns and 50.12 dB extracted: the drawn ota1 costs 1.7 ns of
settling at ss_hot and 0.07 dB of gain at ss_hot in the slow mode.

## Settling of the first integrator

![int1 step with the enhancer on and off](doc/plots/settle_tt.png)

The plot shows int1's differential output through the full-scale step of the
settle bench, from -0.3 V to +0.3 V differential, at tt in fast mode, with the enhancer on and off, on ota1's
extracted netlist (`make plots` on the circuit of the enhancer fix of design
review V12, which writes the PNG). With the enhancer the step is in the
0.6 mV band after 7.1 ns, against 12.7 ns without it. It overshoots by about
45 mV first, and the first dip comes from the bottom plates switching before
the OTA responds.

## Layout of ota1

![ota1 layout](doc/plots/ota1_layout.png)

`make layout` draws ota1 from the kit's PCells with `layout/ota1.py` into
`build/ota1.gds`, which is never committed. `signoff run signoff/ota1.toml`
checks it with the kit's DRC deck, compares it with `cells/ota1.sp` and
extracts its capacitance, and judges ota1's own gain row on the extracted
netlist. `make rules` measures the LU.b latch-up rule and the wide-metal
spacing rules with our own script, `layout/rules.py`.

## Simulation time

The whole-modulator dc deck (4.75 reset cycles and 256 measured cycles) takes
1.13 CPU-s a clock cycle in fast mode and 1.18 CPU-s in slow mode at tt on one
thread with ota1 from its extracted layout (`make timing` on the circuit of
commit fb522e0, on a machine that also ran two `make sine` runs and `make
crossings`). The 1.0 CPU-s target is missed (listed in `signoff/pending`).
`make sim` takes about 5 CPU-minutes in either mode. The transient decks use
KLU, damped trapezoidal integration, a loose reltol (1e-3) with ngspice's own
truncation-error tolerance, breakpoints every 0.25 ns through the
comparator's decision and every nanosecond of the supply ramp, and a largest step of a 25th of the clock
period (doc/failures.rst says why). Magic extracts every gate finger as a
device of its own, three times as many instances as the schematic, which is
where the time goes. A netlist with each device's fingers merged ran the fast
deck in 203 CPU-s against 341 CPU-s, but its 0.6 V step at ss_cold settled in
9.28 ns against 7.23 ns for Magic's own, so it is not used.

The CI run of commit 3284c66 (`.ci/run` on a clean clone with an empty
HOME, 8 cores, on a machine that also ran one `make sine`) passed in 28 min
48 s of wall time and 170.9 CPU-min (10,182 s user, 71 s system), within the
budget of 200 CPU-min: signoff/kemslewmod.toml ended SIGNOFF OPEN with only
our own goals open, and signoff/ota1.toml SIGNOFF PASS. Nearly all of the
time is in the 22 dc runs of 256 cycles on ota1's extracted netlist. The
benches of the model and the readout, which this run added, took about
17 CPU-min of it: the model bench 304 CPU-s (its transistor dc run and one
parameter extraction at tt), the sndr bench 70 to 79 CPU-s a corner (the
extraction, then about 1 s of Verilator), its planted fault the same again
at four corners, the logic bench about 25 CPU-s and the flow about 70 CPU-s.
The run of commit f423c0f before them took 164.9 CPU-min and failed on one
psrr run, whose operating point did not converge (doc/failures.rst). The run of
commit 2c9c1ba, which changed documents, plots and the sine deck (which no
row uses), passed again on an otherwise idle machine in 30 min 8 s and
186.9 CPU-min (11,137 s user, 75 s system), with the same table, so the
budget is left with about 13 CPU-min of margin and the run-to-run spread of
the CPU time is about 16 CPU-min. The run of commit 899f0bb, whose only change
since is a test input moved into its test, passed in 28 min 14 s and
181.2 CPU-min (10,801 s user, 72 s system), with the same table.
The run of commit 023be40, whose benches and circuit are those of 899f0bb,
passed with the same verdicts and table but took 1 h 10 min 54 s of wall
time and 454.6 CPU-min (27,128 s user, 148 s system) on this machine on
2026-12-26, with no other simulation running after its first two minutes. A
dc run took 10 to 11 CPU-min against about 7.5 before, so the machine ran
slower that day. That figure is over the 200 CPU-min budget and is listed in
`signoff/pending` (ci_cpu_budget); no bench was cut to meet it.
The run of commit 20caf35, which resized the enhancer and set the transient
decks to ngspice's own truncation-error tolerance, took 1 h 14 min 24 s and
484.3 CPU-min (28,921 s user, 135 s system); every spec row ran, but two
planted faults failed (a parameter sweep and a stale patch, both mended in
704101a). The run of commit 704101a passed in 1 h 9 min 19 s and
439.8 CPU-min (26,261 s user, 127 s system) on an otherwise idle machine:
signoff/kemslewmod.toml SIGNOFF OPEN with only our own goals open (spec 20
of 20, faults 3 of 3) and signoff/ota1.toml SIGNOFF PASS. Its sndr bench took
189 to 275 CPU-s a corner. It is over the 200 CPU-min budget as well (listed,
ci_cpu_budget).

## Real-number model

`model/` holds a real-number SystemVerilog model of the loop, one module a
file, which Verilator builds into `build/model/`. Each p2 its first
integrator applies the two-region settling of the reference paper
(Energy Efficiency in Slew-Rate Enhanced Single-Stage OTAs for
Switched-Capacitor Applications, Section 2.1): slewing at the OTA's current,
plus the enhancer's above its threshold after its turn-on delay, then
exponential settling, then the finite gain as the integral of the measured
gain curve. The second integrator, the comparator with its offset, the DAC
and the p1 sampling error follow the same pattern, and seeded Gaussian
samples add the thermal noise, an estimate from .noise.
`kemslewmod/params.py` measures every parameter with short block
simulations at the run's own corner (`benches/blocks/`), and
`kemslewmod/model.py` runs the model from the parameter file that it writes.
The `model` bench compares the model with the transistor dc deck at tt
(row model_agreement), and the `sndr` bench gives the SNDR of a -6 dBFS sine
over 65,536 cycles at each corner (rows sndr and sndr_stretch, 7-term
Blackman-Harris window). `make linearity PARAMS=FILE` sweeps the model's DC
transfer from -0.9 to +0.9 FS, outside CI.

## Readout logic

`rtl/readout.sv` takes DOUT on each CLK fall, counts the ones of every
256-bit window into `sum[8:0]` with a one-cycle `sum_valid`, and raises `ovl`
after 64 equal bits in a row. The `logic` bench drives it from the
real-number model in Verilator (`tb/readout_tb.sv`: DC levels, a sine, an
overload and a reset in the middle of a window) and counts the failures,
and an Icarus run (`tb/readout_reset_tb.sv`) counts output bits that are
unknown after reset. The `flow` bench runs the kit's stock
OpenROAD-flow-scripts on the readout (`flow/`) with the slow and fast
Liberty corners and a 5% derate, and prints the worst setup and hold slack
and the router's violations. doc/datasheet.rst describes the ports.

## Tools

The project needs ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT`, KLayout
with its Python module, Magic and Netgen (which signoff runs for LVS and
extraction), Verilator 5 and Icarus Verilog for the model and the readout,
Yosys and OpenROAD-flow-scripts under `FLOW_HOME` for the readout's flow,
Python 3.11 with numpy 2, scipy, pytest and matplotlib, and `signoff`, the
sign-off command that judges the benches against the specification's
limits. `.ci/run` installs the Python packages and the Debian packages of
the tools that are missing. The last line
of a `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, with
its reason.

## Other commands

`make timing` measures the CPU time a clock cycle of the dc deck in both modes,
`make plots` redraws the settling plot, `make layout_plot` the layout picture,
and `make results` copies the table of the last `make signoff` into this
README, with the commit that the run recorded. `benches/clk.sp` is the clock
generator's own testbench, outside signoff. It names no models, so a corner
library of the kit must be added to run it in plain ngspice, and it prints the
non-overlap, delays, phase widths, edges and supply current with 150 fF lines.
The settle bench measures the same phases with the integrators as their load.

`make sine CORNER=tt` runs the whole modulator in transistors with a -6 dBFS
differential sine (0.15 V a side at 48.8 kHz, bin 5 of 4096 at 40 MS/s) in
fast mode. After RST release it lets 64 cycles pass, takes the next 4096
decisions and prints the SNDR in the 156 kHz band, the signal level and the
largest in-band harmonic (`kemslewmod/spectrum.py`, Hann window). No row uses
the sine bench, so `signoff run` and CI leave it out. A run takes over an
hour. The results at tt, ss_hot and ss_cold are in doc/crossings.rst.

`make crossings` runs the shortest bench of ota1 (gain), of ota2 (stab2) and
of the whole modulator (startup), and int1's settle bench, in fast mode at
ss_cold and at the crossings of the ranges that the locked corners leave out,
defined in `signoff/crossings/kemslewmod.toml`. That file also holds the
settling row at 1.32 V and 105 C (settle_fast_hot_high). It lies below
`signoff/`, outside the Makefile's CONFIGS, so CI never runs it. `JOBS=4` runs the corners of a
bench side by side. The results are in doc/crossings.rst.
