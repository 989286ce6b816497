.. ============================================================================
.. chain_stress_2.rst           Divider chain device stress, second pass
.. ============================================================================

Divider chain device stress, attempt 2
======================================

1. Design
---------

The counter's TSPC flip-flop is replaced by a static edge-triggered
flip-flop (count_ff in spice/tspc.sp). The shift register, the modulus
register, the feedback gate and the output phase splitter are kept, and the
block keeps the name tspc. The flip-flop has four NAND gates (s1 to s4) as
in the classic six-gate edge-triggered flip-flop, and a set-reset output
stage in place of its last two gates:

* q is set by a PMOS on s2 and reset by an NMOS on r, the inverse of s3.
  Because s2 and s3 are never low together, the two never conduct at once,
  and a weak inverter pair holds q while both are high.
* The clock drives the top transistor of each NMOS stack, next to the
  output, so that a falling clock never leaves a stack node at ground under
  an output at vdd.
* A MIM capacitor of about 6 fF to vss on each stack node (n2, n3, n4)
  takes the channel charge of the lower transistor as it turns off.
* The set PMOS (1.8 um) is sized so that the clock-to-div delay stays that
  of the TSPC counter.
* Small MIM capacitors on qb and r hold these lightly loaded nodes within
  the rails as q and s3 switch. The one on r also delays the fall of q1 to
  keep the duty cycle.

In the feedback gate, q1 now drives the top transistor of the x gate, so nx
sits at ground under the static m1r, and the aoi22's stack nodes na1 and pa
and its output d1 carry MIM capacitors of 6, 6 and 3.4 fF.

The divider chain start bench (benches/divstart.sp) now lists every lv MOS
of the new flip-flop, 123 entries in all against 78 before.

2. Results
----------

The following table gives the worst lv device of the converter and the
counter (V, limit 1.32) from the divider chain start bench, run by `signoff
sim signoff/maglock.toml divstart`, schematic, with the CPU time of each
run.

.. list-table::
   :header-rows: 1

   * - Counter
     - tt
     - ss
     - ff
   * - TSPC flip-flop
     - 1.452 (xcnt.xf1.xmn2)
     - 1.373 (xcnt.xf1.xmn2)
     - 1.522 (xcnt.xf1.xmn2)
   * - Static flip-flop
     - 1.292 (xcnt.xf3.xmn3b)
     - 1.274 (xc2c.xmn1p)
     - 1.358 (xcnt.xf3.xmn3b)
   * - CPU time, TSPC and static (s)
     - 32, 53
     - 34, 46
     - 49, 65

The row is met at tt and ss and not at ff. At ss the worst device is the
converter's, and the counter's own worst there is 1.269 V (xcnt.xf1.xmps).

The following table gives the count runs of the divider chain bench
(benches/divider.sp with scripts/edges.tcl) at 1.1 times the highest and at
the lowest ring frequency (4.34 and 1.42 GHz at tt, 3.36 and 1.08 GHz at ss,
5.81 and 1.89 GHz at ff), schematic. These limits are the ring figures of
the blocks bench given in the README. Each run folder was made as the blocks
bench makes it, because blocks.tcl takes the ring limits only from a ring
bench in the same call. Delay and duty come from the run nearest 3 GHz, and
the power is that of the converter and the counter.

.. list-table::
   :header-rows: 1

   * - Counter, corner
     - div_ok
     - Delay (ps)
     - Duty at N = 16, 20, 24
     - Power (mW)
     - CPU (s)
   * - TSPC, tt
     - 1
     - 608.6
     - 0.500, 0.400, 0.500
     - 0.952
     - 134
   * - Static, tt
     - 1
     - 609.5
     - 0.495, 0.396, 0.497
     - 1.039
     - 172
   * - TSPC, ss
     - 1
     - 859.0
     - 0.501, 0.401, 0.501
     - 0.767
     - 162
   * - Static, ss
     - 1
     - 858.9
     - 0.497, 0.397, 0.498
     - 0.828
     - 200
   * - TSPC, ff
     - 1
     - 420.5
     - 0.501, 0.401, 0.500
     - 0.960
     - 127
   * - Static, ff
     - 1
     - 420.9
     - 0.499, 0.399, 0.499
     - 1.002
     - 170

Every count is exact at N = 16, 20 and 24. The static counter moves the
clock-to-div delay by at most 1 ps and the duty cycle by at most 0.51
points, and raises the power by 4.4% at ff, 7.9% at ss and 9.1% at tt.

The following table gives the intermediate netlists at ff, from the same
bench and deck with the device table extended to the flip-flop under test,
schematic. Delays are from the divider chain bench at ff.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Worst device at ff (V)
     - Delay at ff (ps)
   * - TSPC flip-flop, converter output pair at half width
     - 1.511 (xcnt.xf1.xmn2)
     -
   * - Six NAND gates, no capacitors
     - 1.499 (xcnt.xf2.xmn5a)
     -
   * - Six NAND gates, 13 fF on each stack node
     - 1.369 (xcnt.xf3.xmn5a)
     - 463.4
   * - Set-reset output stage, first sizes
     - 1.362 (xcnt.xf2.xmn3b)
     - 429.5

3. Analysis
-----------

The stress came from the flip-flop's own nodes and not from the counter
clock. At ff the count_clk edges take about 47 ps from 10 to 90%, the clock
stays within 31 mV of the rails, and halving the converter's output pair
lowered the worst device by only 11 mV. The following table gives the
lowest and highest voltage of the TSPC flip-flop's nodes at ff (V, vdd
1.26), from the divider chain start bench with the nodes saved, schematic.

.. list-table::
   :header-rows: 1

   * - Node
     - Lowest
     - Highest
     - Floating while
   * - y, precharged output of the second stage
     - -0.167
     - 1.401
     - the clock is high and x is low
   * - x, output of the first stage
     - -0.236
     - 1.373
     - the clock is high and d1 is low
   * - a, stack node under xmp2
     - 0.389
     - 1.485
     - d1 is high
   * - b, stack node over xmn3
     - -0.224
     - 1.024
     - the clock is low
   * - qb, output of the third stage
     - -0.080
     - 1.426
     - the clock is low

Each of these nodes floats for a whole clock phase, so the charge that an
edge couples in is never restored. The rising clock lifts y to 1.38 V
through the gate-drain capacitance and channel charge of the precharge PMOS
xmp3, and y stays there while the clock is high. In the same phase d1 falls
and draws the floating x to -0.13 V through xmn1. The falling clock then
takes x to -0.20 V through xmp2 before xmp2 can charge it, while y is still
at 1.33 V, so xmn2 sees 1.52 V.

A static flip-flop has no floating output, but three effects remain:

* A stack node falls to -0.23 V when the lower NMOS turns off after the
  upper one, because the lower transistor's channel charge goes into a node
  that holds only two diffusions. The capacitors keep this within 95 mV.
* When the upper NMOS of a stack turns on while the stack node under it
  rises by charge sharing with the output, its gate is lifted through the
  gate-source capacitance. In a pair of cross-coupled NAND gates this took
  qb to 1.37 to 1.49 V at ff, which the set-reset stage avoids.
* A lightly loaded static node moves with a fast input by 40 to 75 mV
  before it switches (Miller charge through the gate-drain capacitance).

The capacitors must stay small. On a stack node that is precharged to vdd
less a threshold, a large capacitor keeps the output from falling while its
Miller charge rides on it. With 13 fF on n2 and a late s1 at ss, s2 rose to
1.38 V where vdd is 1.14 V. Capacitors on s1, s3 and s4 slowed the recovery
after the falling clock until s1 rose with the next rising clock at ss.

With the static flip-flop the row is met at tt and ss. At ff, where only
60 mV is left above vdd, the kept netlist gives 1.358 V on xcnt.xf3.xmn3b.
There s1 rises while the clock is low and lifts s2 to 1.32 V through xmp2b,
and n3 and n4 are at -0.04 V after s4 fell under the off clock transistor.
Other devices stand at 1.33 to 1.36 V from the Miller charge of the edges of
s3, d1, x and the aoi22's stack node pa. The best figure at ff is 1.346 V
(xcnt.xf2.xmn3b), with 13 fF on n3, n4, na1 and pa, but it raises the power
at tt by 10.1% over the TSPC counter's (divider chain bench, high count run
alone, schematic), so these capacitors stay at 6 fF. The overshoot of a
static node scales with the edge rate of its input and not with the widths,
so the last 40 mV at ff need slower internal edges or larger node
capacitance than the delay and power of the counter allow today.
