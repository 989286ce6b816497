.. ============================================================================
.. loop_5.rst                   Loop bench, fifth record of the loop rows
.. ============================================================================

Loop bench, record 5
====================

1. Method
---------

One transistor run at tt was repeated to the seventh reference edge with the
delay line's input and output, the pulse generator's output, the ring's
output and every divider stage saved, and each segment of the path from
ref_d to the divided edge was timed against the figure that the model takes
for it (failure notes 65 and 66). Three changes followed. The co-simulation
wrapper corrects the fine code at the first edge by the measured difference
from the ring bench's law at any size, where it waited for 0.5%. The divider
bench runs 108 input periods in the loop mode and gives the delay of its
last period. The run-in holds four edges and the settled window eight, so
that the first injection, which runs at the delay line register's power-up
code, has settled before the window opens. The loop bench then ran at tt, ss
and ff and in both mismatch samples at tt.

2. Results
----------

The following table gives the segments of the path at tt, from the run with
the nodes saved (schematic), against the model's figures at the same codes.

.. list-table::
   :header-rows: 1

   * - Segment
     - Transistor run (ps)
     - Model (ps)
   * - reference gate, ref_d to the line input
     - 101.6
     - 102.9
   * - delay line at coarse 18, fine 30, from the second edge on
     - 1293.6
     - 1301.9
   * - delay line at the first edge
     - 1226.1
     - 1301.9
   * - pulse generator and landing together
     - 317.9
     - 318.8
   * - ring edge to divided edge, settled
     - 598.3
     - 607.3
   * - free-running ring (GHz)
     - 3.0058
     - 3.0001

The following table gives the loop bench's figures with the changes of
section 1 (loop bench run alone at tt, ss and ff at 7f5a38e, transistor runs
on the schematic, settling run on the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - fine-code correction at the first edge (codes)
     - -22
     - -12
     - -25
   * - first reference edge (ns) and first error (ps)
     - 51.41, -16.6
     - 54.88, -1.9
     - 48.10, 9.0
   * - settled divided edge against ref_d (ps) and spread (ps)
     - -10.8, 6.8
     - -25.2, 7.0
     - -9.1, 12.7
   * - model TDC threshold (ps)
     - -2.97
     - -4.31
     - -1.82
   * - settled slope (ps a cycle) and detrended spread (ps)
     - -0.03, 3.74
     - -0.55, 3.05
     - 0.36, 6.78
   * - wrong decisions of those judged
     - 1 of 9
     - 2 of 12
     - 0 of 9
   * - lock
     - 0
     - 0
     - 0
   * - loop_cpu_minutes
     - 48.7
     - 42.5
     - 56.7

In mismatch sample 1 the fine code was corrected by 78 codes, the divided
edge settled 0.2 ps after ref_d with a spread of 6.3 ps and no count error,
but only 3 decisions stood outside the judging margin of 5.6 ps against the
4 that lock needs, so lock is 0. Sample 2 was corrected by 41 codes and
locked, with inj_offset_ps 7.56, ref_spur_dbc -32.1 and a beta of 0.80
from the injection steps.

3. Analysis
-----------

The ring's frequency error and the divider's start-up delay are gone from
the settled edge: at tt it moved from -34.6 to -10.8 ps and its slope from
0.99 to -0.03 ps a cycle. What remains is the 8 to 21 ps by which the delay
line's table and the reference gate differ from the line in place. The
judge of the decisions takes the settled mean as the TDC's threshold, so a
mean that sits 7.9 ps (tt) or 20.9 ps (ss) from the real threshold turns
edges between the two into wrong decisions, and lock stays 0. At ff the
decisions are right and the spread of 12.7 ps misses the 10 ps limit. The
delay line's table comes from four edges and the tap times of one edge (check
error 5.2 ps at tt); the next attempt must measure the line in place at the
preset code, between its own gate and pulse generator, and fit the model to
that value, so that the model's threshold and the transistor run's settled
mean agree within one fine delay step as the review asks.
