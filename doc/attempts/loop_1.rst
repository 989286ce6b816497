.. ============================================================================
.. loop_1.rst                   Loop bench, first attempt at the loop rows
.. ============================================================================

Loop bench, attempt 1
=====================

1. Method
---------

The settling run is the phase-domain model fitted to the loop bench's own
block benches at the corner, with the beta that the ring bench measures. It
starts in a forced CALIBRATE with a phase error of 30 ps and runs CALIBRATE
and TRACK at N = 24. The transistor run of the whole IP takes the band, fine
and delay codes from the last row of the settling run, starts its supplies
from zero, and places its first reference edge at about 48 ns, one reference
period after the last divided edge before 46 ns. Four reference kicks of
30 ps two cycles apart follow, then 10 settled cycles. The delay code is the
model's, because the fine delay search does not run on transistors yet.

2. Results
----------

The figures below come from the loop bench in the sign-off run of CI at each
corner (transistor runs on the schematic, settling run on the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - settling run lock, time (us)
     - 1
     - 1, 8.34
     - 1, 7.95
     - 1, 8.53
   * - transistor count errors
     - 0
     - 0
     - 0
     - 0
   * - divided edge mean against ref_d (ps)
     - within 10
     - -58.4
     - -3.5
     - -87.7
   * - divided edge spread (ps)
     - within 10
     - 6.3
     - 4.5
     - 11.7
   * - lock
     - 1
     - 0
     - 1
     - 0
   * - inj_offset_ps
     - within 5
     - not printed
     - 36.3
     - not printed
   * - ref_spur_dbc
     - at most -35
     - not printed
     - -31.1
     - not printed
   * - power_mw
     - at most 40
     - 16.7
     - 14.7
     - 19.1

In mismatch sample 1 at tt the transistor run counted two wrong periods,
because the free-running ring at the settled codes ran 1.1% slow (2.967 GHz),
and in sample 2 the loop bench stopped in its ring bench.

3. Analysis
-----------

At tt and ff the divided edge settles at a steady offset before ref_d with no
count error and no code update of the wrong sign. The injection sets the
ring's phase at the model's delay code, so the offset is the model's error
on about 0.8 to 2 ns of differential path, which the trim on transistors must
remove. At ss the offset happens to lie within the lock rule, but each
injection still moves the ring by 8.7 ps (beta 0.24 from the kicks), because
the FTL has not yet brought the free-running ring onto the injection within
the run, so the injection offset reads 36.3 ps and the spur -31.1 dBc. The
next attempt runs the last steps of the fine delay search on transistors,
which the register set already allows, and needs a shorter search than the
1.1 us that a search from bit 2 with the present windows would take.
