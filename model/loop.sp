maglock model loop at N = 24 from preset codes
* ==============================================================================
* loop.sp                      Behavioural closed loop with co-simulated logic
* ==============================================================================
* The run folder holds .spiceinit, preset.hex, ring_params.spice and the links
* build and scripts to the repository folders of those names.

.include ring_params.spice

* ------------------------------------------------------------------------------
* Loop parameters
* ------------------------------------------------------------------------------
.param vdd    = 1.2
.param fref   = 125e6
.param tref   = {1/fref}
.param ndiv   = 24
.param tring  = {tref/ndiv}
.param tstart = 2n            $ first reference edge at the TDC
.param tinj   = {2*tring}     $ injection two ring cycles after ref_d
.param phase0 = 0.15          $ ring phase error at the start, cycles
.param beta   = {ring_beta}
.param tstop  = 4u
.param fm_sigma = 2e-3

.csparam tstop = {tstop}
.csparam tring = {tring}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* 50 ohm source into the pad and route load, 30 ps edges
vref  ref_s 0 pulse(0 {vdd} {tstart-15p} 30p 30p {tref/2-30p} {tref})
rref  ref_s ref_d 50
cref  ref_d 0 0.1p

* ------------------------------------------------------------------------------
* Injection pulse
* ------------------------------------------------------------------------------
* The delay line and pulse generator are a delayed pulse of a quarter ring
* period, gated by inj_en from the logic.
vinj  inj_raw 0 pulse(0 {vdd} {tstart+tinj-10p} 20p 20p {tring/4-20p} {tref})
binjp inj_p 0 v = v(inj_raw) * v(inj_en) / {vdd}
binjn inj_n 0 v = {vdd} - v(inj_p)

* ------------------------------------------------------------------------------
* Ring and divider
* ------------------------------------------------------------------------------
* fnom equals N fref, so the phase node holds only the loop's phase error.
* div_phase puts the divided edge on the first reference edge, and phase0
* then sets the phase error at the start.
.model ring_model maglock_ring fnom={ndiv*fref} ndiv={ndiv} beta={beta}
+ fbase={ring_fbase} kb1={ring_kb1} kb2={ring_kb2} kf1={ring_kf1} kf2={ring_kf2}
+ div_phase={tstart*ndiv*fref} phase0={phase0}
nring inj_p inj_n b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 op on dp dn fm 0 ring_model

* ------------------------------------------------------------------------------
* Seeded ring noise
* ------------------------------------------------------------------------------
* White relative frequency noise, repeated by .option seed. A sample of
* 2e-3 every 10 ps is 8e-17 /Hz, about -95 dBc/Hz at 1 MHz from 3 GHz. The
* figure is assumed until the noise budget gives the ring's own.
.option seed = 1
vfm   fm 0 dc 0 trrandom(2 10p 0 {fm_sigma} 0)

* ------------------------------------------------------------------------------
* Bridges, TDC and logic clock
* ------------------------------------------------------------------------------
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model to_digital_diff adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)
.model inverter d_inverter(rise_delay=20e-12 fall_delay=20e-12)
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)

aref  [ref_d] [ref_edge] to_digital
adiv  [dp] [div_edge] to_digital
aout  [%vd(op on)] [out_edge] to_digital_diff
ainv  ref_edge clk_logic inverter
atdc  div_edge ref_edge null null tdc_q tdc_qb flop

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
.model logic_model d_cosim simulation="ivlng" sim_args=["build/maglock_cosim.vvp"] delay=1e-12
alogic [clk_logic tdc_q ref_edge div_edge out_edge]
+ [db4 db3 db2 db1 db0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+  dc4 dc3 dc2 dc1 dc0 dd5 dd4 dd3 dd2 dd1 dd0 dinj dm1 dm0 dlock dcal]
+ logic_model

abits [db4 db3 db2 db1 db0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0 dinj dlock]
+ [b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 inj_en lock_flag] to_analog
acal  [dcal] [cal_fail] to_analog

.control
pre_osdi build/maglock_ring.osdi
save ref_d op on dp inj_p lock_flag

* The bridges post an edge at the next analog time point, so the 3 ps step
* limit is also the time resolution of the TDC and of the edge tables. The
* phase node has no operating point and starts from uic.
tran 1p $&tstop 0 3p uic

* Ring edge against the first injection
let ring = v(op) - v(on)
meas tran model_first_inj_s when v(inj_p)=0.6 rise=1
let from = model_first_inj_s - tring/2
meas tran model_first_ring_s when ring=0 rise=1 from=$&from
let error_ps = (model_first_ring_s - model_first_inj_s) * 1e12
echo model_initial_error_ps = $&error_ps

* Lock detector of the logic at the end of the run. Injection alone keeps the
* count and the divided edge steady for microseconds, so a tracking filter of
* the wrong sign shows here and in the mean offset, not in lock.
let last = length(time) - 1
let detector = v(lock_flag)[last] gt 0.6
echo model_detector_lock = $&detector

shell tclsh scripts/lock.tcl --n 24 --ref ref_edges.txt --div div_edges.txt --out out_edges.txt
quit
.endc
.end
