.. ============================================================================
.. chain_stress_3.rst           Divider chain device stress, third pass
.. ============================================================================

Divider chain device stress, attempt 3
======================================

1. Design
---------

The static counter of attempt 2 is kept with its gates and its set-reset
output stage. At ff vdd is 1.26 V, so a node may move only about 50 mV past
a rail before a device across it sees 1.32 V. Each change below takes out
one mechanism that moved a node further than that in normal clocking:

* A small PMOS (0.3 um) on the gate of the lower transistor holds each NMOS
  stack node at vdd while that transistor is off. This applies to n1, n2 and
  n4 in the flip-flop and to na1 in the aoi22. These nodes were cut off at
  ground and took the channel charge of the lower transistor as it turned
  off.
* In the s1 gate, s4 now drives the top NMOS and s2 the lower one. The
  s2-gated channel then stays at ground while s1 rises in the low clock
  phase, so it no longer lifts s2 through the gate.
* The PMOS that only hold a node which is already high (xmp1b, xmp4a and
  xmp3c) go from 1 um to 0.5, 0.5 and 0.3 um, and the top s1 NMOS xmn1a from
  0.6 to 0.4 um. Their gate-drain capacitance carried the s2 and s3 edges
  into s1 and s4.
* The clocked reset NMOS xmn3a goes from 1.5 to 0.5 um. Its channel charge
  drew s3 below ground on every falling clock edge.
* A 3.4 fF MIM on s1 slows the s1 edges that reached s2. The n4 capacitor
  grows from 6 to 13.5 fF and the qb capacitor from 3.4 to 6 fF.
* In the feedback gate, pa gets 19.4 fF in place of 6 fF, d1 13.5 fF in place
  of 3.4 fF, and x gets 6 fF. The modulus nodes e3, m0rb and m1rb get 6 fF
  each. These nodes move at the output rate or only at a new modulus.
* The set PMOS xmps goes from 1.8 to 1.7 um, so the clock-to-div delay stays
  that of the counter before. The smaller clocked NMOS take 3 um of gate off
  count_clk, and the delay had fallen by 8.7 ps at tt.

The level converter is unchanged. The divider chain start bench
(benches/divstart.sp) lists the three new MOS of each flip-flop and the one of
the feedback gate, 133 entries in all against 123 before, with the new gate
order of xmn1a and xmn1b.

2. Results
----------

The following table gives the worst lv device of the converter and the
counter (V, limit 1.32) from the divider chain start bench, run by `signoff
sim signoff/maglock.toml divstart`, schematic. The first row is the counter
of attempt 2 at 2b9fe9e.

.. list-table::
   :header-rows: 1

   * - Counter
     - tt
     - ss
     - ff
   * - Attempt 2
     - 1.292 (xcnt.xf3.xmn3b)
     - 1.274 (xc2c.xmn1p)
     - 1.358 (xcnt.xf3.xmn3b)
   * - Attempt 3
     - 1.265 (xcnt.xf1.xmn1b)
     - 1.274 (xc2c.xmn1p)
     - 1.314 (xcnt.xf3.xmn1a)
   * - Counter's own worst, attempt 3
     - 1.265
     - 1.230 (xcnt.xf1.xmps)
     - 1.314
   * - Elapsed time of the run, attempt 3 (s)
     - 60
     - 50
     - 62

The row is now met at every corner. At ss the worst device is still the
converter's.

The following table gives the count runs of the divider chain bench
(benches/divider.sp with scripts/edges.tcl) at 1.1 times the highest and at
the lowest ring frequency (4.34 and 1.42 GHz at tt, 3.36 and 1.08 GHz at ss,
5.81 and 1.89 GHz at ff), schematic. The ring limits are those of the
blocks bench in the sign-off run of CI at 6244d92, and each run folder was
made as the blocks bench makes it. Both counters were run in the same way
on the same machine, the counter of attempt 2 at 2b9fe9e. Delay and duty
come from the run nearest 3 GHz, and the power is that of the converter and
the counter.

.. list-table::
   :header-rows: 1

   * - Counter, corner
     - div_ok
     - Delay (ps)
     - Duty at N = 16, 20, 24
     - Power (mW)
     - CPU (s)
   * - Attempt 2, tt
     - 1
     - 606.2
     - 0.495, 0.396, 0.497
     - 1.039
     - 189
   * - Attempt 3, tt
     - 1
     - 604.9
     - 0.497, 0.398, 0.498
     - 1.065
     - 150
   * - Attempt 2, ss
     - 1
     - 858.9
     - 0.497, 0.397, 0.498
     - 0.828
     - 224
   * - Attempt 3, ss
     - 1
     - 857.7
     - 0.499, 0.399, 0.499
     - 0.847
     - 197
   * - Attempt 2, ff
     - 1
     - 420.8
     - 0.499, 0.399, 0.499
     - 1.002
     - 161
   * - Attempt 3, ff
     - 1
     - 416.8
     - 0.500, 0.400, 0.500
     - 1.027
     - 138

Every count is exact at N = 16, 20 and 24 in both runs at every corner. The
delay moves by -1.3, -1.2 and -4.0 ps at tt, ss and ff, the duty cycle by at
most 0.24 points, and the power rises by 2.3 to 2.6%. The delay at ff comes
from the low run at 1.89 GHz, the run nearest 3 GHz there.

The following table gives the intermediate netlists, from the divider chain
start bench deck with the device table taken from each netlist, schematic.
Each row adds to the row above unless it says otherwise. Delays are from the
divider chain bench at the corner named.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Worst device at ff (V)
     - Other corners and notes
   * - Attempt 2
     - 1.358 (xcnt.xf3.xmn3b)
     -
   * - Feedback gate and modulus capacitors, qb at 6 fF, PMOS holding n2,
       n4 and na1 at vdd
     - 1.342 (xcnt.xf1.xmps)
     - s2 at 1.335 V, lifted through the channel of xmn3b as n3 and n4
       charged
   * - Without the n4 PMOS, s1 gate order swapped, PMOS holding n1
     - 1.337 (xcnt.xf3.xmn3b)
     - s2 at 1.295 V, n4 at -0.042 V
   * - As above with xmp1b at 0.5 um, xmn3a at 1 um, n4 PMOS back
     - 1.329 (xcnt.xf2.xmn2b)
     - s1 at 1.329 V from the rising s2
   * - 3.4 fF on s1
     - 1.325 (xcnt.xmna1)
     - d1 and na1 at the modulus load
   * - 6 fF on e3, 13.5 fF on n4
     - 1.319 (xcnt.xf1.xmpr)
     - s3 at -0.059 V on the falling clock
   * - 3.4 fF on s3, xmp4a at 0.5 um, not kept
     - 1.316 (xcnt.xf3.xmp4b)
     - 1.330 at ss (xcnt.xf1.xmps), s2 at 1.327 V
   * - Without the s3 capacitor, xmp4a at 0.5 um, xmn3a at 0.7 um
     - 1.319 (xcnt.xf1.xmn4a)
     - counter 1.272 at ss, s4 at 1.319 V at ff
   * - xmp3c at 0.3 um
     - 1.318 (xcnt.xf3.xmp4b)
     - counter 1.243 at ss
   * - 6 fF on n1 in place of its PMOS, 13.5 fF on d1, not kept
     - 1.329 (xcnt.xf3.xmn1a)
     - n1 at -0.063 V
   * - 3.4 fF on n1 beside its PMOS, 13.5 fF on d1, not kept
     - 1.326 (xcnt.xf2.xmn2b)
     - s1 at 1.326 V
   * - xmn1a at 0.4 um
     - 1.316 (xcnt.xf1.xmnr)
     -
   * - xmn3a at 0.5 um, 13.5 fF on d1
     - 1.313 (xcnt.xf3.xmn2b)
     - 1.265 at tt, counter 1.230 at ss, delay 597.5 ps at tt and
       847.7 ps at ss
   * - xmps at 1.5 um, not kept
     -
     - delay 623.4 ps at tt
   * - xmps at 1.7 um, kept
     - 1.314 (xcnt.xf3.xmn1a)
     - see the tables above

Two other changes were tried on the fourth row and not kept. With xmn3 and
its dummy in the level converter at 0.8 um in place of 2 um, the slower
falling clock took away the s3 dip, but the counter still gave 1.324 V
(xcnt.xmna1), the converter's own worst rose to 1.314 V, and its duty cycle
moved from 52.5 to 54.5%. With the s3 stack reordered to the clock, s4 and
s2 and both stack nodes held at vdd, the rising clock lifted n3 to 1.41 V.

3. Analysis
-----------

At ff the worst device of attempt 2, xcnt.xf3.xmn3b, saw 1.358 V between its
gate s2 and its source n4 at 19.83 ns. The clock had fallen 180 ps earlier,
s3 had risen and s4 had fallen, and s1 was rising. Two effects met at that
instant:

* s2 rose to 1.319 V. xmn1a, with s2 on its gate, was on, and its channel
  rose with s1 and n1, so it lifted its own gate. The gate-drain
  capacitance of xmp2b, which turns off as s1 rises, added to this. Only
  xmp2a (0.6 um, clock low) pulls s2 back.
* n3 and n4 stood at -0.04 V. s4 had fallen with the clock low, and the
  channel charge of xmn3c went into n3 and n4, which sat between the off
  clock transistor and xmn3c with nothing to restore them.

The same run showed many other nodes beyond the 50 mV that ff allows, so
the row could not be met by mending xmn3b alone. The following table gives
the largest excursion of each counter node past vdd and below ground (mV),
worst of the three flip-flops, for attempt 2 and attempt 3, from the divider
chain start bench at ff with the nodes saved, schematic.

.. list-table::
   :header-rows: 1

   * - Node
     - Above vdd, attempt 2
     - Above vdd, attempt 3
     - Below ground, attempt 2
     - Below ground, attempt 3
     - Edge that drove it in attempt 2
   * - s2
     - 59
     - 48
     - 50
     - 52
     - s1 rising with the clock low
   * - s3
     - 61
     - 50
     - 75
     - 47
     - falling clock, through xmn3a
   * - s4
     - 56
     - 50
     - 33
     - 24
     - s3 rising, through xmp3c and xmn4a
   * - n2
     -
     -
     - 80
     - 24
     - s1 falling with the clock low
   * - n3, n4
     -
     -
     - 52
     - 21
     - s4 falling with the clock low
   * - pa
     - 96
     - 53
     -
     -
     - x rising with q2, q3 and e3 high
   * - na1
     -
     -
     - 94
     - 27
     - x falling with q2 low
   * - d1
     - 71
     - 48
     - 62
     - 44
     - q3 and e3 rising
   * - x
     - 74
     - 45
     - 36
     - 31
     - m1r rising at the modulus load
   * - m0rb
     - 62
     - 37
     -
     -
     - e3 rising at the modulus load

Precharging a stack node to vdd takes away its dip, but the node then moves
with the PMOS that holds it and with the transistors above it. Held at vdd,
n4 charged through xmn3b while s1 rose and lifted s2 to 1.335 V through the
channel of xmn3b, until the s1 gate order was swapped. n1 rises about 50 mV
above vdd as xmp1c turns off, and its fall when s2 rises drew s4 to -0.027 V
through xmn1a, which the smaller xmn1a mends. A capacitor on a held node
makes this worse. With 3.4 fF on n1 the charge that xmp1c pushes into n1
reached s1, which rose to 1.326 V.

The clock-phase chain of this flip-flop sets a second limit. After the clock
falls, s3 rises, s4 falls and s1 rises, and s1 must be high before the clock
rises again. In the chain start bench the first cycles at ss have a low clock
phase of about 400 ps, because the converter's self-bias has not settled. A
3.4 fF capacitor on s3 slowed this chain from 352 to 384 ps at ss, so s1 was
still rising when the clock rose. The rising clock then lifted s2, whose stack
could not yet pull it down, to 1.327 V where vdd is 1.14 V. Capacitors are
therefore kept off s3 and s4, and the s3 dip is mended with a smaller xmn3a.
In the same cycle at ss the chain from the falling clock to s1 at half vdd
takes 296 ps with the kept netlist and 328 ps with that of attempt 2.

The kept netlist gives 1.314 V at ff, 6 mV inside the limit. The largest
excursions left are about 50 mV on single nodes: s1, n1 and pa above vdd,
and s2 and s3 below ground on the falling clock. A further cut at ff would
need slower clock edges into the counter, which moves the converter's duty
cycle.

The bench takes each kit cell by its terminals only, so the inner devices of
the modulus register's sg13g2_dfrbp_1 cells are not in the row. In the same
runs an inner node of xfm1 (net7) rose above vdd once after the supply ramp,
and an inner node (net12) fell to -0.21 V at the modulus load. Their worst
inner devices saw 1.406 V at tt, 1.325 V at ss and 1.476 V at ff, with attempt
2 and attempt 3 alike within 1 mV (divider chain start bench with the kit
cells' devices added to the table, schematic). This is not mended here.
