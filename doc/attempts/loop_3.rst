.. ============================================================================
.. loop_3.rst                   Loop bench, third record of the loop rows
.. ============================================================================

Loop bench, record 3
====================

1. Method
---------

The delay code and the settled fine code still come from the settling run
on the model, as in attempt 2, so nothing here aims at the injection offset
itself. What changed is how the transistor run is judged. After the phase
window it now has a frequency window: the fine code is loaded a few codes
high (two sigma of 1 ps at the corner's fine gain and beta) with Ki raised to
2^-2 and Kp off, and the last ten cycles run at the gains that TRACK chose
in the settling run (Ki 2^-5, Kp off), as after a cold start, where attempt 2
kept a Kp of one code throughout. Before the first reference edge the
free-running ring is measured, and the fine code is corrected where it lies
more than 0.5% from the ring bench at the same codes. The model repeats the
run for model_error_pct, and Kbb and the tracking figures come from the
settled cycles.

2. Results
----------

The figures below come from the loop bench run alone at each corner with
`signoff sim signoff/maglock.toml loop --corner C` at commit ecb70a7
(transistor runs on the schematic, settling run and repeat on the model).
The period scan of CALIBRATE took its midway step in these runs (failure
note 40).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - fine code, settling run and end of the transistor run
     -
     - 1258, 1263
     - 1764, 1765
     - 1012, 1018
   * - divided edge mean against ref_d (ps) and its spread (ps)
     - within 10, within 10
     - -3.4, 5.7
     - -6.3, 4.5
     - -0.6, 0.3
   * - lock
     - 1
     - 1
     - 1
     - 1
   * - injection step (ps) and beta from the kicks
     -
     - 7.34, 0.43
     - 7.20, 0.24
     - 5.30, 1.05
   * - inj_offset_ps
     - within 5
     - 17.0
     - 29.8
     - 5.07
   * - ref_spur_dbc
     - at most -35
     - -33.6
     - -33.9
     - -33.7
   * - Kbb (per ps), from a settled spread of (ps)
     -
     - 0.32, 2.51
     - 0.30, 2.66
     - 4.06, 0.20
   * - track_bw_mhz, peaking_db
     - 0.5 to 2, at most 2
     - 0.129, 0.0
     - 0.146, 0.0
     - not printed (beta above 1)
   * - model_error_pct, phase and frequency window
     - at most 20
     - 18.6, 104
     - not printed
     - 73, 101
   * - loop_cpu_minutes
     - 40
     - 59.0
     - 55.1
     - 63.7

In mismatch sample 1 the ring ran 1.2% slow, the fine code was corrected by
189 codes, but the first edge was placed 150 ps off and the ring locked one
ring period late. In sample 2 the settling run now locks, and the transistor
run counted no wrong period, but its divided edge spread 12.1 ps over the
settled cycles. Both give lock 0, so no sample prints an offset.

3. Analysis
-----------

The tt and ff figures of attempt 2 (4.86 and 1.82 ps) came from a loop
held by a Kp of one code near the model's fine code. With the product's own
gains the transistor loop moves to where its own TDC balances, with the
divided edge 3 to 6 ps early against ref_d at tt and ss, and there each
injection moves the ring by 5 to 7 ps. The offset is therefore set by the
model's delay code against the transistor loop's own threshold, not by the
loop gains, and only a delay search on transistors (transistor_trim) can
remove it. The frequency window's response of about 1 ps in the model is
lost in 2.5 ps of settled spread on transistors, so model_error_pct in that
window compares a drift with a return. At ff beta from the ring bench is
1.18, which the tracking transfer function of that run did not accept; it
now takes beta up to 2.
