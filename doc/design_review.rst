.. ============================================================================
.. design_review.rst            Faults found in the plan and their cover
.. ============================================================================

Design review
=============

1. Scope
--------

The plan of the IP was reviewed before design work by readers who had no part
in it and were given only the requirements and the plan. They worked concrete
cases through it (headroom, range, stability and start-up at the worst corner,
the sequences of the logic, the CPU time of the longest run) and reported only
faults that they could show with a failing case. A second reading of the plan
added cases R1 to R3. No simulation was part of either reading. The fixes are
in the architecture, and the last column names the test or run that covers
each case, or says that it is planned.

2. Findings
-----------

The following table lists each finding with its severity, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - One kit MIM with its switch is about 1.7 fF, 0.6 to 1.7% of frequency
       at a ring node, where the loop needs a step near 150 ppm. Half a code
       of error then moves the ring by 24 ps a period, giving about 35 ps of
       injection offset and a -23 dBc spur.
     - serious
     - Fine bank of 11 bits, with the low bits behind a series MIM divider,
       monotonic, step at most 150 ppm.
     - Oscillator bench prints osc_fine_step_ppm at every corner, held by the
       own row fine_step (at most 150 ppm).
   * - DR2
     - With 4 band bits the bands are 8% apart at 2.0 GHz, so with a 12% fine
       range 2.04 to 2.10 GHz lies in one band only.
     - serious
     - Band bank of 5 bits, largest relative step within 2.0 to 3.0 GHz at
       most 5%, fine range at least 12%.
     - Row band_overlap. The oscillator bench prints osc_band_step_pct
       beside it.
   * - DR3
     - Band search leaves up to 7.6% of frequency error. A bang-bang loop
       pulls in from there only slowly, the 2/5 duty of the counter at N = 20
       biases the TDC sign while cycles slip, and ACQUIRE had no exit.
     - serious
     - Keep the nearer of the two final bands, start ACQUIRE with a
       counting frequency loop, return to BAND on a time-out or a fine code
       at its limit.
     - Row cold_start at tt, ss and ff, worst of N = 16, 20 and 24
       (model), and logic bench cases at the band edge at N = 20 and at 8%
       error.
   * - DR4
     - The delay code is frozen in TRACK while the trimmed path holds 0.5 to
       1 ns of CMOS delay that the TDC path lacks. 10 K of warm-up or 1% of
       supply moves the offset by 5 to 10 ps.
     - serious
     - Background trim in TRACK: one injection in 64 is skipped at a
       pseudo-random cycle and the next decision steps the fine delay code.
     - Logic bench case drift_ramp: a 10 ps path-delay ramp in TRACK at
       half the trim's mean slew, offset held within 2 ps (reference-rate
       phase model). No ngspice model run of the ramp.
   * - DR5
     - The logic updates the delay code while the falling reference edge is
       inside the line. A coarse step from 01111 to 10000 can select an
       early, already-low tap and fire a second injection.
     - serious
     - The line loads its code into a register clocked by its own output,
       when every tap is high.
     - Delay-line bench steps the code at the worst instant and counts
       output edges against input edges (dcdl_edge_errors).
   * - DR6
     - The trim, the phase step and enough decisions for Kbb need about 5 us
       of transistor loop, 33 to 40 CPU-minutes a corner, and CI reaches its
       cap.
     - serious
     - Lock run with only the fine delay search on transistors, then TRACK,
       and a separate short step run. The loop is timed on 100 ns first, with
       the two-run form if it projects past 30 minutes a corner.
     - The timing of 128 ns of transistor loop at tt is recorded in the
       README, and the loop bench prints
       loop_cpu_minutes.
   * - DR7
     - Writing N restarted at BAND with the old codes. A delay code near a
       limit cannot walk the new alignment, so calibration fails in about a
       fifth of changes.
     - serious
     - Every entry to BAND loads mid-range fine and delay codes with
       injection off.
     - Logic bench case n_change: N changed from 24 to 16 with the coarse
       delay code at 28, relock with injection on and no cal_fail.
   * - DR8
     - The TDC sees about 0.9 ps rms before injection, so Kbb is near 0.86
       per ps, and with Ki = 2^-6 the crossover falls below 0.5 MHz.
     - serious
     - Ki = 2^-5 nominal, set in TRACK from the measured loop gain.
     - Rows track_bandwidth and track_peaking, with Kbb and Ki printed by
       the loop bench; scripts/kbb.tcl and scripts/track.tcl are built and
       tested, the rows are not printed yet (signoff/pending).
   * - DR9
     - An extracted ring at 0.45 of its schematic speed needs 1/0.45 of the
       current, and the total reaches 40.7 mW.
     - moderate
     - Output buffer 5 mW, dividers 7 mW, the drawn ring keeps at least 0.6
       of the wire-loaded schematic frequency.
     - Row power on the loop (schematic now, extracted ring later). Planned:
       the ring's own configuration prints its extracted-to-schematic ratio.
   * - R1
     - Locked at 25 C with the fine delay code at mid-range, 22 ps of fine
       range is left each way. Warming to 105 C moves the path by 40 to 80 ps,
       so a trim that moves only the fine code stops after 22 to 44 K with 18
       to 58 ps of offset (about -25 dBc at 18 ps). If a fine delay code at
       its limit counts as a fine code at its limit, the loop also restarts
       at BAND.
     - serious
     - The background trim carries into the coarse taps, moving the fine
       code back by the coarse-to-fine ratio measured in CALIBRATE, and the
       coarse range holds the whole drift over temperature. Only the ring's
       fine code at a limit restarts the sequence.
     - Logic bench case temperature: a 145 ps drift with fast-corner
       delay steps at N = 16 from coarse code 27, offset held within the
       row (reference-rate phase model).
   * - R2
     - At the slow corner with a 2 ps fine delay step, beta 0.7 and the FTL
       at 1 MHz (about 20 cycles), a trim step followed by a skip only 10
       cycles later sees a TDC decision of the wrong sign, because the FTL has
       not settled, and the trim walks to 6 ps.
     - serious
     - Skips are spaced by at least several FTL time constants at the lowest
       bandwidth, and the fine delay code steps only after an up/down count
       of several decisions agrees. The remaining wander is budgeted.
     - Logic bench case long_track: 800 us of TRACK with the slow corner's
       delay step and beta, dither and noise, offset held within the row
       (reference-rate phase model).
   * - R3
     - A 20 ps reference phase step moves the TDC clock and the injection
       together, and the injection alone removes most of the error within
       three cycles. A transistor loop whose FTL has half the modelled gain,
       or none, then meets the 20% agreement, and the bandwidth rows taken
       from the model can be wrong while every row passes.
     - serious
     - The step run adds a frequency step (the fine code offset by several
       steps with injection on), compares the FTL's recovery over at least
       two time constants, and reports the worse of the two errors as
       model_error_pct.
     - The phase window (reference kicks of 30 ps) runs in the loop bench's
       transistor run and scripts/agreement.tcl is built and tested; the
       frequency window and the model's repeat of the transistor run are not
       built, so model_agreement stays in signoff/pending.
