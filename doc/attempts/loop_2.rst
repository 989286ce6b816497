.. ============================================================================
.. loop_2.rst                   Loop bench, second attempt at the loop rows
.. ============================================================================

Loop bench, attempt 2
=====================

1. Method
---------

As attempt 1, with the model's injection path measured where attempt 1 left
it out. The pulse bench gives the reference gate of the pulse generator, and
the ring bench now injects through the pulse generator itself and gives beta,
the pulse delay into the ring's injection pair and the landing of the ring's
rising edge after the pulse. The model places the counted ring edge at the
delay line plus gate, pulse and landing. The delay code is still the
model's, and the fine code is still the settling run's.

2. Results
----------

The figures below come from the loop bench in the sign-off run of CI at
each corner, which gave the same figures as the bench run alone at each
corner with `signoff sim signoff/maglock.toml loop --corner C` (transistor
runs on the schematic, settling run on the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - beta, ring bench through the pulse generator
     -
     - 0.84
     - 0.64
     - 1.18
   * - transistor count errors
     - 0
     - 0
     - 0
     - 0
   * - divided edge mean against ref_d (ps)
     - within 10
     - 0.7
     - -6.2
     - 1.8
   * - lock
     - 1
     - 1
     - 1
     - 1
   * - injection step (ps) and beta from the kicks
     -
     - 2.83, 0.58
     - 7.28, 0.24
     - 2.09, 1.15
   * - inj_offset_ps
     - within 5
     - 4.86
     - 30.4
     - 1.82
   * - ref_spur_dbc
     - at most -35
     - -35.9
     - -32.9
     - -36.7
   * - power_mw
     - at most 40
     - 16.7
     - 14.7
     - 19.1

In mismatch sample 1 at tt the transistor run counted two wrong periods,
with the free-running ring at the settled codes 1.1% slow (2.966 GHz), as in
attempt 1. In sample 2 the transistor run held lock (divided edge 2.3 ps
before ref_d, no count error), but the settling run on the model ended one
ring period off and did not lock, so lock is 0 and neither sample prints an
offset.

3. Analysis
-----------

With the gate and the landing in the model the divided edge lands within
7 ps of ref_d at every corner, so lock holds at tt, ss and ff. The rest of
the model's path error is a few picoseconds from each block bench's stand-in
neighbours and time step (the delay-line table about 1% long, the pulse
delay into the ring 3 to 9 ps short, the divider 4 to 6 ps short), which
partly cancel. At ss each injection still moves the ring by 7.3 ps, because
the free-running ring at the settled codes runs 0.069% slow (2.99794 GHz) and
the fine code is not corrected from the transistor ring's measured
frequency, and the kicks read beta as 0.24 against 0.64 from the ring bench,
so the offset reads 30.4 ps. The next attempt corrects the fine code from a
free-running transistor run before the loop run and runs the last steps of
the fine delay search on transistors.
