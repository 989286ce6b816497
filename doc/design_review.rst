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
       the loop bench. Peaking is met at every corner. The bandwidth reads
       0.045 to 0.146 MHz with sigma from the settled spread alone (3 to
       5 ps) and stands in signoff/pending.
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

3. Findings on the first loop
-----------------------------

The first closed loop was read whole after its sign-off run: every block
netlist, the loop bench, the model, and the waveforms and logs of that run on
a clean clone. The revised plan was then read by one reader who had no part
in it and who worked cases by hand without running anything. Every finding was
checked against the netlists, the run and the plan before it was accepted.
The following table lists them with their fixes and the test or run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR10
     - In the first transistor run the divided edge sat 2.7 ns before the
       reference edge, so every TDC decision was early and the fine code
       walked one way. The count of 24 came from injection alone, so lock = 1
       showed injection locking and not the digital loop.
     - serious
     - The transistor run starts in lock, with the settling run's codes and
       the divided edge aligned with ref_d. lock also needs the mean divided
       edge within 10 ps of ref_d.
     - Tests of scripts/lock.tcl with the first loop's case (divided
       edge 2.7 ns early over the judged window), which gives lock = 0, and
       with mean offsets of 9 and 11 ps either way; the loop bench's lock at
       every corner.
   * - DR11
     - The band capacitors hang on the 2.9 V ring nodes and a set band bit
       left the plate floating behind an off 1.2 V switch. After a 4 ns
       supply ramp the plates sat at 2.47 V (0.2 mV from an operating point)
       and the ring ran at 3.028 GHz against 2.994 GHz, which overstresses
       the switch and makes the frequency depend on history.
     - serious
     - Every switched plate gets a DC path that fixes its bias, and no 1.2 V
       device sees more than 1.32 V at any instant. The free-running
       correction run of the loop bench goes once the cause is gone.
     - benches/ring_preset.sp runs the ring from an operating point and
       from a 4 ns supply ramp at the preset codes: within 0.07% at tt, ss
       and ff, with the largest voltage on a 1.2 V device of 1.21, 1.15 and
       1.27 V. The rest of the 3.4% is recorded in doc/failures.rst (entries
       15 and 16).
   * - DR12
     - The divider bench ran at 5 GHz at every corner. At ss the ring tops
       out at 3.11 GHz and the chain failed at 5 GHz, so neither the blocks
       nor the loop bench gave a figure at ss. At ff the ring reaches 5.32 GHz,
       above the bench.
     - serious
     - The chain is driven at 1.1 times the ring's highest frequency and at
       its lowest, both measured in the same bench run.
     - The blocks bench prints div_f_high_ghz, div_f_low_ghz and div_ok
       at tt, ss and ff, and the block rows are measured at ss.
   * - DR13
     - The settling run used beta = 0.7 at every corner while the ring bench
       measured 0.48 at ss and 0.97 at tt, so the model was not fitted at
       its corner and its loop gain was off by up to two.
     - moderate
     - The model takes the beta measured at its corner, with the pulse of
       the IP's own pulse generator.
     - The blocks and loop benches print model_beta beside the ring
       bench's osc_beta. The fit rejects a beta outside 0 to 2. The ring
       bench drives its injection pair through the pulse generator, and
       also gives the landing of the ring edge after the pulse and the pulse
       delay into the ring, which the model's injection path takes.
   * - DR14
     - The blocks bench took over 21 CPU-min a corner, and the first model
       33 CPU-s a simulated microsecond, about 14 CPU-min for one cold start.
       With faults rerunning their rows, CI passes its 120-minute cap.
     - serious
     - CPU budgets for every bench and a phase-domain model.
     - Every command bench prints its CPU minutes, and the README records
       them with the CI wall time. The model costs about 1 CPU-s a simulated
       microsecond. The blocks bench is still over its budget (signoff/pending,
       bench_time).
   * - DR15
     - A frequency offset of several fine codes at the first injection puts
       about 6 sigma of timing error at the TDC at ss, so every decision has
       one sign, the last cycles never settle, a sound loop fails lock and a
       wrong model passes.
     - serious
     - Fine code from the transistor ring's measured frequency, the frequency
       offset kept near two sigma at the TDC, phase and frequency errors in
       separate windows, offset read only on settled cycles.
     - The transistor run starts from the settling run's codes with its
       first reference edge on a divided edge. Four 30 ps reference kicks
       form the phase window, and a fine-code offset sized to two sigma of
       1 ps with Ki raised to 2^-2 forms the frequency window, before ten
       settled cycles at TRACK's gains. The free-running ring is measured
       before the first edge and the fine code corrected beyond 0.5%. The
       model repeats the run, and model_error_pct is the worse window.
   * - DR16
     - With the delay code taken from the model, no trim acts on transistors,
       and the offset reads the model's error over about 1.5 ns of path. In
       the mismatch samples the TDC of the loop is not the TDC of the block
       decks.
     - serious
     - The last steps of the fine delay search run in the transistor run on
       the loop's own netlist. Registers let CALIBRATE start from a preset
       delay code and a lower bit.
     - Registers for a forced CALIBRATE from a preset delay code and first
       search bit are built and run in the RTL tests. The search on
       transistors is not built yet (signoff/pending, transistor_trim).
   * - DR17
     - Locked, the timing error sits on the TDC threshold with about 1 ps
       rms, so judged against zero about 11% of decisions look wrong and lock
       fails on about 70% of seeds.
     - serious
     - Decisions are judged only beyond three measurement errors from the
       run's own settled mean, and at least four must be judged.
     - Tests of scripts/signs.tcl with a threshold offset, noise near the
       threshold, a wrong sign beyond the margin (first and last), and three
       against four judged decisions.
   * - DR18
     - At ff and N = 16 the line may end 50 ps from an end after CALIBRATE.
       Warming from -40 to 105 C drifts the path 72 to 145 ps, the trim
       reaches the end and up to 95 ps of offset is left.
     - serious
     - Line range of one 2.0 GHz period plus the fixed-path spread at ff,
       and a jump of one measured ring period when the trim nears an end.
     - The delay-line bench gives a range of 853 ps at ff against the
       645 ps needed. Logic bench case temperature (145 ps, fast-corner
       steps, coarse code 27), offset held within the row with eight carries
       and one period jump.
   * - DR19
     - Kbb from the decisions of one short run rests on about 15 informative
       decisions, a standard error of a third, so the bandwidth row fails a
       sound loop or passes a slow one by chance.
     - serious
     - Kbb = sqrt(2/pi)/sigma, with sigma built from the known seeded noise,
       the TDC's own spread and the deterministic spread of the settled
       cycles.
     - scripts/kbb.tcl and its tests. The loop bench prints Kbb, sigma and
       its three parts from the settled cycles of the transistor run. The
       seeded and TDC parts are not yet sized from the noise budget, so they
       stand at zero and the settled spread is all of sigma (signoff/pending,
       noise_budget).
   * - DR20
     - A transistor run of about 180 ns costs 26 to 28 CPU-min, so the loop
       cannot fit 30 CPU-min with its block measurements and model runs.
     - moderate
     - Loop budget of 40 CPU-min a corner or sample, block measurements cut
       to what the model uses, bench limits set.
     - loop_cpu_minutes is printed at every corner and sample, and the
       minutes limit is set on every command bench.
   * - DR21
     - One skip in 64 at a spacing of several FTL time constants cannot
       exist at 0.5 MHz, where one time constant is 40 cycles.
     - moderate
     - Skips at least three time constants apart at the lowest bandwidth
       (120 cycles), one in 128 to 256 on average, and the trim's slew
       stated with these numbers.
     - RTL test of the skips over 40,000 cycles (shortest spacing 120,
       mean 184); the trim's slew of one fine delay code in 960 cycles is
       stated in the RTL, and the logic bench cases drift_ramp and long_track
       are sized to it.
   * - DR22
     - A model whose divided output has 50% duty lacks the 0.2 bias of the
       mean sign at N = 20, so the count-loop cases pass whatever the count
       loop does.
     - moderate
     - The model's divided output keeps the counter's duty at each N, fitted
       from the divider bench.
     - The divider bench prints the duty at each N (0.40 at N = 20), the
       fit uses it, and the logic bench starts at the band edge at N = 20.
   * - DR23
     - The blocks bench never finished in a sign-off run, because the output
       buffer bench used a wire parameter missing from the wire table. The
       block rows stood pending as not measured at ss, which hid that they
       were measured at no corner.
     - serious
     - The route is in the one wire table, the blocks bench runs whole at
       every corner, and every pending reason is what the last full run
       showed.
     - The blocks bench prints every block's figures at tt, ss and ff in
       the sign-off run.
   * - DR24
     - In mismatch sample 2 the first transistor run dropped a ring cycle
       (lock = 0) while its spur and power were still printed. An offset or
       spur from a run that is not in lock means nothing.
     - serious
     - inj_offset_ps and ref_spur_dbc are printed only from a run whose
       lock is 1, so an unlocked sample fails its rows.
     - scripts/loop.tcl prints inj_offset_ps and ref_spur_dbc only when
       lock is 1, and the mismatch samples print lock beside them.

4. Findings on the loop at three corners
----------------------------------------

The logic, the model and the loop at tt, ss and ff were read after a
clean-clone sign-off run: the RTL of TRACK and CALIBRATE, the register
defaults, the loop bench and its measurements, the ring, delay-line, divider
and TDC netlists, and the figures of that run. One reader who had no part in
the design worked the cases by hand and ran nothing (DR25 to DR29). DR30 and
DR31 come from the run and from the device counts of the netlists. Every
finding was checked against the files before it was accepted. The following
table lists them with their fixes and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR25
     - TRACK set Ki from the mean-sign change of a one-code fine step over
       64 decisions, with a crossover of 2^-shift x change x fref / (2 pi x
       64). At the register defaults (shift 5, gain reference 32) the
       reference change gave 0.31 MHz, and any change from 16 to 63 kept
       shift 5, so the loop ran at 0.16 to 0.62 MHz, below the middle of the
       0.5 to 2 MHz row.
     - serious
     - The gain reference (26) and the reset shift (3) are derived from the
       crossover equation for 1 MHz. Ki moves in half steps of the shift,
       so the bins lie a factor of 2^(1/2) apart, a change of 60 or more
       adds one shift, and Kp is off in TRACK.
     - Logic bench cases track_gain at beta 0.5, 0.85 and 1.2 with 60 and
       70 ppm a code and the plant's noise: the chosen Ki must give 0.7 to
       1.4 MHz through scripts/track.py (0.91 to 1.19 MHz).
   * - DR26
     - sigma, and with it Kbb, was the spread of the transistor run's ten
       settled cycles (3.3, 2.7 and 4.8 ps at tt, ss and ff), which still
       drifted, against about 1 ps of noise in the model. The bandwidth was
       understated three to five times.
     - serious
     - The bandwidth row is a model row. It comes from the loop gain that
       TRACK measured in the settling run (LOOP_GAIN, logged to
       loop_gain.txt) and the Ki it chose, through scripts/track.py with
       the corner's fine gain, beta and latency.
     - The loop bench prints the measured change, the Ki in use, sigma
       with its parts and the transistor run's detrended settled spread at
       every corner.
   * - DR27
     - The ring bench gave beta 0.84, 0.64 and 1.18 at tt, ss and ff, and
       the kicks of the transistor run 0.49, 0.24 and 1.14. The model and
       the bandwidth used the first and the injection offset the second,
       which made 29.8 ps of a 7.2 ps step at ss.
     - serious
     - One measurement of beta, the ring bench's, serves the model, the
       bandwidth and the offset. The kick of the phase window gives a second
       estimate, and their ratio is held to 0.8 to 1.2.
     - The loop bench prints the ring bench's beta and the kick's beta side
       by side, and the own row beta_agreement judges their ratio.
   * - DR28
     - The model balanced its TDC at 0.33 ps, while the loop's TDC balanced
       with div 1.8 ps early at tt, 6.3 ps early at ss and 3.0 ps late at
       ff. The divider bench timed div under one small gate and the TDC
       delay bench drove both inputs from identical drivers, while in the
       IP divb falls slowly through the counter's pass gate.
     - serious
     - The TDC delay bench drives the TDC from the real counter and
       reference buffer with their loads (threshold -2.93, -4.31 and -1.82
       ps), the divider bench loads div and divb with the TDC itself, and
       the pulse generator bench drives the ring's own injection pair.
     - The loop bench prints the model's TDC threshold beside the
       transistor run's settled divided-edge mean against ref_d.
   * - DR29
     - A trim that ends on transistors costs about 38 CPU-min a search bit
       and about 197 CPU-min a run, which does not fit CI's 120 minutes.
     - serious
     - The calibration runs in the settling run on the model fitted as
       DR28 says, and the transistor run measures the offset that its code
       gives. The trim on transistors of DR16 is withdrawn.
     - inj_offset at tt, ss and ff and inj_offset_mismatch in both samples,
       from the transistor run.
   * - DR30
     - The sign-off run took 93 to 102 minutes on 8 cores and, in a clean
       clone, had the loop bench killed at its 90-minute limit. Every step
       of the transistor deck evaluated about 1,700 MOS, and 656 of the
       delay line's 870 were kit muxes and flip-flops that are static while
       the edge passes.
     - serious
     - A hand-written tap select and code register (502 MOS in the delay
       line, 77.9 against 112.7 um2 of gate, 252 against 322 uA at tt),
       the loop bench's ring and divider measured only near the preset
       codes, the first reference edge earlier, and a mismatch sample with
       the settled cycles only.
     - The README records every bench's CPU minutes, their sum over the
       sign-off run and its wall time.
   * - DR31
     - The settled cycles of the transistor run followed the frequency
       window, and ten cycles at a time constant of about 60 reference
       cycles are not settled, so their drift entered sigma, the offset and
       the spur.
     - serious
     - Settled cycles first from the settling run's converged codes, then
       the phase window, and the frequency window last, sized to stand
       three times above the detrended settled spread.
     - The loop bench prints the slope of the divided edge over the settled
       cycles and each window's response against its floor.

5. Findings on the top level
----------------------------

One finding came from comparing the ports of the logic with the pins of the
top netlist. The following table lists it with its fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR38
     - The top netlist had no div pin, so the IP could not be wired to its
       own logic.
     - serious
     - Kit buffer to a div pin, dummy on divb.
     - Test pins-1.1, and the loop bench takes div from the pin.

6. Findings on the documents
----------------------------

One finding came from reading the README against the state changes of the
logic. The following table lists it with its fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR39
     - The README omitted that a temperature change taking the ring's
       fine code to a limit restarts the sequence; a user could expect lock
       from -40 to 105 C.
     - moderate
     - README section 3 says it.
     - None: documents only.
