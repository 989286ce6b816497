.. ============================================================================
.. ring_1.rst                   Ring oscillator, first design pass
.. ============================================================================

Ring oscillator, attempt 1
==========================

1. Design
---------

Three CML stages of npn13G2 (Nx=1) with about 0.45 V of swing and a base
tail of two bias units. The band bank scales the tail npn area with the bit,
and each load slice is one rhigh resistor switched by an hv PMOS behind a
level shifter. The 11-bit fine bank is built of one MIM unit, with bits 7 to
10 direct, bits 3 to 6 behind a 1/16 divider and bits 0 to 2 behind a further
1/8, and couples to each node through a 110-unit MIM. An hv NMOS steering
pair with a 0.5 kOhm tail injects on stage 1.

2. Results
----------

The figures below come from benches/ring.sp on the schematic with wire loads,
the bias block, div2 and outbuf as loads, and scripts/tuning.tcl on each
run's table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - osc_fmin_ghz (at most 2.0)
     - 1.669
     - 1.280
     - 2.216, unmet
   * - osc_fmax_ghz (at least 3.0)
     - 4.266
     - 3.283
     - 5.733
   * - osc_cover_bands (at least 2)
     - 3
     - table refused by tuning.tcl (settling errors in the band sweep)
     - 0, unmet
   * - osc_band_step_pct (at most 5)
     - 4.45
     - not valid
     - 4.84
   * - osc_fine_step_ppm (at most 150, monotonic)
     - 122.5
     - carry 1919 to 1920 falls by 24 ppm, unmet
     - 131
   * - osc_fine_range_pct (at least 12)
     - 12.42
     - about 12.2
     - 12.39
   * - beta (estimate, aim 0.6 to 0.7)
     - 0.84
     - 0.44
     - not found

3. What limited it
------------------

The ff corner runs about 33% faster than tt rather than the 15% planned, so
the lowest band at ff sits above 2.0 GHz. The carry into bit 7 of the fine
bank moves by about 140 ppm across corners, because the switch junction and
parasitic capacitance in the series divider do not track the MIM, so one trim
cannot hold every carry between 0 and 150 ppm. The hv level shifters of the
band code settle slowly at ss, so the band sweep reads some bands low.
