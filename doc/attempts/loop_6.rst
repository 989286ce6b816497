.. ============================================================================
.. loop_6.rst                   Loop bench, sixth record of the loop rows
.. ============================================================================

Loop bench, record 6
====================

1. Method
---------

The delay line's tables come from the delay-line bench at trtol=2 with no
limit on the time step, while the transistor run steps at most a fiftieth of
a ring period. The loop bench now times the reference path in place
(benches/refpath.sp) at the transistor run's step and at the delay code of
the settling run: the reference buffer from its 50 ohm source with the TDC
clock load, the injection gate, the delay line driven from the IP's code
buffers, and the pulse generator into the ring's injection pair. The
difference from the gate and the line tables joins the model's injection
path (line_inplace_offset_ps), and the settling run is repeated. The runs
below took one such round. The bench now repeats the round until the path in
place at the settling run's code lies within one fine step of the model's,
at most three settling runs. The settled window holds ten cycles, as the
lock measurement asks, where it held eight. CALIBRATE searches once more from
the neighbouring coarse tap when its search ends on a rail (failure note 71),
because the first settling run at ff with the line's difference ended in
cal_fail.

2. Results
----------

The following table gives the loop bench's figures, each corner run alone
(loop bench at fb06861 for tt and ss and at 1ffba02 for ff, transistor runs
on the schematic, settling runs on the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - delay code of the first settling run (coarse, fine)
     - 19, 4
     - 13, 23
     - 16, 30
   * - path in place against the model at that code (ps)
     - -7.53
     - -19.04
     - -6.30
   * - delay code of the repeated settling run (coarse, fine)
     - 19, 11
     - 14, 11
     - 16, 40
   * - settled divided edge against ref_d (ps) and spread (ps)
     - -3.18, 8.68
     - 12.07, 10.66
     - 1.41, 11.03
   * - model TDC threshold (ps) and agreement within one fine step
     - -2.48, yes
     - -3.85, no
     - -1.40, no
   * - wrong decisions of those judged
     - 0 of 9
     - 4 of 13
     - 0 of 13
   * - settled slope (ps a cycle) and detrended spread (ps)
     - -0.46, 3.88
     - -0.46, 4.56
     - 0.21, 5.98
   * - phase and frequency window response against the floor (ps)
     - 19.9, 10.4 against 11.7
     - 24.6, 21.2 against 13.7
     - 19.0, 10.1 against 17.9
   * - lock
     - 1
     - 0
     - 0
   * - inj_offset_ps, injection step (ps)
     - 6.95, 5.82
     - not printed
     - not printed
   * - ref_spur_dbc, and from the step
     - -33.34, -35.15
     - not printed
     - not printed
   * - model error, phase and frequency window (%)
     - 29.4, 59.6
     - not printed
     - not printed
   * - beta from the kick against the ring bench
     - 0.590 against 0.838
     - not printed
     - not printed
   * - track_bw_mhz
     - 1.200
     - 1.105
     - 0.991
   * - loop_cpu_minutes
     - 55.6
     - 51.7
     - 62.8

In mismatch sample 1 at tt (fb06861) the fine code was corrected by 88
codes and the divided edge settled 8.19 ps after ref_d with a spread of 8.80
ps and no count error. Two of the six judged decisions went against the
settled mean, so lock is 0.

At ss a second round (7ca7a8d) timed the path at the repeated code (14, 11)
at 1753.53 ps, 26.97 ps later than at (13, 23), where the tables give 20.58
ps, so the line's difference is -12.64 ps at that code and not -19.04 ps.

3. Analysis
-----------

At tt the path in place closes the gap: the settled mean lies 0.71 ps from
the model's threshold, within one fine step, every judged decision is right,
and lock is 1. The frequency window's response (10.4 ps) stayed under its
floor, so the model error is not printed as a row figure; its offset is now
sized for 30 ps.

The injection step of 5.82 ps at tt is the ring's own frequency error. Fitted
over the output edges between the injections of the settled cycles, the ring
ran 700 ppm fast on average (270 to 1960 ppm over eleven intervals), after a
correction of -22 codes at the first edge for the 1526 ppm that the ring ran
fast before it. The correction takes the fine gain from the ring bench's law,
68.1 ppm a code between codes 1024 and 2047, and the correction removed
about 830 ppm, 38 ppm a code. The move from 1285 to 1263 crosses the carry
at 1280, where the law's straight line between 1024 and 2047 need not hold.
A local gain from the ring bench at the settled code is the next step.

At ss the line's difference changes by 6.4 ps from one coarse tap to the
next, which the rounds now follow. The rest of the path then runs about 9.5
ps later in place than in the model, against 0.7 ps at tt, so the settled
edge lands after the threshold
and four decisions between them go against the mean. The segment that
differs is not yet found. The divider at the transistor run's step moved by
only -1.3 ps at ss (divider bench in the loop mode at a 6.7 ps step,
schematic). A transistor run at ss with three rounds and the path's nodes
saved (loop bench at ss at 7ca7a8d, schematic) settled at code (14, 7) with
a residual of -0.11 ps on the line, and its divided edge still settled 6.82
ps after ref_d, 10.7 ps after the model's threshold, with 2 of 12 judged
decisions wrong. The following table gives its segments over the ten
settled cycles against the figures that the model takes.

.. list-table::
   :header-rows: 1

   * - Segment at ss
     - Transistor run (ps)
     - Model or block bench (ps)
   * - injection gate, ref_d to ref_g
     - 142.7
     - 144.9 (pulse_gate_ps)
   * - delay line at (14, 7), ref_g to dly
     - 1602.4
     - 1601.4 (table and in-place difference)
   * - dly to the inj_p pulse start
     - 209.1
     - 209.7 (pulse bench), 202.0 (ring bench, osc_pulse_delay_ps)
   * - ring crossing to div
     - 857.3
     - 856.6 (div_delay_ps)

The ring bench starts its pulse generator from an ideal 30 ps edge on dly,
and the pulse starts 7.1 ps later from the line's own output. The same
comparison at tt gives 152.3 ps from the reference path bench against 145.3
ps, yet the edge there settled within 0.7 ps of the threshold, so the ring
bench's landing and pulse delay are taken together, and the remaining 10 ps
at ss lies in the landing or in the TDC's threshold in place. The next step
is to time the landing and the TDC decision in the same run.

At ff the mean lies 2.8 ps from the threshold and every decision is right,
but the spread of 11.0 ps misses the 10 ps limit. The detrended spread is
6.0 ps at ff against 3.9 ps at tt. It comes from the seeded ring noise of
the transistor run (1.5 uA every 50 ps at the injected stage), which is not
yet sized from .noise; the noise budget sizes it.
