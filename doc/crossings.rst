Crossings and the transistor-level sine
=======================================

The four locked corners pair the slow process with low supply and the fast
process with cold and high supply. A design can still fail where the ranges
cross the other way, so each block's shortest bench is also run at the
crossings below, in the fast mode, outside CI. The corners are defined in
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

Results
-------

From ``signoff sim signoff/crossings/kemslewmod.toml BENCH --samples 0
--at slow=0`` at the five corners, the commands that ``make crossings``
runs, on the working tree of 2026-12-25 that became the commit which added
this file, with ota1's folding-node level device at 0.8u (0.9u since). The
gain bench of those runs first clocked int1 with ideal phases and closed its
loops with the voltages that run left, and the int1 output CM column comes
from that clocked run. The gain bench has since gone back to its DC closure
(design review V7), so these gain figures are not from the present deck. The
gain run at ss_cold_high was repeated once with a shorter step in that clocked
run, after its first run stopped with a time step too small.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota1 gain (dB)
     - int1 range (V a side)
     - int1 output CM (mV)
     - ota2 phase margin (deg)
     - ota2 CM phase margin (deg)
     - Start-up (cycles)
   * - ss_cold
     - 53.78
     - 0.242
     - 9.2
     - 93.3
     - 93.8
     - 4
   * - ss_cold_high
     - 55.32
     - 0.349
     - 10.5
     - 88.3
     - 92.1
     - 2
   * - ff_hot_low
     - 45.04
     - 0.120
     - 32.3
     - 85.2
     - 95.7
     - 3
   * - ss_fast_passives
     - 53.76
     - 0.239
     - 10.9
     - 90.8
     - 95.3
     - 4
   * - ff_slow_passives
     - 55.52
     - 0.360
     - 9.8
     - 86.4
     - 92.1
     - 2

ota2 and the whole modulator work at every crossing, and the start-up row
holds. ota1 misses its 50 dB gain at ff_hot_low (45.0 dB), where the fast
process at 105 C and 1.08 V leaves the output branch with less headroom than
at ss_hot, and its output common mode sits 32 mV off in the clocked run. This
case is not mended yet and is listed in ``signoff/pending``; it belongs with
the output range and gain cases V3 and V4 of the design review. The int1
range and output common-mode figures miss our own goals at several crossings,
as they do at the locked corners.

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
   * - tt
     - 83.0
     - -6.02
     - third, -87.7 dBc
     - ``make sine CORNER=tt`` on the working tree of commit 7ad68ba with
       ota1's CMFB refresh gates at 2u/4u, ota1 as a schematic

The runs at tt, ss_hot and ss_cold on the circuit of commit ad28156, with ota1
from its extracted layout, were started on 2026-12-25 at 10:14 and had not
finished when this file was written, on a machine shared with the CI run.
The single-block runs that would locate the ss_hot harmonic of the first cut
(which integrator, which phase) were not made. Both are listed in
``signoff/pending``.
