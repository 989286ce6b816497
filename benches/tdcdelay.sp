TDC timing bench: decision delay and offset at the corner
* ==============================================================================
* tdcdelay.sp         TDC decision delay and nominal offset
* ==============================================================================

.include header.spice
.include stdcells.spice
.include cells.spice

.param tdel   = 0
.param tlate  = 0
.param tedge  = 150p
.param trf    = 40p
.param tcycle = 1n

vdd   vdd 0 {vdd}

* ------------------------------------------------------------------------------
* ref_d driver
* ------------------------------------------------------------------------------
* last two stages of the reference buffer, driven through 200 ohm
vclk  clk_src 0 pwl(0 0 {tedge} 0 {tedge + trf} {vdd}
+                   {tedge + tcycle / 2} {vdd} {tedge + tcycle / 2 + trf} 0
+                   {tedge + tcycle} 0 {tedge + tcycle + trf} {vdd})
xrclk clk_src clk_in 0 rppd w=1u l=0.75u
xmna  clk_b clk_in 0   0   sg13_lv_nmos w=4u  l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u
xmpa  clk_b clk_in vdd vdd sg13_lv_pmos w=8u  l=0.13u ng=4 ad=1.36p as=1.70p pd=10.7u ps=13.4u
xmnb  clk   clk_b  0   0   sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=1.70p pd=10.7u ps=13.4u
xmpb  clk   clk_b  vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.72p as=3.06p pd=21.4u ps=24.0u
xgate gate_out clk vdd vdd 0 sg13g2_nand2_1
cwclk clk 0 {cw_ref_d}

* ------------------------------------------------------------------------------
* div and divb drivers
* ------------------------------------------------------------------------------
* The inputs cross at tdel after the first clock edge and again at tlate
* after the second, with the opposite sense in between.
vd    d_src  0 pwl(0 0 {tedge + tdel} 0 {tedge + tdel + trf} {vdd}
+                  {tedge + tcycle / 2} {vdd} {tedge + tcycle / 2 + trf} 0
+                  {tedge + tcycle + tlate} 0 {tedge + tcycle + tlate + trf} {vdd})
vdb   db_src 0 pwl(0 {vdd} {tedge + tdel} {vdd} {tedge + tdel + trf} 0
+                  {tedge + tcycle / 2} 0 {tedge + tcycle / 2 + trf} {vdd}
+                  {tedge + tcycle + tlate} {vdd} {tedge + tcycle + tlate + trf} 0)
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
xbuf  tdc_q q vdd 0 sg13g2_buf_1
cwq   tdc_q 0 {cw_tdc_q}
xflop qf qf_n clk_logic tdc_q vdd vdd 0 sg13g2_dfrbp_1
vclkl clk_logic 0 0

* The SR latch has no reset, so q starts low and every run decides from there.
.ic v(q)=0

.control
let vddval = @vdd[dc]
let half = vddval / 2

* ------------------------------------------------------------------------------
* Bracket
* ------------------------------------------------------------------------------
* Each search run reads the first decision from the latch outputs 300 ps
* after the edge. Close to the threshold tdc_q takes over 300 ps to follow at
* tt and more at ss, while the latch outputs have split well before.
set lo = -40e-12
set hi = 40e-12
alterparam tdel = $lo
reset
tran 0.5p 450p 0 0.5p
let decision = v(xdut.outp)[length(time) - 1] gt v(xdut.outn)[length(time) - 1]
set qlo = $&decision
alterparam tdel = $hi
reset
tran 0.5p 450p 0 0.5p
let decision = v(xdut.outp)[length(time) - 1] gt v(xdut.outn)[length(time) - 1]
set qhi = $&decision
set bracket = 0
if $qlo eq 1
  if $qhi eq 0
    set bracket = 1
  end
end
if $bracket eq 0
  echo Error: no decision flip between $lo and $hi
  quit
end

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Seven halvings of 80 ps leave an interval of 0.6 ps.
repeat 7
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alterparam tdel = $mid
  reset
  tran 0.5p 450p 0 0.5p
  let decision = v(xdut.outp)[length(time) - 1] gt v(xdut.outn)[length(time) - 1]
  if decision eq 1
    set lo = $mid
  else
    set hi = $mid
  end
end

* ------------------------------------------------------------------------------
* Two decisions 5 ps either side of the threshold
* ------------------------------------------------------------------------------
* The first clock edge finds div 5 ps early and sets tdc_q, the second finds
* it 5 ps late and clears it. The offset is taken at the pins from the first
* crossing of each signal, before any kickback glitch.
let mid = ($lo + $hi) / 2
let early = mid - 5e-12
let late = mid + 5e-12
alterparam tdel = $&early
alterparam tlate = $&late
reset
tran 0.5p 1.9n 0 0.5p
let high = 0.9 * vddval
let low = 0.1 * vddval
meas tran t_clk1 when v(clk)=$&half rise=1 > /dev/null
meas tran t_clk2 when v(clk)=$&half rise=2 > /dev/null
meas tran t_diff when v(d)=v(db) rise=1 > /dev/null
meas tran t_set  when v(tdc_q)=$&high rise=1 > /dev/null
meas tran t_clr  when v(tdc_q)=$&low fall=1 > /dev/null
let rise_ps = (t_set - t_clk1) * 1e12
let fall_ps = (t_clr - t_clk2) * 1e12
let delay_ps = rise_ps
if fall_ps gt rise_ps
  let delay_ps = fall_ps
end
let offset_ps = (t_diff - t_clk1) * 1e12 + 5
echo tdc_delay_ps = $&delay_ps
echo tdc_set_delay_ps = $&rise_ps
echo tdc_clear_delay_ps = $&fall_ps
echo tdc_nominal_offset_ps = $&offset_ps
quit
.endc
.end
