maglock transistor loop, forced TRACK from preset codes
* ==============================================================================
* loop.sp                      Closed loop on transistors with the logic
* ==============================================================================
* The run folder holds loop_params.spice, preset.hex, cycle_writes.txt and
* correction.txt (all written by scripts/loop.tcl) and maglock_cosim.vvp,
* built from rtl/ and the wrapper model/maglock_cosim.sv. KLU is used
* because this deck runs no .noise.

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

* 50 ohm source into 0.5 pF of pad and route. The run places the first edge
* on a divided edge, so the source starts silent.
vref  ref_s  0 pulse(0 {vdd} {10*tstop} {tedge} {tedge} {tref/2-tedge} {tref})
rref  ref_s  ref_in 50
cpad  ref_in 0 0.5p

* ------------------------------------------------------------------------------
* Reference buffer replica
* ------------------------------------------------------------------------------
* A copy of the buffer with the loads of its block bench takes one edge at
* tprobe. Its delay from the source to ref_d places the first reference edge.
vprobe probe_s  0 pulse(0 {vdd} {tprobe} {tedge} {tedge} {tref/2-tedge} {10*tstop})
rprobe probe_s  probe_in 50
cprobe probe_in 0 0.5p
xprobe probe_in probe_d probe_clk vdd 0 refbuf
cwire  probe_d  0 {cw_ref_d}
xptail probe_t  probe_d 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xppre1 vdd probe_d probe_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xppre2 vdd probe_d probe_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpca   probe_a 0 cap_cmim w=2u l=2u
xpcb   probe_b 0 cap_cmim w=2u l=2u
xpgate probe_g probe_d vdd vdd 0 sg13g2_lgcp_1
xpgb   probe_gb probe_g vdd 0 sg13g2_inv_1
xproot probe_r probe_clk vdd 0 sg13g2_inv_4
xpleaf probe_l probe_r vdd 0 sg13g2_inv_8

* ------------------------------------------------------------------------------
* IP
* ------------------------------------------------------------------------------
xchip ref_in op on clk_logic tdc_q div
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

* The logic takes clk_logic, tdc_q and div from the IP's pins. The wrapper
* counts reference edges on ref_d, which the logic itself never sees. The
* lock and spur measurements read ref_d and div_tdc, the TDC's own inputs.
aclk  [clk_logic tdc_q xchip.ref_d div] [dclk dq dref ddiv] to_digital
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
save xchip.ref_d xchip.div_tdc adc_p adc_n i(vcc) i(vdd) probe_s probe_d
let half = $&vdd_volts / 2

* The run stops at the third rising divided edge. The divider's first
* period after start-up is short (7.75 ns at tt and ss, schematic, loop
* bench), so the period is measured between the second and the third, and
* the first reference edge at ref_d is placed one such period later. The
* ring of a mismatch sample may run a percent off its ring bench, so the
* period is taken as measured, within 3% of tref.
* Rising edges are counted from tcount, after the supply ramp, because div
* may follow the ramp part of the way.
stop when time gt $&tcount
tran $&tstep_max $&tstop 0 $&tstep_max uic
let rises = 0
while rises < 3
  delete all
  stop when v(xchip.div_tdc) lt $&half
  resume
  delete all
  stop when v(xchip.div_tdc) gt $&half
  resume
  let rises = rises + 1
end
delete all

meas tran probe_source when v(probe_s)=$&half rise=1
meas tran probe_buffer when v(probe_d)=$&half rise=1
meas tran div_second when v(xchip.div_tdc)=$&half rise=2 from=$&tcount
meas tran div_third when v(xchip.div_tdc)=$&half rise=3 from=$&tcount
let div_period = div_third - div_second
let div_period_ns = div_period * 1e9
let div_third_ns = div_third * 1e9
echo div_third_ns = $&div_third_ns
echo div_period_ns = $&div_period_ns
if abs(div_period - $&tref) > 0.03 * $&tref
  echo Error: the divided period of $&div_period_ns ns is more than 3% from tref
  quit
end
if probe_buffer > div_third
  echo Error: the probe edge comes after the third divided edge
  quit
end
let first = div_third + div_period
let start = first - (probe_buffer - probe_source) - $&tedge / 2
alter @vref[pulse] = [ 0 $&vdd_volts $&start $&tedge $&tedge $&width $&tref ]
let probe_delay_ps = (probe_buffer - probe_source) * 1e12
let first_ns = first * 1e9
echo ref_first_ns = $&first_ns
echo probe_delay_ps = $&probe_delay_ps

* Phase kicks of alternating sign, each a quarter period after the edge
* before it, while the reference is high
let kick_ns = (first + $&kick_cycle * $&tref) * 1e9
echo kick_ns = $&kick_ns
let index = 0
let size = $&kick
while index < $&kick_count
  let kick_at = first + ($&kick_cycle + index * $&kick_spacing - 0.75) * $&tref
  delete all
  stop when time gt $&kick_at
  resume
  let start = start + size
  alter @vref[pulse] = [ 0 $&vdd_volts $&start $&tedge $&tedge $&width $&tref ]
  let size = -size
  let index = index + 1
end

* The run ends with the logic update after the last reference edge of the
* schedule, well before tstop.
let tend = first + ($&last_edge + 0.6) * $&tref
let tend_ns = tend * 1e9
echo tend_ns = $&tend_ns
delete all
stop when time gt $&tend
resume

* edge tables for the lock and spur measurements
let adc = v(adc_p) - v(adc_n)
wrdata ref_wave.txt v(xchip.ref_d)
wrdata div_wave.txt v(xchip.div_tdc)
wrdata out_wave.txt adc

* power over the last 8 reference cycles
let from = tend - 8 * $&tref
meas tran vcc_current avg i(vcc) from=$&from to=$&tend
meas tran vdd_current avg i(vdd) from=$&from to=$&tend
let power_mw = -(vcc_current * $&vcc_volts + vdd_current * $&vdd_volts) * 1e3
echo power_mw = $&power_mw
quit
.endc
.end
