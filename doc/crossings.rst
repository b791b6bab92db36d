Crossings and the transistor-level sine
=======================================

The four locked corners pair the slow process with low supply and the fast
process with cold and high supply. A design can still fail where the ranges
cross the other way, so each block's shortest bench and int1's settle bench
are also run at the crossings below, in the fast mode, outside CI. The
crossings configuration holds the settling limit at 1.32 V and 105 C in a row
of its own, settle_fast_hot_high. The corners are defined in
``signoff/crossings/kemslewmod.toml``, which includes the main configuration,
and ``make crossings`` runs them. ota1 is simulated from its extracted layout
in every run here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ss_fast_passives
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_slow_passives
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_high
     - ff
     - 1.32 V
     - 105 C
     - bcs
   * - tt_hot_high
     - tt
     - 1.32 V
     - 105 C
     - typical
   * - ss_hot_high
     - ss
     - 1.32 V
     - 105 C
     - wcs

Results
-------

From ``make crossings JOBS=8``, which runs ``signoff sim
signoff/crossings/kemslewmod.toml BENCH --samples 0 --at slow=0`` for each
bench at the eight corners, on the circuit of the enhancer fix (design review
V12) and the transient decks with ngspice's own truncation-error tolerance
(Design failures), with ota1 from its extracted layout. The gain bench clocks int1 for 8 cycles before it
closes its loops (design review V7). The int1 output CM column is the
start-up run's figure at the phase ends over its last 32 cycles, and the
settling column is the settle_fast figure, the +0.6 V step.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1 gain (dB)
     - int1 range (V a side)
     - int1 output CM (mV)
     - ota2 phase margin (deg)
     - ota2 CM phase margin (deg)
     - Start-up (cycles)
     - int1 settling (ns)
   * - ss_cold
     - 53.81
     - 0.258
     - 8.2
     - 93.3
     - 93.8
     - 4
     - 7.55
   * - ss_cold_high
     - 55.35
     - 0.361
     - 10.9
     - 88.3
     - 92.1
     - 2
     - 6.34
   * - ff_hot_low
     - 49.89
     - 0.156
     - 7.4
     - 85.2
     - 95.7
     - 0
     - 8.60
   * - ss_fast_passives
     - 53.79
     - 0.253
     - 11.0
     - 90.8
     - 95.3
     - 4
     - 7.95
   * - ff_slow_passives
     - 55.51
     - 0.367
     - 10.0
     - 86.4
     - 92.1
     - 2
     - 4.93
   * - ff_hot_high
     - 51.55
     - 0.256
     - 10.3
     - 84.4
     - 94.7
     - 0
     - 8.26
   * - tt_hot_high
     - 51.94
     - 0.256
     - 4.9
     - 85.6
     - 93.6
     - 0
     - 8.37
   * - ss_hot_high
     - 52.11
     - 0.256
     - 6.8
     - 87.0
     - 92.8
     - 1
     - 8.24

ota2 and the whole modulator work at every crossing, the start-up row holds,
and int1 settles within the 10 ns of settle_fast at each of them, including
the three at 1.32 V and 105 C, where the enhancer halves peak at 440 to
550 µA.
ota1's gain at ff_hot_low is 49.89 dB in the fast mode, short of the 50 dB
row. In the slow mode there the gain bench gives no figure, because the
output common mode sits 29.9 mV low, outside the deck's 20 mV check
(``--at slow=1``), as the slow mode's folding sinks sit at their knee (design
review V4). tt devices at 1.08 V and 105 C also fail the 50 dB row in the
slow mode, where the output common mode sits 20.2 mV low and the deck gives
no figure either (``signoff sim signoff/kemslewmod.toml gain --corner tt --at
vdd=1.08 --at temp=105 --at slow=0,1``, 50.27 dB in the fast mode). Both
cases are listed in ``signoff/pending``.

At ff_slow_passives the gain bench of fb522e0 gave no figure in the fast
mode. The pre-run finished, and the closed-loop operating point after it
failed every homotopy (gmin, true gmin and source stepping) and then the
transient operating point, with a NaN on every node. With the pre-run shared
by gain and stab1 (``benches/prerun.inc``), whose enable and reset drivers
differ from the old gain deck's only in elements that carry no DC current,
gmin stepping succeeds there: 55.52 dB and 0.368 V a side in the fast mode,
58.30 dB and 0.469 V in the slow mode (``signoff sim
signoff/crossings/kemslewmod.toml gain --samples 0 --corner
ff_slow_passives --at slow=0,1``, ota1 extracted). Either of those two
changes alone was enough, so the old stop sat on an edge of the gmin
homotopy. It can come back with any change until the operating points
converge directly (design review V8, listed). The int1
range and output common-mode figures miss our own goals at several
crossings, as they do at the locked corners.

Transistor-level sine
---------------------

``make sine CORNER=...`` runs the whole modulator with a -6 dBFS differential
sine at 48.8 kHz (bin 5 of 4096 at 40 MS/s, so the third harmonic falls in the
156 kHz band), takes 4096 decisions after 64 cycles of settling and prints the
SNDR in the band and the largest in-band harmonic. The transient has no
device noise, so these are noise-free figures, and the band holds only 16
bins, so a figure moves by a few dB with the sine's phase (the ideal loop
through the same post reads 80.2 to 85.2 dB over eight phases).

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - Signal (dBFS)
     - Largest in-band harmonic
     - Circuit and run
   * - ss_hot
     - 78.9
     - -6.02
     - third, -79.8 dBc
     - ``make sine CORNER=ss_hot`` on the circuit of commit fb522e0, ota1
       extracted
   * - ss_cold
     - 78.65
     - -6.02
     - third, -80.8 dBc
     - ``make sine CORNER=ss_cold`` on the circuit and decks of commit
       d5355ce, ota1 extracted (73 CPU-min)
   * - tt
     - 83.83
     - -6.02
     - third, -85.4 dBc
     - ``make sine CORNER=tt`` on the circuit of commit 3284c66 (the same as
       fb522e0's), ota1 extracted, with RST released one period later
       (75 CPU-min)

These runs are of the circuit before the enhancer fix of design review V12,
and were not repeated on the present one. At ss_hot that circuit gave
78.9 dB, against less than 72 dB for the first cut, whose third harmonic
dominated the band, and ss_cold gave 78.65 dB, so the 76 dB goal was met at
the three corners. The run at tt with
RST released after 4.75 periods, as at ss_hot and ss_cold, stopped 89.8 µs
into its 104 µs with a time step too small, 0.9 ns after a CLK rise
(doc/failures.rst). Released one period later, as the deck now does, it ran
to the end. One cycle later in the record moves the sine's phase against the
measured window by 0.44 degrees. The single-block runs that would locate the
first cut's ss_hot harmonic (which integrator, which phase) were not made,
because the harmonic was 79.8 dB below the signal. Both gaps are listed in
``signoff/pending`` (transistor_sine).
