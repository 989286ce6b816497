TDC offset bench
* ==============================================================================
* tdc.sp                   TDC time offset by bisection
* ==============================================================================

* The sign-off command supplies the corner, the mismatch sample and the cells.
.include $ROOT/spice/maglock.sp

.param tdel  = 0
.param tedge = 150p
.param trf   = 40p

vdd   vdd 0 {vdd}

* ------------------------------------------------------------------------------
* ref_d driver
* ------------------------------------------------------------------------------
* last two stages of the reference buffer, driven through 200 ohm
vclk  clk_src 0 pwl(0 0 {tedge} 0 {tedge + trf} {vdd})
xrclk clk_src clk_in 0 rppd w=1u l=0.75u
xmna  clk_b clk_in 0   0   sg13_lv_nmos w=4u  l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u
xmpa  clk_b clk_in vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=4 ad=1.36p as=1.70p pd=10.7u ps=13.4u
xmnb  clk   clk_b  0   0   sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=1.70p pd=10.7u ps=13.4u
xmpb  clk   clk_b  vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.72p as=3.06p pd=21.4u ps=24.0u
* other loads on ref_d: the gating cell of the pulse generator and the route
xgate gate_out clk vdd vdd 0 sg13g2_nand2_1
cwclk clk 0 {cw_ref_d}

* ------------------------------------------------------------------------------
* div and divb drivers
* ------------------------------------------------------------------------------
* output inverters of the counter, each behind a kit inverter and 200 ohm
vd    d_src  0 pwl(0 0 {tedge + tdel} 0 {tedge + tdel + trf} {vdd})
vdb   db_src 0 pwl(0 {vdd} {tedge + tdel} {vdd} {tedge + tdel + trf} 0)
xrd   d_src  d_in  0 rppd w=1u l=0.75u
xrdb  db_src db_in 0 rppd w=1u l=0.75u
xid   d_mid  d_in  vdd 0 sg13g2_inv_1
xidb  db_mid db_in vdd 0 sg13g2_inv_1
xmpd  d    d_mid  vdd vdd sg13_lv_pmos w=3u   l=0.13u ad=1p    as=1p    pd=6.7u ps=6.7u
xmnd  d    d_mid  0   0   sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.1u ps=3.1u
xmpdb db   db_mid vdd vdd sg13_lv_pmos w=3u   l=0.13u ad=1p    as=1p    pd=6.7u ps=6.7u
xmndb db   db_mid 0   0   sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.1u ps=3.1u
cwd   d  0 {cw_div_out}
cwdb  db 0 {cw_div_out}

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xdut  clk d db q vdd 0 tdc
xbuf  q_logic q vdd 0 sg13g2_buf_1
cwq   q_logic 0 {cw_tdc_q}
xflop qf qf_n clk_logic q_logic vdd vdd 0 sg13g2_dfrbp_1
vclkl clk_logic 0 0

* The SR latch has no reset. q starts low so that the operating point does
* not settle on its metastable point, and every run then decides from there.
.ic v(q)=0

.control

* ------------------------------------------------------------------------------
* Bracket
* ------------------------------------------------------------------------------
set lo = -100e-12
set hi = 100e-12
alterparam tdel = $lo
reset
tran 0.5p 800p 0 0.5p
let decision = v(q)[length(v(q)) - 1] gt 0.5 * v(vdd)[0]
set qlo = $&decision
alterparam tdel = $hi
reset
tran 0.5p 800p 0 0.5p
let decision = v(q)[length(v(q)) - 1] gt 0.5 * v(vdd)[0]
set qhi = $&decision
set bracket = 0
if $qlo eq 1
  if $qhi eq 0
    set bracket = 1
  end
end

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* 13 halvings of 200 ps leave an interval of 0.025 ps.
if $bracket eq 1
  repeat 13
    let mid = ($lo + $hi) / 2
    set mid = $&mid
    alterparam tdel = $mid
    reset
    tran 0.5p 800p 0 0.5p
    let decision = v(q)[length(v(q)) - 1] gt 0.5 * v(vdd)[0]
    if decision eq 1
      set lo = $mid
    else
      set hi = $mid
    end
  end

* ------------------------------------------------------------------------------
* Offset at the pins
* ------------------------------------------------------------------------------
* Each crossing is the first one from the start of the run, where clk and
* d - db are low, so that a kickback glitch after the edge is never taken.
  let mid = ($lo + $hi) / 2
  alterparam tdel = $&mid
  reset
  tran 0.5p 800p 0 0.5p
  let vclk = v(clk) - 0.5 * v(vdd)[0]
  let vdiff = v(d) - v(db)
  let i = 1
  while vclk[i] lt 0
    let i = i + 1
  end
  let tclk = time[i - 1] - vclk[i - 1] * (time[i] - time[i - 1]) / (vclk[i] - vclk[i - 1])
  let i = 1
  while vdiff[i] lt 0
    let i = i + 1
  end
  let tdiff = time[i - 1] - vdiff[i - 1] * (time[i] - time[i - 1]) / (vdiff[i] - vdiff[i - 1])
  let offset = (tdiff - tclk) * 1e12
  echo offset_ps = $&offset
else
  echo no decision flip between $lo and $hi
end
quit
.endc
.end
