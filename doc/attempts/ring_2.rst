.. ============================================================================
.. ring_2.rst                   Ring oscillator, second design pass
.. ============================================================================

Ring oscillator, attempt 2
==========================

1. Changes
----------

Every npn13G2 runs with selft=0. Each band bit now also switches out a MIM
cell (half a unit for each LSB) in every stage, which makes the band plan
convex, and bit 0 carries 1.27 LSB of current instead. The base tail is
184 uA with a 2.44 kOhm load, the slice LSB is about 5.8 uA, the fixed fill is
removed and the coupling capacitor of the fine bank grows from 110 to 135
units. The fine switches are 0.6 um wide, which cuts the corner spread of the
carry into bit 7 to about 0.75 LSB, and cm1 is trimmed from 101 to 99 units.
The slice bases stay on vtail and a 1.2 V NMOS opens the emitter resistor of
each slice, so a band step no longer pulls vtail down by 41 mV. A stronger
level shifter with inv_4 code drivers settles a band step in about 1.3 ns.

2. Results
----------

The figures below come from benches/ring.sp on the schematic at each corner,
with scripts/tuning.tcl on the run's table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - osc_fmin_ghz
     - at most 2.0
     - 1.445
     - 1.107
     - 1.919
   * - osc_fmax_ghz
     - at least 3.0
     - 3.994
     - 3.112
     - 5.316
   * - osc_cover_bands
     - at least 2
     - 4
     - 2
     - 2
   * - osc_band_step_pct
     - at most 5
     - 3.94
     - 3.52
     - 4.37
   * - osc_fine_step_ppm
     - at most 150, rising
     - 87.8
     - 86.5
     - 98.3
   * - osc_fine_range_pct
     - at least 12
     - 14.1
     - 14.4
     - 13.6
   * - beta (estimate)
     - aim 0.6 to 0.7
     - 0.97
     - 0.48
     - not found

3. What limits it
-----------------

Every row holds at the three corners. The margins are small in three places:
the carry from 1919 to 1920 at ss rises by only 20 ppm, fmax at ss is 3.7%
above 3.0 GHz and fmin at ff is 4% below 2.0 GHz. The fine step is measured
at the carries into bits 7 and the top codes at the band that holds 3.0 GHz,
not at the carries into bits 8 to 10. The injection strength spreads from
0.48 to 0.97 over the corners. The bench takes 4.7 to 5.1 CPU minutes a
corner.
