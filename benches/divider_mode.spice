* ==============================================================================
* divider_mode.spice       Divider bench mode, ring limits of the corner
* ==============================================================================
* A divider_mode.spice in the run folder is found before this one. The loop
* bench puts divider_mode_loop.spice there under this name.
.param div_loop_ghz = 0

* ring_fmax_ghz and ring_fmin_ghz of this corner, from the ring bench
.include divider_params.spice

* The control block reads the ring figures back from these two sources.
Vfmax   fmax    0   {ring_fmax_ghz}
Vfmin   fmin    0   {ring_fmin_ghz}
