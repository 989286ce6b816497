* ==============================================================================
* tdc.sp                   Bang-bang TDC on a StrongARM latch
* ==============================================================================

.subckt tdc clk d db q vdd vss

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* Each input crosses over to the opposite side of the latch through one
* inverter. The inverter delay offsets the aperture delay of the latch, and the
* P/N ratio of about 5 trims the rest, so that the decision point sits on the clk
* edge at the pins (within 0.5 ps at tt). The inverters also keep latch
* kickback off the counter.
xmdn  dlat  db    vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.27p as=0.51p pd=2.22u ps=4.44u   $ 9 to 18 fF on each counter output
xmdp  dlat  db    vdd  vdd sg13_lv_pmos w=7u   l=0.13u ng=4 ad=1.19p as=1.49p pd=9.38u ps=11.7u   $ P/N about 5 sets the offset
xmbn  dblat d     vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.27p as=0.51p pd=2.22u ps=4.44u
xmbp  dblat d     vdd  vdd sg13_lv_pmos w=7u   l=0.13u ng=4 ad=1.19p as=1.49p pd=9.38u ps=11.7u

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* tail twice the input pair, so the latch starts integrating on the clk edge
xm0   tail  clk   vss  vss sg13_lv_nmos w=8u   l=0.13u ng=4 ad=1.36p as=1.70p pd=10.7u ps=13.4u
* input pair: sized for offset against the fast inner edges
xm1   xn    dlat  tail vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u
xm2   xp    dblat tail vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u
* regenerative pair, small to keep the output nodes light
xm3   outn  outp  xn   vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xm4   outp  outn  xp   vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xm5   outn  outp  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.18p as=0.18p pd=2.36u ps=2.36u
xm6   outp  outn  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.18p as=0.18p pd=2.36u ps=2.36u
* precharge of outputs and inner nodes while clk is low
xm7   outn  clk   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.36u ps=1.36u
xm8   outp  clk   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.36u ps=1.36u
xm9   xn    clk   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.36u ps=1.36u
xm10  xp    clk   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.36u ps=1.36u

* ------------------------------------------------------------------------------
* Late regeneration
* ------------------------------------------------------------------------------
* The inputs swap during evaluation, which cuts the pull-down of the side
* that should fall and can leave both outputs near mid-rail. A second
* cross-coupled pair, clocked about 20 ps after clk and independent of the
* inputs, drives the outputs to the rails.
xmc1n clkb  clk   vss  vss sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.36p as=0.68p pd=2.72u ps=5.44u   $ small load on ref_d
xmc1p clkb  clk   vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u
xmc2n clkr  clkb  vss  vss sg13_lv_nmos w=2u   l=0.13u ng=2 ad=0.36p as=0.68p pd=2.72u ps=5.44u   $ fan-out 2 into xm11
xmc2p clkr  clkb  vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u
xm11  rtail clkr  vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u   $ half the main tail
xm12  outn  outp  rtail vss sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.36p as=0.36p pd=4.36u ps=4.36u   $ 2x xm3, outruns the input side
xm13  outp  outn  rtail vss sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.36p as=0.36p pd=4.36u ps=4.36u

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* outn falls when d is already high at the clk edge and sets q
xset  q     outn  qb   vdd vss sg13g2_nand2_1
xclr  qb    outp  q    vdd vss sg13g2_nand2_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1   outn  vss {cw_tdc_latch}
cw2   outp  vss {cw_tdc_latch}
cw3   dlat  vss {cw_tdc_latch}
cw4   dblat vss {cw_tdc_latch}

.ends tdc
