* ==============================================================================
* ring_mode.spice          Ring bench mode, whole band plan
* ==============================================================================
* A ring_mode.spice in the run folder is found before this one. The loop
* bench puts ring_mode_loop.spice there under this name.
.param ring_near = 0
