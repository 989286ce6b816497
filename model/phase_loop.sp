maglock phase-domain loop model with co-simulated logic
* ==============================================================================
* phase_loop.sp                Phase-domain loop around the co-simulated logic
* ==============================================================================
* The run folder holds .spiceinit, preset.hex (and writes.txt if any),
* model_params.spice from the fit, run.spice with the settings of this run,
* and a link build to the folder that holds maglock_phase.osdi and
* maglock_cosim.vvp. run.spice must define the following.
*
*   name               kind      unit     meaning
*   run_n              .param             divider ratio of the start phase
*   run_tstop          .param    s        run length
*   run_phase0_ps      .param    ps       divided edge after the TDC decision
*                                         point at the first reference edge
*   run_ring_noise     .param             rms relative frequency noise, one
*                                         sample a reference period
*   run_tdc_noise_ps   .param    ps       rms TDC input noise
*   seed               .option            seed of both noise sources
*   extra_ps           node      ps       extra injection path delay (PWL)
*   offset             node               relative frequency offset (PWL)
*   ref_shift          node      ps       reference edge moved later (PWL)
*
* A .func dcdl_coarse_ps or dcdl_fine_ps in run.spice replaces the fitted
* delay table, because ngspice keeps the last definition of a function.

.include model_params.spice
.include run.spice

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
.param vdd   = 1.2
.param fref  = 125e6
.param tref  = {1/fref}
.param tref0 = 2n

vlow low 0 0

* ------------------------------------------------------------------------------
* Codes from the logic
* ------------------------------------------------------------------------------
bband  band_code   0 v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4)) / {vdd}
bfine  fine_code   0 v = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5)
+                        + 64*v(f6) + 128*v(f7) + 256*v(f8) + 512*v(f9) + 1024*v(f10)) / {vdd}
bcrs   coarse_code 0 v = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4)) / {vdd}
bdfn   dfine_code  0 v = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)) / {vdd}

* ------------------------------------------------------------------------------
* Tuning law
* ------------------------------------------------------------------------------
* f = ring_ghz(band, fine) (1 + offset + noise), in GHz. The noise is white
* relative frequency noise held for one reference period, repeated by the
* seed of run.spice.
vnoise noise 0 dc 0 trrandom(2 {tref} {tref0+tref/4} {run_ring_noise} 0)
bfreq  freq  0 v = ring_ghz(v(band_code), v(fine_code)) * (1 + v(offset) + v(noise))

* ------------------------------------------------------------------------------
* Injection path
* ------------------------------------------------------------------------------
* delay = dcdl(coarse, fine) + inj_path + extra, from the ref_d edge to the
* counted ring edge, in ns
bdelay delay 0 v = (dcdl_coarse_ps(v(coarse_code)) + dcdl_fine_ps(v(dfine_code))
+                  + inj_path_ps + v(extra_ps)) * 1e-3

* ------------------------------------------------------------------------------
* TDC input noise
* ------------------------------------------------------------------------------
* One sample a reference period. Both noise sources change at the same
* instant, a quarter period after the reference edge, because every change
* is a breakpoint that restarts the time step from a small value.
vtdcn tdc_noise 0 dc 0 trrandom(2 {tref} {tref0+tref/4} {run_tdc_noise_ps} 0)

* ------------------------------------------------------------------------------
* Ring, divider and TDC
* ------------------------------------------------------------------------------
.model phase_model maglock_phase fref={fref} tref0={tref0} nstart={run_n}
+ phase0_ps={run_phase0_ps} beta={ring_beta} div_delay_ps={div_delay_ps}
+ duty_n16={div_duty_n16} duty_n20={div_duty_n20} duty_n24={div_duty_n24}
+ tdc_delay_ps={tdc_delay_ps} tdc_offset_ps={tdc_offset_ps} vdd={vdd}
nring freq delay inj_en m0 m1 tdc_noise ref_shift ref_d div tdc error 0 phase_model

* ------------------------------------------------------------------------------
* Bridges and logic clock
* ------------------------------------------------------------------------------
* Every bridge and gate delay is set, because the XSPICE default is 1 ns.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200e-12 t_fall=200e-12)
.model inverter   d_inverter(rise_delay=100e-12 fall_delay=100e-12)

aref  [ref_d] [ref_edge] to_digital
adiv  [div]   [div_edge] to_digital
atdc  [tdc]   [tdc_q]    to_digital
aout  [low]   [out_edge] to_digital
ainv  ref_edge clk_logic inverter

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
.model logic_model d_cosim simulation="ivlng" sim_args=["build/maglock_cosim.vvp"] delay=50e-12
alogic [clk_logic tdc_q ref_edge div_edge out_edge]
+ [db4 db3 db2 db1 db0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+  dc4 dc3 dc2 dc1 dc0 dd5 dd4 dd3 dd2 dd1 dd0 dinj dm1 dm0 dlock dfail]
+ logic_model

abits [db4 db3 db2 db1 db0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+      dc4 dc3 dc2 dc1 dc0 dd5 dd4 dd3 dd2 dd1 dd0 dinj dm1 dm0 dlock dfail]
+ [b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+  c4 c3 c2 c1 c0 d5 d4 d3 d2 d1 d0 inj_en m1 m0 lock_flag fail_flag] to_analog

.csparam run_tstop = {run_tstop}

.control
pre_osdi build/maglock_phase.osdi
save error freq delay lock_flag fail_flag

* The phase nodes have no operating point and start from uic. The model
* bounds its own steps, so the step limit here only caps quiet stretches.
tran 10p $&run_tstop 0 2n uic

let last = length(time) - 1
let detector = v(lock_flag)[last] gt 0.6
echo model_detector_lock = $&detector
let final_error = v(error)[last]
echo model_final_error_ps = $&final_error
quit
.endc
.end
