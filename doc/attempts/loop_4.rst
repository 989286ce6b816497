.. ============================================================================
.. loop_4.rst                   Loop bench, fourth record of the loop rows
.. ============================================================================

Loop bench, record 4
====================

1. Method
---------

The transistor run now holds its settled cycles first: two lead edges, then
eleven settled edges at the Ki that TRACK chose in the settling run with Kp
off, then a phase window of three edges with one 30 ps kick and Kp at one
code, and last a frequency window of five edges with the fine code loaded
high by 15 ps of timing error and Ki raised to one code a decision. The
first reference edge is placed one divided period after the third divided
edge from 10 ns, with the period taken between the second and the third. The
model's TDC threshold and path delays come from benches in which the TDC is
driven by the real counter and reference buffer, the divider is loaded by
the TDC and the pulse generator by the ring's injection pair. TRACK chooses
Ki for a 1 MHz crossover, and the tracking figures come from its measured
loop gain through scripts/track.py. The delay line carries the hand-written
tap select and code register, and the level converter its start-up hold.

2. Results
----------

The following table gives the figures of the loop bench in the sign-off run
of CI at 685d061 (transistor runs on the schematic, settling run and repeat
on the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - settling run: locked, mean offset (ps), TRACK's change and Ki shift
     - 1, -2.80, 23, 3
     - 1, -4.33, 25, 3
     - 1, -1.76, 28, 3
   * - first reference edge (ns) and first error (ps)
     - 51.41, -15.6
     - 54.88, -1.9
     - 48.11, -1.5
   * - settled divided edge against ref_d (ps) and spread (ps)
     - -34.6, 11.4
     - -33.7, 11.7
     - -20.0, 0.2
   * - model TDC threshold (ps)
     - -2.97
     - -4.31
     - -1.82
   * - settled slope (ps a cycle) and detrended spread (ps)
     - 0.99, 4.30
     - -1.32, 3.61
     - 0.03, 0.08
   * - phase and frequency window responses against the floor (ps)
     - 18.2, 14.9 against 12.9
     - 21.3, 16.4 against 10.8
     - 17.5, 12.3 against 0.25
   * - wrong decisions of those judged
     - 2 of 12
     - 2 of 13
     - 0 of 8
   * - lock
     - 0
     - 0
     - 0
   * - track_bw_mhz, peaking_db
     - 0.946, 0.0
     - 1.059, 0.0
     - 1.143, 0.0
   * - power_mw
     - 16.6
     - 14.6
     - 19.0
   * - loop_cpu_minutes
     - 49.8
     - 44.2
     - 53.0

Both mismatch samples at tt gave lock 0, with the settled divided edge 30.9
and 15.7 ps after ref_d (35.4 and 37.0 CPU-min). With lock 0 no offset, spur,
model error or kick beta is printed. An earlier run of the same schedule at
tt, with the old delay line, level converter and Ki, read the kick's beta as
0.646 against the ring bench's 0.842.

3. Analysis
-----------

Every transistor run now lands its injection 18 to 32 ps from where the
settling run's model puts it, so the settled divided edge sits outside the
10 ps window of lock at every corner (failure note 61). The tracking rows,
which now come from the loop gain that TRACK measured, are met at every
corner, and both windows of the transistor run stand above their floors, so
model_error_pct will be printed once lock is 1. The next attempt must find
which of the divider delay, the delay-line table and the level converter's
settling moves the injection, by comparing the transistor run's divided
edge before the first injection and the landing of that injection with the
model's figures at the same codes.
