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
       error is at most 0.006. Offset is budgeted at 3 mV on the worst seed.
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
       Fast mode meets 1.5 CPU-s a cycle and slow mode misses it (1.75),
       because its step is held to 1 ns for convergence at ss_cold.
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
