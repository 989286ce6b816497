divider chain start bench
* ==============================================================================
* divstart.sp              Divider chain through the supply ramp
* ==============================================================================

* The sign-off command supplies the corner, the models and the cells.
.include $ROOT/spice/maglock.sp

.param tramp = 4n
.param fring = 3e9
.param tsine = 8n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Both supplies ramp from zero together, as in the loop bench.
vcc   vcc  0 pwl(0 0 {tramp} {vcc})
vdd   vdd  0 pwl(0 0 {tramp} {vdd})
vgnd  vss  0 0
xbias vcc vss vtail bias
cwvt  vtail vss {cw_vtail}

* ------------------------------------------------------------------------------
* Ring output stage replica
* ------------------------------------------------------------------------------
* A ring stage pair with its base-band tail and loads, on the shared vtail, so
* the clock appears only once the bias runs, and rides on vcc as the ring's
* does. Its bases take a sine from the previous stage's load resistance. The
* sine starts at 8 ns, before the bias does, to spare the time steps of the
* ramp.
vsp   sp   vcc sin(-0.25 0.3 {fring} {tsine} 0 0)
vsn   sn   vcc sin(-0.25 0.3 {fring} {tsine} 0 180)
xrsp  sp   rbp  vss rppd w=1u l=9.65u
xrsn  sn   rbn  vss rppd w=1u l=9.65u
xq1   ring_n rbp rtail vss npn13G2 Nx=1 selft=0
xq2   ring_p rbn rtail vss npn13G2 Nx=1 selft=0
xrl1  vcc  ring_p vss rppd w=1u l=9.65u
xrl2  vcc  ring_n vss rppd w=1u l=9.65u
xqt   rtail vtail rte vss npn13G2 Nx=2 selft=0
xrt1  rte  vss  vss rppd w=0.5u l=6.21u
xrt2  rte  vss  vss rppd w=0.5u l=6.21u
cwrp  ring_p vss {cw_ring_out}
cwrn  ring_n vss {cw_ring_out}

* ------------------------------------------------------------------------------
* Divider chain, as in the top netlist
* ------------------------------------------------------------------------------
xdv1  ring_p ring_n half_p half_n vtail vcc vss div2
xdv2  half_p half_n quarter_p quarter_n vtail vcc vss div2
xc2c  quarter_p quarter_n count_clk vtail vcc vdd vss cml2cmos
xcnt  count_clk bm0 bm1 div divb vdd vss tspc

* modulus 24 through the code drivers
xbm0  bm0  vss vdd vss sg13g2_buf_2
xbm1  bm1  vdd vdd vss sg13g2_buf_2
cwm0  bm0  vss {cw_code}
cwm1  bm1  vss {cw_code}

* TDC input devices, gate only
xmld  vss div  vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmldb vss divb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u

* div buffer and its dummy on divb, as in the top netlist
xbdv  div_logic div  vdd vss sg13g2_buf_1
xbdvb divb_load divb vdd vss sg13g2_buf_1
cwdv  div_logic vss {cw_div_logic}
cwdvb divb_load vss {cw_div_logic}

.control
option method=trap

* ------------------------------------------------------------------------------
* Run from zero
* ------------------------------------------------------------------------------
* The bias starts near 12 ns, so the chain's first clock edges come well
* after the ramp, and the counter output runs from about 22 ns (tt) to 28 ns
* (ff). The step is held to 8 ps, because at 15 ps the clocked chain took
* 8.7 Newton iterations a point and ran slower.
let tstop = 34e-9
let tstep = 8e-12
tran $&tstep $&tstop 0 $&tstep uic
let last = time[length(time) - 1]
if last lt 0.999*tstop
  echo "error: the run stopped at $&last s"
  quit 1
end

* ------------------------------------------------------------------------------
* Stress on the 1.2 V devices
* ------------------------------------------------------------------------------
* Every lv MOS of the converter and the counter, and every kit cell of the
* counter, as its name and then its distinct terminal nets. The largest
* voltage between any two terminals is the span from the lowest to the
* highest of them.
set converter = ( xc2c.xmp1p       xc2c.ap xc2c.gp vdd /
+ xc2c.xmn1p       xc2c.ap xc2c.gp vss /
+ xc2c.xmp1n       xc2c.an xc2c.gn vdd /
+ xc2c.xmn1n       xc2c.an xc2c.gn vss /
+ xc2c.xmsp        xc2c.ap xc2c.hold xc2c.gp vss /
+ xc2c.xmsn        xc2c.an xc2c.hold xc2c.gn vss /
+ xc2c.xmp2p       xc2c.bp xc2c.ap vdd /
+ xc2c.xmn2p       xc2c.bp xc2c.ap vss /
+ xc2c.xmp2n       xc2c.bn xc2c.an vdd /
+ xc2c.xmn2n       xc2c.bn xc2c.an vss /
+ xc2c.xmkp1       xc2c.bp xc2c.bn vdd /
+ xc2c.xmkn1       xc2c.bp xc2c.bn vss /
+ xc2c.xmkp2       xc2c.bn xc2c.bp vdd /
+ xc2c.xmkn2       xc2c.bn xc2c.bp vss /
+ xc2c.xmp3        count_clk xc2c.bn vdd /
+ xc2c.xmn3        count_clk xc2c.bn vss /
+ xc2c.xmp3d       xc2c.dum xc2c.bp vdd /
+ xc2c.xmn3d       xc2c.dum xc2c.bp vss / )

set counter = ( xcnt.xf1.xmp1a   xcnt.xf1.s1 xcnt.xf1.s4 vdd /
+ xcnt.xf1.xmp1b   xcnt.xf1.s1 xcnt.xf1.s2 vdd /
+ xcnt.xf1.xmn1a   xcnt.xf1.s1 xcnt.xf1.s4 xcnt.xf1.n1 vss /
+ xcnt.xf1.xmn1b   xcnt.xf1.n1 xcnt.xf1.s2 vss /
+ xcnt.xf1.xmp1c   xcnt.xf1.n1 xcnt.xf1.s2 vdd /
+ xcnt.xf1.xmp4a   xcnt.xf1.s4 xcnt.xf1.s3 vdd /
+ xcnt.xf1.xmp4b   xcnt.xf1.s4 xcnt.d1 vdd /
+ xcnt.xf1.xmn4a   xcnt.xf1.s4 xcnt.xf1.s3 xcnt.xf1.n5 vss /
+ xcnt.xf1.xmn4b   xcnt.xf1.n5 xcnt.d1 vss /
+ xcnt.xf1.xmp2a   xcnt.xf1.s2 count_clk vdd /
+ xcnt.xf1.xmp2b   xcnt.xf1.s2 xcnt.xf1.s1 vdd /
+ xcnt.xf1.xmn2a   xcnt.xf1.s2 count_clk xcnt.xf1.n2 vss /
+ xcnt.xf1.xmn2b   xcnt.xf1.n2 xcnt.xf1.s1 vss /
+ xcnt.xf1.xmp2c   xcnt.xf1.n2 xcnt.xf1.s1 vdd /
+ xcnt.xf1.xmp3a   xcnt.xf1.s3 count_clk vdd /
+ xcnt.xf1.xmp3b   xcnt.xf1.s3 xcnt.xf1.s2 vdd /
+ xcnt.xf1.xmp3c   xcnt.xf1.s3 xcnt.xf1.s4 vdd /
+ xcnt.xf1.xmn3a   xcnt.xf1.s3 count_clk xcnt.xf1.n3 vss /
+ xcnt.xf1.xmn3b   xcnt.xf1.n3 xcnt.xf1.s2 xcnt.xf1.n4 vss /
+ xcnt.xf1.xmn3c   xcnt.xf1.n4 xcnt.xf1.s4 vss /
+ xcnt.xf1.xmp3d   xcnt.xf1.n4 xcnt.xf1.s4 vdd /
+ xcnt.xf1.xmpr    xcnt.xf1.r xcnt.xf1.s3 vdd /
+ xcnt.xf1.xmnr    xcnt.xf1.r xcnt.xf1.s3 vss /
+ xcnt.xf1.xmps    xcnt.q1 xcnt.xf1.s2 vdd /
+ xcnt.xf1.xmnc    xcnt.q1 xcnt.xf1.r vss /
+ xcnt.xf1.xmpb    xcnt.xf1.qb xcnt.q1 vdd /
+ xcnt.xf1.xmnb    xcnt.xf1.qb xcnt.q1 vss /
+ xcnt.xf1.xmpk    xcnt.q1 xcnt.xf1.qb vdd /
+ xcnt.xf1.xmnk    xcnt.q1 xcnt.xf1.qb vss /
+ xcnt.xf2.xmp1a   xcnt.xf2.s1 xcnt.xf2.s4 vdd /
+ xcnt.xf2.xmp1b   xcnt.xf2.s1 xcnt.xf2.s2 vdd /
+ xcnt.xf2.xmn1a   xcnt.xf2.s1 xcnt.xf2.s4 xcnt.xf2.n1 vss /
+ xcnt.xf2.xmn1b   xcnt.xf2.n1 xcnt.xf2.s2 vss /
+ xcnt.xf2.xmp1c   xcnt.xf2.n1 xcnt.xf2.s2 vdd /
+ xcnt.xf2.xmp4a   xcnt.xf2.s4 xcnt.xf2.s3 vdd /
+ xcnt.xf2.xmp4b   xcnt.xf2.s4 xcnt.q1 vdd /
+ xcnt.xf2.xmn4a   xcnt.xf2.s4 xcnt.xf2.s3 xcnt.xf2.n5 vss /
+ xcnt.xf2.xmn4b   xcnt.xf2.n5 xcnt.q1 vss /
+ xcnt.xf2.xmp2a   xcnt.xf2.s2 count_clk vdd /
+ xcnt.xf2.xmp2b   xcnt.xf2.s2 xcnt.xf2.s1 vdd /
+ xcnt.xf2.xmn2a   xcnt.xf2.s2 count_clk xcnt.xf2.n2 vss /
+ xcnt.xf2.xmn2b   xcnt.xf2.n2 xcnt.xf2.s1 vss /
+ xcnt.xf2.xmp2c   xcnt.xf2.n2 xcnt.xf2.s1 vdd /
+ xcnt.xf2.xmp3a   xcnt.xf2.s3 count_clk vdd /
+ xcnt.xf2.xmp3b   xcnt.xf2.s3 xcnt.xf2.s2 vdd /
+ xcnt.xf2.xmp3c   xcnt.xf2.s3 xcnt.xf2.s4 vdd /
+ xcnt.xf2.xmn3a   xcnt.xf2.s3 count_clk xcnt.xf2.n3 vss /
+ xcnt.xf2.xmn3b   xcnt.xf2.n3 xcnt.xf2.s2 xcnt.xf2.n4 vss /
+ xcnt.xf2.xmn3c   xcnt.xf2.n4 xcnt.xf2.s4 vss /
+ xcnt.xf2.xmp3d   xcnt.xf2.n4 xcnt.xf2.s4 vdd /
+ xcnt.xf2.xmpr    xcnt.xf2.r xcnt.xf2.s3 vdd /
+ xcnt.xf2.xmnr    xcnt.xf2.r xcnt.xf2.s3 vss /
+ xcnt.xf2.xmps    xcnt.q2 xcnt.xf2.s2 vdd /
+ xcnt.xf2.xmnc    xcnt.q2 xcnt.xf2.r vss /
+ xcnt.xf2.xmpb    xcnt.xf2.qb xcnt.q2 vdd /
+ xcnt.xf2.xmnb    xcnt.xf2.qb xcnt.q2 vss /
+ xcnt.xf2.xmpk    xcnt.q2 xcnt.xf2.qb vdd /
+ xcnt.xf2.xmnk    xcnt.q2 xcnt.xf2.qb vss /
+ xcnt.xf3.xmp1a   xcnt.xf3.s1 xcnt.xf3.s4 vdd /
+ xcnt.xf3.xmp1b   xcnt.xf3.s1 xcnt.xf3.s2 vdd /
+ xcnt.xf3.xmn1a   xcnt.xf3.s1 xcnt.xf3.s4 xcnt.xf3.n1 vss /
+ xcnt.xf3.xmn1b   xcnt.xf3.n1 xcnt.xf3.s2 vss /
+ xcnt.xf3.xmp1c   xcnt.xf3.n1 xcnt.xf3.s2 vdd /
+ xcnt.xf3.xmp4a   xcnt.xf3.s4 xcnt.xf3.s3 vdd /
+ xcnt.xf3.xmp4b   xcnt.xf3.s4 xcnt.q2 vdd /
+ xcnt.xf3.xmn4a   xcnt.xf3.s4 xcnt.xf3.s3 xcnt.xf3.n5 vss /
+ xcnt.xf3.xmn4b   xcnt.xf3.n5 xcnt.q2 vss /
+ xcnt.xf3.xmp2a   xcnt.xf3.s2 count_clk vdd /
+ xcnt.xf3.xmp2b   xcnt.xf3.s2 xcnt.xf3.s1 vdd /
+ xcnt.xf3.xmn2a   xcnt.xf3.s2 count_clk xcnt.xf3.n2 vss /
+ xcnt.xf3.xmn2b   xcnt.xf3.n2 xcnt.xf3.s1 vss /
+ xcnt.xf3.xmp2c   xcnt.xf3.n2 xcnt.xf3.s1 vdd /
+ xcnt.xf3.xmp3a   xcnt.xf3.s3 count_clk vdd /
+ xcnt.xf3.xmp3b   xcnt.xf3.s3 xcnt.xf3.s2 vdd /
+ xcnt.xf3.xmp3c   xcnt.xf3.s3 xcnt.xf3.s4 vdd /
+ xcnt.xf3.xmn3a   xcnt.xf3.s3 count_clk xcnt.xf3.n3 vss /
+ xcnt.xf3.xmn3b   xcnt.xf3.n3 xcnt.xf3.s2 xcnt.xf3.n4 vss /
+ xcnt.xf3.xmn3c   xcnt.xf3.n4 xcnt.xf3.s4 vss /
+ xcnt.xf3.xmp3d   xcnt.xf3.n4 xcnt.xf3.s4 vdd /
+ xcnt.xf3.xmpr    xcnt.xf3.r xcnt.xf3.s3 vdd /
+ xcnt.xf3.xmnr    xcnt.xf3.r xcnt.xf3.s3 vss /
+ xcnt.xf3.xmps    xcnt.q3 xcnt.xf3.s2 vdd /
+ xcnt.xf3.xmnc    xcnt.q3 xcnt.xf3.r vss /
+ xcnt.xf3.xmpb    xcnt.xf3.qb xcnt.q3 vdd /
+ xcnt.xf3.xmnb    xcnt.xf3.qb xcnt.q3 vss /
+ xcnt.xf3.xmpk    xcnt.q3 xcnt.xf3.qb vdd /
+ xcnt.xf3.xmnk    xcnt.q3 xcnt.xf3.qb vss /
+ xcnt.xfm0        xcnt.m0r xcnt.m0rb xcnt.q1 bm0 vdd vss /
+ xcnt.xfm1        xcnt.m1r xcnt.m1rb xcnt.q1 bm1 vdd vss /
+ xcnt.xge3        xcnt.e3 xcnt.m0rb xcnt.m1rb vdd vss /
+ xcnt.xmpx1       xcnt.x xcnt.m1r vdd /
+ xcnt.xmpx2       xcnt.x xcnt.q1 vdd /
+ xcnt.xmnx1       xcnt.x xcnt.q1 xcnt.nx vss /
+ xcnt.xmnx2       xcnt.nx xcnt.m1r vss /
+ xcnt.xmpa1       xcnt.pa xcnt.q2 vdd /
+ xcnt.xmpa2       xcnt.pa xcnt.x vdd /
+ xcnt.xmpa3       xcnt.d1 xcnt.q3 xcnt.pa vdd /
+ xcnt.xmpa4       xcnt.d1 xcnt.e3 xcnt.pa vdd /
+ xcnt.xmna1       xcnt.d1 xcnt.q2 xcnt.na1 vss /
+ xcnt.xmna2       xcnt.na1 xcnt.x vss /
+ xcnt.xmna3       xcnt.d1 xcnt.q3 xcnt.na2 vss /
+ xcnt.xmna4       xcnt.na2 xcnt.e3 vss /
+ xcnt.xmpn1       xcnt.na1 xcnt.x vdd /
+ xcnt.xmpo1       xcnt.o1 xcnt.q1 vdd /
+ xcnt.xmno1       xcnt.o1 xcnt.q1 vss /
+ xcnt.xmtn        xcnt.q1 vdd xcnt.o2 vss /
+ xcnt.xmtp        xcnt.q1 vss xcnt.o2 vdd /
+ xcnt.xmpo2       div xcnt.o1 vdd /
+ xcnt.xmno2       div xcnt.o1 vss /
+ xcnt.xmpo3       divb xcnt.o2 vdd /
+ xcnt.xmno3       divb xcnt.o2 vss /
+ xcnt.xmkp1       div divb vdd /
+ xcnt.xmkn1       div divb vss /
+ xcnt.xmkp2       divb div vdd /
+ xcnt.xmkn2       divb div vss / )

let worst = 0
set worstdev = none
let devices = 0
foreach block converter counter
  strcmp other "$block" "converter"
  if $other eq 0
    set table = ( $converter )
  else
    set table = ( $counter )
  end
  let blockworst = 0
  set blockdev = none
  let state = 1
  let i = 1
  let words = $#table
  set name = none
  while i le words
    set word = $table[$&i]
    strcmp other "$word" "/"
    if $other eq 0
      let span = vecmax(high - low)
      if span gt worst
        let worst = span
        set worstdev = $name
      end
      if span gt blockworst
        let blockworst = span
        set blockdev = $name
      end
      let devices = devices + 1
      let state = 1
    else
      if state eq 1
        set name = $word
        let state = 2
      else
        if state eq 2
          let high = v($word)
          let low = v($word)
          let state = 0
        else
          let high = max(high, v($word))
          let low = min(low, v($word))
        end
      end
    end
    let i = i + 1
  end
  echo "div_{$block}_lv_max_v = $&blockworst"
  echo "div_{$block}_lv_worst_device: $blockdev"
end
if devices lt 133
  echo "error: the device tables closed $&devices of 133 devices"
  quit 1
end
echo "div_lv_max_v = $&worst"
echo "div_lv_worst_device: $worstdev"

* ------------------------------------------------------------------------------
* Converter and counter function at the end
* ------------------------------------------------------------------------------
* The converter's self-bias still drifts here, by about 20 ps of delay, and
* settles only near 90 ns (this bench run to 100 ns, tt). These figures show
* that the chain runs; the block benches give its delay and duty cycle.
let half = v(vdd)[length(time) - 1]/2
let from = tstop - 8e-9
let tin = -1
let trise = -1
let tfall = -1
let tnext = -1
let tdiv1 = -1
let tdiv2 = -1
meas tran tin when v(quarter_p)=v(quarter_n) rise=1 from=$&from
meas tran trise when v(count_clk)=$&half rise=1 from=$&tin
meas tran tfall when v(count_clk)=$&half fall=1 from=$&trise
meas tran tnext when v(count_clk)=$&half rise=1 from=$&tfall
* The counter's output is judged by one half period, 12 ring cycles at
* modulus 24, because the chain starts last at the fast corner.
let from = tstop - 12e-9
meas tran tdiv1 when v(div)=$&half fall=1 from=$&from
meas tran tdiv2 when v(div)=$&half rise=1 from=$&tdiv1
if tin lt 0 or trise le tin or tfall le trise or tnext le tfall or tdiv1 lt 0 or tdiv2 le tdiv1
  echo "error: the chain gives no whole clock or output period at the end"
  quit 1
end
let delay = (trise - tin)*1e12
let duty = 100*(tfall - trise)/(tnext - trise)
let halfperiod = (tdiv2 - tdiv1)*1e9
echo "div_c2c_delay_ps = $&delay"
echo "div_c2c_duty_pct = $&duty"
echo "div_half_period_ns = $&halfperiod"

rusage all
quit
.endc
.end
