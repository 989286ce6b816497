* ==============================================================================
* divider_mode.spice       Divider bench mode, the loop's own frequency
* ==============================================================================
* Copied from benches/divider_mode_loop.spice into the run folder by the
* loop bench. The chain then runs once, at 3.0 GHz and N = 24 from the start.
.param div_loop_ghz = 3.0
