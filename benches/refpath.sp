refpath bench: reference path in place at the loop's delay code
* ==============================================================================
* refpath.sp               Reference path in place at one code
* ==============================================================================
* The run folder holds refpath_params.spice, written by scripts/loop.tcl with
* the delay code and the transistor run's time step.
.include header.spice
.include stdcells.spice
.include cells.spice
.include refpath_params.spice
.option klu

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vcc   vcc    0 {vcc}
vdd   vdd    0 {vdd}
vref  ref_s  0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rref  ref_s  ref_in 50
cpad  ref_in 0 0.5p

* ------------------------------------------------------------------------------
* Reference path as wired in the IP
* ------------------------------------------------------------------------------
xref  ref_in ref_d clk_ref vdd 0 refbuf
xpg   ref_d binj ref_g dly inj_p inj_n vdd 0 pulsegen
xdl   ref_g dly bc0 bc1 bc2 bc3 bc4 bd0 bd1 bd2 bd3 bd4 bd5 vdd 0 dcdl

* neighbours and loads of the IP
xtdc  ref_d div divb tdc_out vdd 0 tdc
xbq   tdc_q tdc_out vdd 0 sg13g2_buf_1
xbclk clk_logic clk_ref vdd 0 sg13g2_buf_4
vdiv  div  0 0
vdivb divb 0 {vdd}
cwq   tdc_q     0 {cw_tdc_q}
cwl   clk_logic 0 {cw_clk_logic}
cwinj binj      0 {cw_code}

* the ring's injection pair
xni1  vcc inj_p is 0 sg13_hv_nmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xni2  vcc inj_n is 0 sg13_hv_nmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xri   is  0 0 rppd w=1u l=1.8u

* ------------------------------------------------------------------------------
* Code drivers
* ------------------------------------------------------------------------------
vc0   c0 0 {vdd*(floor(coarse/1) - 2*floor(coarse/2))}
vc1   c1 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
vc2   c2 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
vc3   c3 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
vc4   c4 0 {vdd*(floor(coarse/16) - 2*floor(coarse/32))}
vd0   d0 0 {vdd*(floor(fine/1) - 2*floor(fine/2))}
vd1   d1 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
vd2   d2 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
vd3   d3 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
vd4   d4 0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
vd5   d5 0 {vdd*(floor(fine/32) - 2*floor(fine/64))}
vinj  inj_en 0 {vdd}
xbc0  bc0  c0 vdd 0 sg13g2_buf_2
xbc1  bc1  c1 vdd 0 sg13g2_buf_2
xbc2  bc2  c2 vdd 0 sg13g2_buf_2
xbc3  bc3  c3 vdd 0 sg13g2_buf_2
xbc4  bc4  c4 vdd 0 sg13g2_buf_2
xbd0  bd0  d0 vdd 0 sg13g2_buf_2
xbd1  bd1  d1 vdd 0 sg13g2_buf_2
xbd2  bd2  d2 vdd 0 sg13g2_buf_2
xbd3  bd3  d3 vdd 0 sg13g2_buf_2
xbd4  bd4  d4 vdd 0 sg13g2_buf_2
xbd5  bd5  d5 vdd 0 sg13g2_buf_2
xbinj binj inj_en vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Run and delays
* ------------------------------------------------------------------------------
* The register loads its code behind the first edge, so the second edge is
* timed. The step is the transistor run's, because the line's delay depends on
* it by several ps (failure note 70).
.control
let tmax = $&tstep_max
let tstop = 1n + $&tref + 2.5n
tran $&tmax $&tstop 0 $&tmax
let half = $&vdd_volts / 2
meas tran line trig v(ref_d) val=$&half rise=2 targ v(dly) val=$&half rise=2
meas tran pulse trig v(ref_d) val=$&half rise=2 targ v(inj_p) val=$&half rise=2
let line_ps = line * 1e12
let pulse_ps = pulse * 1e12
echo refpath_line_ps = $&line_ps
echo refpath_pulse_ps = $&pulse_ps
quit
.endc
.end
