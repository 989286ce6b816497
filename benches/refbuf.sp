refbuf bench: delay and edges from a 50 ohm sine source
* ==============================================================================
* refbuf.sp                Reference buffer delay and edge rate bench
* ==============================================================================
.include header.spice
.include stdcells.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
vss  vss  0 0

* ------------------------------------------------------------------------------
* Reference source
* ------------------------------------------------------------------------------
* A rail-to-rail sine has the slowest edge that the buffer must take,
* 0.47 V/ns at vdd/2. The pad and route are 0.5 pF of MIM behind 50 ohm.
vsrc src 0 sin({vdd/2} {vdd/2} 125meg 0 0 -90)
xrs  src ref_in vss rppd w=4u l=0.5u
xpad ref_in vss cap_cmim w=18.26u l=18.26u

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xdut ref_in ref_d clk_logic vddb vss refbuf

* TDC clock: StrongARM tail and the two precharge devices
xtail tdc_s  ref_d vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xpre1 vdd    ref_d tdc_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre2 vdd    ref_d tdc_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xca   tdc_a vss cap_cmim w=2u l=2u
xcb   tdc_b vss cap_cmim w=2u l=2u

* pulse generator input: its kit clock gate
xgate ref_g ref_d vdd vdd vss sg13g2_lgcp_1
xrefg ref_gb ref_g vdd vss sg13g2_inv_1

* logic clock tree root
xroot clk_root clk_logic vdd vss sg13g2_inv_4
xleaf clk_leaf clk_root  vdd vss sg13g2_inv_8

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.option trtol=1
.control
tran 2p 36n 0 20p
let vh = v(vdd)[0] / 2
let vlo = v(vdd)[0] * 0.2
let vhi = v(vdd)[0] * 0.8

* third period, after the pad has settled
meas tran t_in_r  when v(ref_in)=$&vh rise=3 > /dev/null
meas tran t_in_f  when v(ref_in)=$&vh fall=3 > /dev/null
meas tran t_d_r   when v(ref_d)=$&vh rise=3 > /dev/null
meas tran t_d_f   when v(ref_d)=$&vh fall=3 > /dev/null
meas tran t_l_f   when v(clk_logic)=$&vh fall=3 > /dev/null
meas tran t_l_r   when v(clk_logic)=$&vh rise=3 > /dev/null
meas tran d_rise  trig v(ref_d) val=$&vlo rise=3 targ v(ref_d) val=$&vhi rise=3 > /dev/null
meas tran d_fall  trig v(ref_d) val=$&vhi fall=3 targ v(ref_d) val=$&vlo fall=3 > /dev/null
meas tran l_rise  trig v(clk_logic) val=$&vlo rise=3 targ v(clk_logic) val=$&vhi rise=3 > /dev/null
meas tran l_fall  trig v(clk_logic) val=$&vhi fall=3 targ v(clk_logic) val=$&vlo fall=3 > /dev/null
meas tran i_buf   avg i(vbuf) from=16n to=24n > /dev/null

let delay      = (t_d_r - t_in_r) * 1e12
let delay_fall = (t_d_f - t_in_f) * 1e12
let logic      = (t_l_f - t_in_r) * 1e12
let duty       = (t_d_f - t_d_r) / 8n * 100
let rise       = d_rise * 1e12
let fall       = d_fall * 1e12
let lrise      = l_rise * 1e12
let lfall      = l_fall * 1e12
let power      = -i_buf * v(vdd)[0] * 1e6

echo refbuf_delay_ps = $&delay
echo refbuf_fall_delay_ps = $&delay_fall
echo refbuf_logic_delay_ps = $&logic
echo refbuf_ref_d_rise_ps = $&rise
echo refbuf_ref_d_fall_ps = $&fall
echo refbuf_clk_logic_rise_ps = $&lrise
echo refbuf_clk_logic_fall_ps = $&lfall
echo refbuf_duty_pct = $&duty
echo refbuf_power_uw = $&power
quit
.endc
.end
