.. ============================================================================
.. ring_3.rst                   Ring oscillator, third design pass
.. ============================================================================

Ring oscillator, attempt 3
==========================

1. Changes
----------

Every switched plate of the band and fine banks, including those behind the
series MIM dividers, has a minimum NMOS tied as a diode to vss, which clamps
the plate near 0.55 V through a supply ramp and returns it to vss. The first
divider capacitor of the fine bank is trimmed to 98.74 units for the clamp's
capacitance. The ring benches carry the converter clock input behind 0.1 mm of
route on the output buffer, as the loop deck does, and with that load the base
load is 2.53 kOhm and the base tail 178 uA, 3.5% weaker than before, so that
band 1 at ff covers 2.0 GHz again. beta is measured at the locked point from
two pulses displaced by 5 ps either way.

2. Results
----------

The figures below come from the blocks bench (benches/ring.sp with
scripts/tuning.tcl) and the ringstart bench (benches/ring_preset.sp) on the
schematic at each corner, run on the merged design before its sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - osc_fmin_ghz
     - at most 2.0
     - 1.417
     - 1.082
     - 1.891
   * - osc_fmax_ghz
     - at least 3.0
     - 3.946
     - 3.054
     - 5.286
   * - osc_cover_bands
     - at least 2
     - 4
     - 2
     - 2
   * - osc_band_step_pct
     - at most 5
     - 3.93
     - 3.42
     - 4.41
   * - osc_fine_step_ppm
     - at most 150
     - 97.1
     - 79.9
     - 101.8
   * - osc_fine_range_pct
     - at least 12
     - 13.27
     - 12.90
     - 12.96
   * - osc_beta
     -
     - 1.04
     - 0.56
     - 1.74
   * - osc_start_diff_pct
     - within 0.1
     - +0.058
     - -0.064
     - +0.023
   * - osc_lv_max_v
     - at most 1.32
     - 1.21
     - 1.15
     - 1.27

3. Analysis
-----------

Every row holds at every corner. The thin margins are the cover of 2.0 GHz at
ff (band 1 at fine code 0 is 1.970 GHz, 1.5% below the edge), osc_fmax_ghz
at ss (1.8% above 3.0 GHz) and the carry from 1919 to 1920 at ss (35 ppm, the
smallest rise). beta at ff is 1.74, so one injection overshoots and leaves
-0.74 of the error, far from the planned 0.6 to 0.7, and the injection
strength at ff is listed in signoff/pending.
