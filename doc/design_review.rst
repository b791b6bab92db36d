Design review findings
======================

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and with small
numpy models of the ideal loop and single-device sweeps of the kit. A second
reading of the plan later added case S1. Nothing in this table comes from a
simulation of the design; the last column names the bench, figure, goal or
test that now watches each case. Our own rows are stretch rows of the signoff
configuration, which print a figure at every corner, and each carries a goal
that bounds its worst value. A goal or row that misses is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 30 33

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Plain Boser-Wooley loop with a1 = 0.5 drives int1 to ±0.41 V a side
       at -6 dBFS. At 1.08 V and 105 C a folded cascode keeps its gain only to
       about ±0.16 to 0.28 V a side, so the SNDR falls to 40 to 66 dB.
     - critical
     - Input feed-in Cff = 0.125 pF into int2 (c = 0.25). The signal
       transfer becomes a plain delay and int1 peaks at ±0.26 V a side.
     - gain bench, figure ``range_v`` in our own row int1_range (goal: at
       least 0.26 V) at every corner and in both modes; ``tests/test_loop.py`` checks the int1 peak with and without
       the feed-in. The sndr row (model) is not built yet.
   * - R2
     - DAC polarity inverted: D = 1 selecting VREFN on the VINP side gives a
       mean of -x, or positive feedback when wired the other way.
     - critical
     - One sign chain: D = 1 means a positive input and puts VREFP on the
       VINP-side plates of Cs1 and Cs2. DOUT = D.
     - row function_typ at xin = -0.5 and +0.5 in both modes;
       ``tests/test_loop.py`` (sign of the ideal loop).
   * - R3
     - An NMOS enhancer input pair gets under 0.14 V of VGS at VCMI at
       ss_cold. Only the sinking half works, and a 0.6 V step pulls the
       output common mode down by 0.2 V.
     - critical
     - PMOS input pairs in both enhancer halves. The sourcing half reaches the
       outputs through an NMOS-to-PMOS mirror.
     - settle bench at every corner: our own rows cm_excursion (goal: at
       most 50 mV), enhancer_source and enhancer_sink (goals: at least
       500 µA each). The model's parameter extraction is not built yet.
   * - R4
     - Bench resistors that pin the virtual grounds leave the DC loops open,
       so psrr linearises a railed stage, and their noise exceeds the whole
       noise budget.
     - major
     - The DC loops are closed across each Ci and each CMFB sense capacitor,
       in series with the voltage that the clocked circuit keeps on it, so
       the OTAs sit at their clocked operating point. The plan's 10 GΩ could
       not be used: gate tunnelling puts 6 to 65 pA into each virtual ground,
       which moves it by up to 650 mV through 10 GΩ. The first integrator's
       benches close Ci with 1 MH inductors (no noise, 6 GΩ at 1 kHz) and
       the second's with 100 MΩ ``noisy=0`` resistors. Each AC deck fails
       its run when the operating point is more than 20 mV off.
     - stab1, stab2 and psrr write their operating point and the post fails
       the run past 20 mV. Each deck reruns with a ten times weaker closure
       and prints the shift (``pm_shift_deg``, ``psrr_shift_db``). psrr runs
       on 20 mismatch samples.
   * - R5
     - 130 µA tail with 65 µA output branches gives 49 to 53 dB of gain at
       ss_hot for any input length that still settles in 10 ns.
     - major
     - Output branches cut to about 20 µA, with the enhancer carrying the
       slewing. Input pair L of at least 0.2 µm.
     - rows ota1_gain (both modes) and settle_fast at every corner.
   * - R6
     - From an arbitrary loop state the 256-cycle window error reaches
       0.012, so 5 mV of analog error fails the 2% row.
     - major
     - The measured window starts at RST release, where the ideal window
       error is at most 0.0064 at 0.3 FS and 0.0068 at ±0.5 FS. These come
       from 400,001 inputs across ±0.01 FS, a grid on which the envelope no
       longer moves when it is made ten times finer. The plan's 0.006 and a
       first reading of 0.0056 on 41 inputs were too low. Offset is budgeted at 3 mV on the worst seed, so the DC
       budget at 0.3 FS is 0.0134 against 0.02.
     - ``tests/test_loop.py`` asserts the envelope from reset and its excess
       from an arbitrary state; the dc post starts its window at RST
       release; row dc_accuracy_mismatch.
   * - R7
     - About 320 PSP devices at 350 to 600 steps a cycle give 5 to 14 min
       for the slow dc deck.
     - major
     - Budget of 1.5 CPU-s a cycle, lean clock generator, SLOW scaling at
       the master mirror, 4-cycle RST prefix, step limit on ``.tran``.
     - ``make timing`` measures the CPU time a cycle of the dc deck in each
       mode, recorded in the README with the time of a whole signoff run.
       The issue that drew ota1 set 1.0 CPU-s a cycle in both modes at tt.
       With ota1 extracted the deck takes 1.13 and 1.18 (``make timing`` on
       the circuit of fb522e0), against 0.50 with ota1's schematic, because
       Magic's netlist holds each gate finger as a device. Three attempts,
       at tt and 0.3 FS with ota1 extracted: without the decision
       breakpoints, 0.99 in the fast mode, but the slow mode stopped with a
       time step too small at 42.5 µs; a step guard in their place (an 8 GHz
       sine on its own capacitor while the comparator regenerates), 22% and
       31% slower; Sparse 1.3 in place of KLU, 17% slower. A netlist with
       the fingers merged was faster but not equivalent in the settle bench
       (doc/failures.rst). Not met (listed).
   * - R8
     - Shorting Ci in RST pulls the OTA inputs to VCM, where the PMOS tail
       starves at ss_cold. Int2 then needs about 12 cycles to recover.
     - minor
     - In RST each OTA input is switched to VCMI and OUTP is shorted to
       OUTN, so Ci keeps its common-mode charge.
     - dc bench prints the larger OTA input common-mode offset from VCMI at
       RST release (``cmi_err_mv``, our own row reset_input_cm, goal: at
       most 10 mV) at every corner.
   * - R9
     - In p1 the feedback factor rises from 0.59 to 0.83 (1.0 in reset), so
       60° in p2 can become 41° to 44°. Int2's sampling kick fires the
       enhancer in that faster loop.
     - minor
     - stab1 also runs the p1 and reset loops, and the settle bench times
       the recovery in p1.
     - stab1 ``p1_pm_deg`` and ``rst_pm_deg`` in our own rows
       p1_phase_margin and reset_phase_margin (goals: at least 45°), and
       settle ``p1_recovery_ns`` in p1_recovery (goal: at most 10 ns), every
       corner. With RST closed the outputs are shorted and the inputs sit on
       VCMI, so the only loop left is the CMFB loop, and its margin there is
       the reset margin.
   * - R10
     - The common mode settles before a 1 µs ramp ends, so a last-exit
       measure finds nothing or goes negative, and a short run passes a
       wandering common mode.
     - minor
     - Sample both common modes at the end of every phase, count from the
       ramp's end until every later sample is within 30 mV, run 128 cycles,
       report the run length when it never settles.
     - startup row at every corner, both modes; ``tests/test_measure.py``
       start-up cases.
   * - R11
     - Two counts out of 256 fail the 0.01 model agreement, and 2 to 3 mV of
       unmodelled offset gives them a 4 to 5% chance.
     - minor
     - The model takes the input offset measured at the same corner.
     - Not built yet: the model_agreement row is pending.
   * - S1
     - The input sampling switches are in neither the model nor the settle
       bench. At ss_cold and 1.08 V a mid-rail transmission gate of 6 kΩ on
       0.5 pF leaves about 2% of the step from the previous reference, which
       depends on the input and the previous decision, and can raise
       harmonics above -72 dB while the DC mean moves by only 0.005.
     - major
     - The case held: with 20u/40u input gates the settle bench left 2 mV
       of a 0.3 V step on Cs1 at ss_cold, 1.08 V and mid-rail. The gates are
       now 60u/120u, which leaves 13 µV there, and the P1D drivers were
       doubled for the extra load. The sndr model, when built, must apply
       the sampling error measured at the same corner against the input and
       the previous decision.
     - settle ``sample_err_mv`` in our own row sampling_error (goal: at
       most 0.06 mV, 0.01% of 0.6 V) at every corner. The bench samples 0,
       +0.1 V and -0.1 V a side and +FS, after either decision. The sndr row
       is not built yet and carries this rule in its pending reason.

Review of the first cut
-----------------------

The first cut of the whole modulator in transistors was reviewed on its
netlists. Each case below was shown by a run on those netlists, and each fix
went in at its cause, with no limit or measurement band eased. Figures named
"extracted" come from ota1's drawn layout (``make layout``, capacitance
extracted by signoff); the others are from the schematic. Unless a case says
otherwise, each figure is from a ``signoff sim`` run of the named bench at the
named corner in the fast mode, with the enhancer enabled; the CI run's
figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 30 33

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - ota1's 0.5u/1u CMFB refresh gates pass mid-rail levels with both
       devices at or below threshold at ss_cold (about 430 kΩ on the refresh
       capacitor, 55 ns against an 11.5 ns phase). int1's output common mode
       sat 20 to 23 mV high at the phase ends, and start-up never settled at
       ss_cold (127 cycles, the run length).
     - critical
     - Refresh gates 2u/4u. The startup bench at ss_cold went from 127 to 4
       cycles (schematic). stab1 at ff_cold after the change gave 83.6° for
       the CMFB loop and 85.2° in reset (schematic, before the layout).
     - startup row at every corner, both modes, 30 mV band unchanged;
       our own row int1_output_cm.
   * - V2
     - ota1's wire loads were estimates of 2 to 15 fF. With 10 fF more on
       the folding nodes, the tail and the outputs and 4 fF more on each
       enhancer node, settle_fast at ss_cold went from 9.34 to 10.55 ns.
     - critical
     - ota1 is drawn and its rows simulate the extracted netlist. The drawn
       enhancer nodes carry about 20 fF each and the folding nodes about
       60 fF. Three changes bought the time back: the phases wait only for
       each other's early lines (0.5 ns at ss_cold), the tail went from
       260 to 220 µA with 40 µA output branches (V5), and the enhancer was
       retuned with the extracted capacitances in place (threshold at 0.6
       of the tail; its present sizes are those of V12). With the old
       enhancer the extracted 0.6 V step took 11.06 ns at ss_cold.
       A fourth change, the clock generator's shorter path to the transfer
       (V9), took it from 9.73 to 9.27 ns at ss_hot, and the enhancer of
       V12 to 8.17 ns, within our own 8.5 ns goal.
     - settle_fast on the extracted netlist at every corner; our own goal
       on it.
   * - V3
     - With a 260 µA tail each folding sink carried 144 µA at 80u/2u
       (0.195 V of saturation voltage), so OUTN limited near 0.40 V at
       ss_hot, and int1_range read 0.178 V a side.
     - critical
     - Not met. At 1.08 V and 105 C the four stacked devices of the output
       branch need about 0.65 V of saturation voltage together, which leaves
       at most about 0.22 V a side. Three attempts: sinks at half the current
       density (0.168 V, the gain fell to 49.3 dB); PMOS devices at half the
       density with cascodes at L = 2 µm (0.147 V, the p2 phase margin fell
       to 41° at ff_cold and settling to 13 ns); folding-node and source
       levels moved down (up to 0.214 V, with the gain below 50 dB). The
       design keeps the gain row and lists the range with its best figure
       that holds the gain.
     - our own row int1_range at every corner, both modes.
   * - V4
     - In the slow mode at ss_hot the folding sinks sat at their knee
       (0.140 V across against 0.145 V), because the triode device that
       sets the folding-node level drops with the current.
     - major
     - Not met as a goal (52 dB). The level of a triode self-cascode
       scales with the current, and a level from two devices at different
       densities moves with the inversion level in the fast mode. Three
       attempts: CMFB sinks at L = 1 µm (+0.6 dB), cascodes at L = 2 µm
       (52 dB at ss_hot but no settling margin), two-density level
       generators (the slow-mode gain fell). A level that holds in both
       modes needs the SLOW state inside ota1, which is a new port. The
       gain row holds at the four sign-off corners in both modes (50.13 dB
       worst, ss_hot in the slow mode), and fails in the slow mode at 1.08 V
       and 105 C with ff and tt devices. The same knee leaves the slow mode
       below 50 dB at the crossing of ff devices, 1.08 V and 105 C (48.7 dB
       on the circuit of fb522e0; since V12 the output common mode sits
       29.9 mV low there, outside the gain deck's 20 mV check), where two
       more attempts, run with 4u clamps, did not reach 50 dB (CMFB devices
       at L = 2 µm, 49.2 dB; folding sinks at L = 3 µm, 49.3 dB with the
       output common mode 21 mV low; listed).
     - rows ota1_gain (kemslewmod) and ota1_dc_gain (ota1, extracted) in
       both modes; our own goal of 52 dB on ota1_gain.
   * - V5
     - One folding node rose to 0.62 V and the other fell to 76 mV in a
       transfer, the output common mode dipped 57 to 100 mV, and it jumped
       49 mV at the P2 rise.
     - major
     - Two runs located the P2-edge jump at ss_cold: with the 8u top-plate
       switches cut to 2u the virtual grounds' common-mode jump fell from
       50 to 30 mV, and with the input switches cut to a third it fell to
       38 mV. Dummies of the same size on P2B now return the top-plate
       switches' channel charge (50 to 27 mV at ss_cold). The one-sided
       slewing was cut by the 220 µA tail against 40 µA output branches.
       With the estimated wire loads the 0.6 V step's excursion was 25 to
       48 mV on the schematic. On the extracted netlist it is 53 to 69 mV
       (CI run of e8b47f4), so the 50 mV goal is missed (listed). The three
       enhancer attempts of V6 moved it at ss_cold from 52 mV to 77 mV (1:4
       output mirrors), 65 mV (twice the boost capacitance) and 38 mV
       (threshold at 0.4 of the tail, which leaves the enhancer on at rest).
     - our own row cm_excursion at every corner.
   * - V6
     - In the running modulator int1's steps are 0.21 to 0.39 V, where the
       enhancer fired weakly or not at all; the bench stepped 0.6 V only.
     - moderate
     - The settle bench steps +0.2, +0.4, -0.6 and +0.6 V, each in a
       stretched p2, and prints each step's settling time, each half's peak
       current and their difference. With PMOS input pairs a sourcing path
       has an even number of mirrors and a sinking path an odd one, so the
       halves cannot share one structure. Retuning the threshold and the
       hold-offs (five variants, and a sinking output of 1:5) brought the
       0.4 V step from 9.94 to 9.14 ns at ss_cold on the schematic. On the
       extracted netlist the halves still differ by 77 to 89% and the slowest
       step takes 10.3 ns at ss_hot (CI run of e8b47f4), so both goals miss
       (listed). The peaks also miss our own 500 µA. Three attempts at
       ss_cold, each a settle run with ota1 extracted, against 259 µA
       sourced and 62 µA sunk on the 0.6 V step in 7.13 ns: output mirrors
       of 1:4 (323 and 49 µA, 8.18 ns, a 77 mV common-mode excursion); boost
       capacitors of twice the area (446 and 240 µA, 8.28 ns, the halves 97%
       apart over the steps); threshold sinks at 0.4 of the tail (729 and
       543 µA, but 253 µA left flowing at rest and 12.8 ns). Each buys peak
       current with the settling row or the resting current, so the design
       keeps the 9.1 µm boost capacitors and the 0.6 threshold, and V12 set
       the mirrors.
     - our own rows settle_steps and enhancer_balance at every corner.
   * - V7
     - gain, psrr and stab1 set ota1's sense capacitors to the ideal
       VCM - VBC through a source, so a refresh fault such as V1 could not
       show there (the gain bench read 3.3 mV of common-mode error where the
       clocked circuit sat 22 mV high).
     - moderate
     - gain, psrr and stab1 now clock int1 for 8 cycles with ideal phases
       at their own corner and mode, after a hold that lets the bias settle,
       take the sense-capacitor and Ci voltages at the end of the last p2
       and close their loops with them. Each deck prints the pre-run's
       output common mode and its drift over the last two cycles, and
       refuses a drift above 1 mV. An earlier 24-cycle pre-run had stopped
       with a time step too small because the closure's 1 MH inductors stayed
       in the circuit; they are shortened to 1 nH for the pre-run. With the
       clocked charge the gain bench's output common mode moved from -5.4 to
       +6.5 mV to -15.7 to -6.6 mV, the gain by at most 0.15 dB and the
       phase margins by at most 0.32° (single runs with ota1 extracted,
       before ota1's threshold reference and clamps changed); in the CI run of
       fb522e0 it reads -15.3 to -4.1 mV. The pre-run costs 6 to 8 CPU-s a
       run.
       Our own goal for int1's output common mode at the phase ends (10 mV)
       is missed: 17.4 mV at ff_cold in the slow mode, 7.6 to 13.6 mV
       elsewhere (startup runs, ota1 extracted, before the CI run). Most of
       it appears at the end of p2, 8 to 10 mV below the end of p1, which
       points at charge injected into the sense node when the refresh
       switches open. Three attempts, at ff_cold in the slow mode: a
       dummy switch on the sense node (11.8 to 8.9 mV on the schematic);
       sense capacitors of twice the area (8.0 mV on the schematic);
       dummies on the sense node and on both plates of each refresh
       capacitor (4.7 mV on the schematic, but 24.6 mV against 17.4 mV
       extracted, because the dummies' phase lines run beside the sense
       wiring). None is in the design (listed).
     - our own row int1_output_cm (goal: at most 10 mV) from the startup
       bench, both modes, every corner; startup row; the pre-run figures
       of gain, psrr and stab1.
   * - V8
     - The settle bench's operating point converged only through ngspice's
       transient fallback in the CI run.
     - moderate
     - Every transient deck (dc, startup, settle, clk) ramps its references,
       common modes, inputs, bias current and clock with the supply, and
       none of them prints a gmin, source-stepping or transient-op fallback
       at tt, ss_cold, ss_hot or ff_cold. The op of the AC benches still
       needs dynamic gmin stepping at every corner (listed). Newton fails
       from ngspice's default start as a whole, not at one block: a static
       nodeset of the exact solution on all 212 nodes converges directly,
       while leaving out the bias, the comparator latch or ota1's inner
       nodes alone still converges, and the 64 top-level nodes alone do
       not. Five attempts on the gain bench, with ota1 extracted, in the
       fast mode unless said: 2000 iterations for the op (none direct at
       tt); a static nodeset of all 212 pre-run end values (none direct, and
       it pushed the pre-run's own first op into gmin stepping); the same
       without the closure nodes (direct at tt, but again the pre-run's
       first op took gmin stepping); 51 nodesets set from the pre-run's end
       at run time by ``alterparam`` and ``reset`` (direct at tt fast and
       ff_cold slow only, and at ss_cold the gain sweep's restarted points
       were held near zero output, which broke the range figure); the same
       with each differential pair set to its common mode (direct at tt
       only, ss_cold broken the same way). None is in the decks. An earlier
       nodeset on ten nodes was reported here as converging at ss_hot; the
       present decks take gmin stepping there too.
     - the run logs; ``signoff/pending`` for the AC benches.
   * - V9
     - The clock generator's timing had been measured with 150 fF lines,
       while int1's input gates load P1D and P1DB with about 400 fF, and
       int1's input moved about 1.9 ns after the CLK fall at ss_hot.
     - moderate
     - The settle bench now measures the phases inside the running first
       integrator: the CLK fall to the start of the transfer, both
       non-overlaps and the bottom-plate delays. The top-plate non-overlap
       is held to the plan's 0.3 ns and the bottom-plate delay to 0.2 ns at
       ff_cold. The delay was 1.59 ns at ss_hot (CI run of e8b47f4). Three
       attempts, each a settle run at ss_hot and ff_cold with ota1
       extracted: (1) reference lines from complex gates that start with P2
       instead of three gates behind it, 1.37 ns; (2) both phase gates as
       NANDs straight from CLK, 0.85 ns with 1u/0.13u series NMOS but a gap
       of only 0.18 ns at ff_cold, and 1.37 ns again at 0.5u/0.3u, sized
       for 0.32 ns, because long NMOS spread 2.7 times from ff_cold to
       ss_hot against 2.3 for long PMOS; (3) a NAND for p1 and the
       long-PMOS NOR for p2, both from CLK, with (1): 1.15 ns with 1u/0.35u
       PMOS and 1.10 ns with 1u/0.3u, where settle_fast at ss_hot went from
       9.73 to 9.27 ns. The last is the design. The 1 ns budget stays
       missed (listed): P1 ends 0.33 ns after the CLK fall at ss_hot, and a
       gap of 0.3 ns at ff_cold is at least 0.69 ns at ss_hot when its delay
       follows the devices, so about 1.02 ns is the floor of this kind of
       generator. The 0.32 ns gap at ff_cold holds with ota1's extracted
       phase-line loads, which the row judges; with ota1 as a schematic the
       lines are lighter and the gap reads 0.295 ns.
     - our own rows clock_nonoverlap, bottom_plate_delay and phase_delay
       at every corner.
   * - V10
     - A trial of small slips in the measurement code found that about half
       of them passed the tests. post.startup had no test at all, and
       several readers accepted bad input.
     - major
     - Every post and reader has tests of known answer on synthetic
       waveforms at the decks' own time step, which pin the choices of band,
       period, window, reference and first sample, and readers refuse
       non-finite values, time that runs backwards, a one-row table and
       DOUT near mid-rail. A trial of 47 slips applied to scratch copies
       failed a test in 46 cases; the one that passed changes nothing,
       because the envelope is the same for either first decision.
     - ``tests/``: test_measure, test_post, test_post_benches, test_settle,
       test_spectrum, test_loop and test_results.
   * - V11
     - A -6 dBFS sine in the transistor-level modulator at ss_hot gave a
       third harmonic that dominated the band and an SNDR below 72 dB.
     - critical
     - ``make sine CORNER=...`` runs it outside CI and prints the SNDR and
       the largest in-band harmonic, with its post under test. On the
       circuit of commit fb522e0 with ota1 extracted, ss_hot gives 78.9 dB
       with the third harmonic at -79.8 dBc, which meets the 76 dB goal
       there; which of the changes since the first cut moved the harmonic
       was not isolated. The run at tt stopped with a time step too
       small and ss_cold was not run, and the single-block runs that would
       locate the remaining harmonic were not made (listed; doc/crossings.rst).
     - doc/crossings.rst; ``signoff/pending``.
   * - V12
     - At 1.32 V and 105 C the enhancer drove 2 ns past the input's
       reversal, so the step took 12.0 ns at ff.
     - critical
     - Threefold tails and sinks, 1:10 first mirrors, gain 50 (Design
       failures).
     - settle_fast_hot_high, ``make crossings``.
