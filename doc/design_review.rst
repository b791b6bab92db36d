Design review findings
======================

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and with small
numpy models of the ideal loop and single-device sweeps of the kit. A second
reading of the plan later added case S1. Nothing in this table comes from a
simulation of the design; the last column names the bench, figure, goal or
test that now watches each case. Goals are bounds of our own in the signoff
configuration, and a goal or row that misses is listed in ``signoff/pending``.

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
     - gain bench, figure ``range_v`` (goal: at least 0.26 V) at every
       corner; ``tests/test_loop.py`` checks the int1 peak with and without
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
     - settle bench: ``cm_excursion_mv`` (goal: at most 50 mV),
       ``isrc_peak_ua`` and ``isnk_peak_ua`` (goals: at least 500 µA each) at
       every corner. The model's parameter extraction is not built yet.
   * - R4
     - Bench resistors that pin the virtual grounds leave the DC loops open,
       so psrr linearises a railed stage, and their noise exceeds the whole
       noise budget.
     - major
     - The DC loops are closed by 10 GΩ across each Ci and by resistors
       across the CMFB capacitors in their ratio, all ``noisy=0``. Each AC
       deck fails its run when the operating point is more than 20 mV off.
     - stab1, stab2 and psrr benches write their operating point and the post
       fails the run past 20 mV; each deck reruns at 100 GΩ and prints the
       shift. psrr runs on 20 mismatch samples.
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
     - CPU time a cycle of the dc deck in each mode, and the time of a whole
       signoff run, both recorded in the README.
   * - R8
     - Shorting Ci in RST pulls the OTA inputs to VCM, where the PMOS tail
       starves at ss_cold. Int2 then needs about 12 cycles to recover.
     - minor
     - In RST each OTA input is switched to VCMI and OUTP is shorted to
       OUTN, so Ci keeps its common-mode charge.
     - dc bench prints each OTA's input common mode at RST release
       (``cmi1_mv`` and ``cmi2_mv``, goals: within 10 mV).
   * - R9
     - In p1 the feedback factor rises from 0.59 to 0.83 (1.0 in reset), so
       60° in p2 can become 41° to 44°. Int2's sampling kick fires the
       enhancer in that faster loop.
     - minor
     - stab1 also runs the p1 and reset loops, and the settle bench times
       the recovery in p1.
     - stab1 ``p1_pm_deg`` and ``rst_pm_deg`` (goals: at least 45°); settle
       ``p1_recovery_ns`` (goal: at most 10 ns), every corner.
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
     - Input transmission gates sized for an RC of at most 1.2 ns at ss_cold,
       1.08 V, mid-rail. The settle bench measures the sampled charge
       error at every p1. The sndr model must apply the measured sampling
       error against the input and the previous decision.
     - settle ``sample_err_mv`` (goal: at most 0.06 mV, 0.01% of 0.6 V) at
       every corner. The sndr row is not built yet and carries this rule in
       its pending reason.
