* ==============================================================================
* ring_mode.spice          Ring bench mode, bands near 3.0 GHz only
* ==============================================================================
* Copied from benches/ring_mode_loop.spice into the run folder by the loop
* bench. The ring bench then measures the two bands that bracket 3.0 GHz
* at fine codes 0, 1024 and 2047, and beta at the 3.0 GHz preset.
.param ring_near = 1
