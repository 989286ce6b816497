maglock transistor loop, forced TRACK from preset codes
* ==============================================================================
* loop.sp                      Closed loop on transistors with the logic
* ==============================================================================
* The run folder holds loop_params.spice and preset.hex (both written by
* scripts/loop.tcl) and maglock_cosim.vvp, built from rtl/ and the wrapper
* model/maglock_cosim.sv. KLU is used because this deck runs no .noise.

.include header.spice
.include stdcells.spice
.include cells.spice
.include loop_params.spice
.option klu

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* Both supplies ramp up together and the run starts from zero (uic), because
* the latches and the counter have no unique operating point.
vcc   vcc   0 pwl(0 0 {tramp} {vcc})
vdd   vdd   0 pwl(0 0 {tramp} {vdd})

* 50 ohm source into 0.5 pF of pad and route
vref  ref_s  0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
rref  ref_s  ref_in 50
cpad  ref_in 0 0.5p

* ------------------------------------------------------------------------------
* IP
* ------------------------------------------------------------------------------
xchip ref_in op on clk_logic tdc_q
+ b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 inj_en m0 m1 vcc vdd 0 maglock

* ------------------------------------------------------------------------------
* Converter clock input behind 0.1 mm of route
* ------------------------------------------------------------------------------
rop1  op   op1  4
cop1  op1  0    10f
rop2  op1  adc_p 4
cop2  adc_p 0   10f
cadp  adc_p 0   150f
ron1  on   on1  4
con1  on1  0    10f
ron2  on1  adc_n 4
con2  adc_n 0   10f
cadn  adc_n 0   150f

* ------------------------------------------------------------------------------
* Seeded ring noise
* ------------------------------------------------------------------------------
* Differential current noise at the injected stage, repeated by the seed in
* the header. Its size is set in loop_params.spice.
inoise xchip.xring.p1 xchip.xring.n1 dc 0 trrandom(2 {tnoise} 0 {inoise_sigma} 0)

* ------------------------------------------------------------------------------
* Logic under co-simulation
* ------------------------------------------------------------------------------
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_digital_diff adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)
.model logic_model d_cosim simulation="ivlng" sim_args=["maglock_cosim.vvp"] delay=1e-12

aclk  [clk_logic tdc_q xchip.ref_d xchip.div] [dclk dq dref ddiv] to_digital
aout  [%vd(adc_p adc_n)] [dout] to_digital_diff
alog  [dclk dq dref ddiv dout]
+ [db4 db3 db2 db1 db0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+  dc4 dc3 dc2 dc1 dc0 dd5 dd4 dd3 dd2 dd1 dd0 dinj dm1 dm0 dlock dcal]
+ logic_model
abit  [db4 db3 db2 db1 db0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+      dc4 dc3 dc2 dc1 dc0 dd5 dd4 dd3 dd2 dd1 dd0 dinj dm1 dm0]
+     [b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+      c4 c3 c2 c1 c0 d5 d4 d3 d2 d1 d0 inj_en m1 m0] to_analog
acal  [dcal] [cal_fail] to_analog

.control
save xchip.ref_d xchip.div adc_p adc_n i(vcc) i(vdd)
tran $&tstep_max $&tstop 0 $&tstep_max uic

* edge tables for the lock and spur measurements
let adc = v(adc_p) - v(adc_n)
wrdata ref_wave.txt v(xchip.ref_d)
wrdata div_wave.txt v(xchip.div)
wrdata out_wave.txt adc

* power over the last 8 reference cycles
let from = $&tstop - 8 * $&tref
if from < 0
  let from = 0
end
meas tran vcc_current avg i(vcc) from=$&from to=$&tstop
meas tran vdd_current avg i(vdd) from=$&from to=$&tstop
let power_mw = -(vcc_current * $&vcc_volts + vdd_current * $&vdd_volts) * 1e3
echo power_mw = $&power_mw
quit
.endc
.end
