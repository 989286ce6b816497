TDC timing bench in place: threshold and reference path at the corner
* ==============================================================================
* tdcdelay.sp         TDC threshold and reference path in place
* ==============================================================================

.include header.spice
.include stdcells.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Run parameters, changed by alterparam in the control block
* ------------------------------------------------------------------------------
*      parameter       value
.param tstart        = 0.27n    $ reference source edge starts
.param tedge         = 200p     $ reference source 0 to 100%, as in the loop bench
.param tfirst        = 20p      $ first transition of the count clock input
.param tcml          = 25p      $ CML output edge of the second divider
.param swing         = 0.3      $ 1 kOhm times 300 uA in div2
.param qstart        = 0        $ TDC result before the decision

vdd   vdd 0 {vdd}
vcc   vcc 0 {vcc}

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------
* 50 ohm source into 0.5 pF of pad and route, as the loop bench drives ref_in
vsrc  src 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vdd})
xrs   src ref_in 0 rppd w=4u l=0.5u
xpad  ref_in 0 cap_cmim w=18.26u l=18.26u
xref  ref_in ref_d clk_ref vdd 0 refbuf

* logic clock buffer as in the top netlist
xbclk clk_logic clk_ref vdd 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Pulse generator gate and delay line input
* ------------------------------------------------------------------------------
* ref_d reaches the pulse generator only through its kit clock gate, so the
* gate with inj_en held high and the delay line input stage on ref_g stand
* for the whole injection path.
vinj  inj_en 0 {vdd}
xbinj binj inj_en vdd 0 sg13g2_buf_2
cwinj binj 0 {cw_code}
xgate ref_g ref_d binj vdd 0 sg13g2_lgcp_1
cwg   ref_g 0 {cw_ref_g}
xib   inb ref_g vdd 0 dcdl_inv wn=1u wp=2u                  $ as the delay line input
xsp   p0 inb vdd 0 dcdl_inv wn=1.5u wp=3u                   $ as the delay line splitter
xmtn  n0 vdd inb 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u   $ as the delay line pass gate
xmtp  n0 0 inb vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u   $ as the delay line pass gate

* ------------------------------------------------------------------------------
* Counter clock from the level converter
* ------------------------------------------------------------------------------
* The second divider's outputs are its 300 mV steps behind its 1 kOhm loads.
* One rising count_clk edge is enough, because the counter starts from 000
* and q1 rises on the first edge. A counter that had run for two divided
* periods first put the threshold 0.38 ps earlier (this bench with a running
* count clock, tt, schematic). The single edge is kept, because the running
* counter adds 16 ns to every run.
.param vhi  = {vcc}
.param vlo  = {vcc - swing}
vqp   qp_src 0 pwl(0 {vlo} {tfirst} {vlo} {tfirst + tcml} {vhi})
vqn   qn_src 0 pwl(0 {vhi} {tfirst} {vhi} {tfirst + tcml} {vlo})
xrqp  qp_src quarter_p 0 rppd w=1u l=3.6u                   $ div2 load, 1 kOhm
xrqn  qn_src quarter_n 0 rppd w=1u l=3.6u                   $ div2 load, 1 kOhm
cwqp  quarter_p 0 {cw_div_chain}
cwqn  quarter_n 0 {cw_div_chain}

xbias vcc 0 vtail bias
cwvt  vtail 0 {cw_vtail}
xc2c  quarter_p quarter_n count_clk vtail vcc vdd 0 cml2cmos

* ------------------------------------------------------------------------------
* Counter at N = 24 and the TDC
* ------------------------------------------------------------------------------
vm0   m0 0 0
vm1   m1 0 {vdd}
xbm0  bm0 m0 vdd 0 sg13g2_buf_2
xbm1  bm1 m1 vdd 0 sg13g2_buf_2
cwm0  bm0 0 {cw_code}
cwm1  bm1 0 {cw_code}
xcnt  count_clk bm0 bm1 div divb vdd 0 tspc

xtdc  ref_d div divb tdc_out vdd 0 tdc
xbq   tdc_q tdc_out vdd 0 sg13g2_buf_1
cwq   tdc_q 0 {cw_tdc_q}
xflop qf qf_n clk_logic tdc_q vdd vdd 0 sg13g2_dfrbp_1

* div buffer and its dummy on divb, as in the top netlist
xbdv  div_logic div  vdd 0 sg13g2_buf_1
xbdvb divb_load divb vdd 0 sg13g2_buf_1
cwdv  div_logic 0 {cw_div_logic}
cwdvb divb_load 0 {cw_div_logic}

* Neither the counter nor the self-biased input inverters of the level
* converter have a DC state that matches a running clock. The inverter gates
* start a half swing either side of mid-rail with count_clk low, as after
* a falling edge, and the counter starts from 000. The SR latch of the TDC
* has no reset and starts at qstart.
.ic v(xc2c.gp)={vdd/2 - 0.14} v(xc2c.gn)={vdd/2 + 0.14}
.ic v(xcnt.q1)=0 v(xcnt.q2)=0 v(xcnt.q3)=0
.ic v(tdc_out)={qstart}

.control
option method=trap
let vddval = @vdd[dc]
let half = vddval / 2
let high = 0.9 * vddval
let low = 0.1 * vddval
let limit = 0.3 * vddval

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Every run reads the divided edge and ref_d at vdd/2 and the decision from
* the latch outputs 150 ps after ref_d. The first run finds the divided edge
* and the reference delay. Steps of 8 ps, doubled, look for the other
* decision, and halvings follow until the bracket is under 3 ps, or under
* 6 ps with the latch difference of both ends away from the rails at 60 ps.
* The latch difference 60, 90 and 120 ps after ref_d grows linearly with the
* input offset until it nears the rails, so the threshold is interpolated
* between the bracket ends at the latest of those times where both are under
* 0.3 vdd. The 5 ps time step moved the threshold by 0.08 ps against a 2 ps
* step, and a 4 ps bracket by 0.12 ps against a 1.5 ps one (this bench at tt,
* schematic).
set tnext = 0.27e-9
set tstop = 0.9e-9
set have_lo = 0
set have_hi = 0
set runs = 0
set step = 8
set searching = 1
while $searching eq 1
  alterparam tstart = $tnext
  reset
  tran 5p $tstop 0 5p
  let count = $runs + 1
  set runs = $&count
  meas tran t_ref when v(ref_d)=$&half rise=1 > /dev/null
  meas tran t_div when v(div)=$&half rise=1 > /dev/null
  meas tran t_src when v(src)=$&half rise=1 > /dev/null
  let at60 = t_ref + 60p
  let at90 = t_ref + 90p
  let at120 = t_ref + 120p
  let at150 = t_ref + 150p
  meas tran p60 find v(xtdc.outp) at=$&at60 > /dev/null
  meas tran n60 find v(xtdc.outn) at=$&at60 > /dev/null
  meas tran p90 find v(xtdc.outp) at=$&at90 > /dev/null
  meas tran n90 find v(xtdc.outn) at=$&at90 > /dev/null
  meas tran p120 find v(xtdc.outp) at=$&at120 > /dev/null
  meas tran n120 find v(xtdc.outn) at=$&at120 > /dev/null
  meas tran p150 find v(xtdc.outp) at=$&at150 > /dev/null
  meas tran n150 find v(xtdc.outn) at=$&at150 > /dev/null
  let lag = t_ref - $tnext
  let off = (t_div - t_ref) * 1e12
  let m60 = p60 - n60
  let m90 = p90 - n90
  let m120 = p120 - n120
  let early = p150 gt n150
  echo tdc search run $runs: divided edge $&off ps after ref_d, early $&early
  set lag = $&lag
  set divtime = $&t_div
  set srctime = $&t_src
  let far = abs(off) gt $step
  if $runs gt 1
    let far = 0
  end
  if far eq 1
    let early = 2
  end
  if early eq 1
    if $have_lo eq 0
      set have_lo = 1
      set lo = $&off
      set lo60 = $&m60
      set lo90 = $&m90
      set lo120 = $&m120
    else
      if off gt $lo
        set lo = $&off
        set lo60 = $&m60
        set lo90 = $&m90
        set lo120 = $&m120
      end
    end
  end
  if early eq 0
    if $have_hi eq 0
      set have_hi = 1
      set hi = $&off
      set hi60 = $&m60
      set hi90 = $&m90
      set hi120 = $&m120
    else
      if off lt $hi
        set hi = $&off
        set hi60 = $&m60
        set hi90 = $&m90
        set hi120 = $&m120
      end
    end
  end

  * next divided edge offset in ps
  let target = 0
  if far eq 0
    if $have_lo eq 0
      let target = $hi - $step
    end
    if $have_hi eq 0
      let target = $lo + $step
    end
    let doubled = 2 * $step
    set step = $&doubled
  end
  if $have_lo eq 1
    if $have_hi eq 1
      let width = $hi - $lo
      if width lt 0
        echo Error: early decision at $lo ps after a late one at $hi ps
        quit
      end
      if width le 3
        set searching = 0
      end
      if width le 6
        if abs($lo60) lt limit
          if abs($hi60) lt limit
            set searching = 0
          end
        end
      end
      let target = ($lo + $hi) / 2
    end
  end
  if $runs ge 9
    if $searching eq 1
      echo Error: no threshold bracket under 3 ps after $runs runs
      quit
    end
  end
  let next = $divtime - $lag - target * 1e-12
  set tnext = $&next
  let stop = next + $lag
  if stop lt $divtime
    let stop = $divtime
  end
  let stop = stop + 160p
  set tstop = $&stop
end

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
let pick = 0
if abs($lo60) lt limit
  if abs($hi60) lt limit
    let pick = 60
    let mlo = $lo60
    let mhi = $hi60
  end
end
if abs($lo90) lt limit
  if abs($hi90) lt limit
    let pick = 90
    let mlo = $lo90
    let mhi = $hi90
  end
end
if abs($lo120) lt limit
  if abs($hi120) lt limit
    let pick = 120
    let mlo = $lo120
    let mhi = $hi120
  end
end
if pick eq 0
  echo Error: the latch difference of the bracket runs is near the rails at every reading
  quit
end
if mlo le mhi
  echo Error: the latch difference does not fall from the early run to the late one
  quit
end
let threshold = $lo + ($hi - $lo) * mlo / (mlo - mhi)
set threshold = $&threshold
let bracket = $hi - $lo
set bracket = $&bracket
set pick = $&pick

* ------------------------------------------------------------------------------
* Decision delay, 5 ps either side of the threshold
* ------------------------------------------------------------------------------
* The set run finds the divided edge 5 ps early with tdc_q low, the clear run
* 5 ps late with tdc_q high. tdc_q is timed at 90% and 10% of vdd.
let next = $divtime - $lag - ($threshold - 5) * 1e-12
let stop = next + $lag + 700p
alterparam tstart = $&next
alterparam qstart = 0
reset
tran 5p $&stop 0 5p
meas tran t_ref when v(ref_d)=$&half rise=1 > /dev/null
meas tran t_set when v(tdc_q)=$&high rise=1 > /dev/null
meas tran t_in when v(ref_in)=$&half rise=1 > /dev/null
meas tran t_gate when v(ref_g)=$&half rise=1 > /dev/null
meas tran t_div when v(div)=$&half rise=1 > /dev/null
meas tran t_cross when v(div)=v(divb) rise=1 > /dev/null
meas tran t_clock when v(count_clk)=$&half rise=1 > /dev/null
let set_ps = (t_set - t_ref) * 1e12
let buffer_ps = (t_ref - t_in) * 1e12
let gate_ps = (t_gate - t_ref) * 1e12
let skew_ps = (t_cross - t_div) * 1e12
let count_ps = (t_div - t_clock) * 1e12
set set_ps = $&set_ps
set buffer_ps = $&buffer_ps
set gate_ps = $&gate_ps
set skew_ps = $&skew_ps
set count_ps = $&count_ps

let next = $divtime - $lag - ($threshold + 5) * 1e-12
let stop = next + $lag + 700p
alterparam tstart = $&next
alterparam qstart = $&vddval
reset
tran 5p $&stop 0 5p
meas tran t_ref when v(ref_d)=$&half rise=1 > /dev/null
meas tran t_clr when v(tdc_q)=$&low fall=1 > /dev/null
let clear_ps = (t_clr - t_ref) * 1e12
let delay_ps = $set_ps
if clear_ps gt $set_ps
  let delay_ps = clear_ps
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The model decides on its divided edge at ref_d plus tdc_nominal_offset_ps,
* so the threshold in place is that figure. It places the ring edge right
* only where div_delay_ps is timed under the TDC's input stage, because that
* load adds 8 to 14 ps to count_clk to div against one 2 um gate (this bench
* with the TDC swapped for that gate, tt, ss and ff, schematic).
echo tdc_threshold_ps = $threshold
echo tdc_nominal_offset_ps = $threshold
echo tdc_bracket_ps = $bracket
echo tdc_reading_ps = $pick
echo tdc_search_runs = $runs
echo tdc_delay_ps = $&delay_ps
echo tdc_set_delay_ps = $set_ps
echo tdc_clear_delay_ps = $&clear_ps
echo tdc_div_skew_ps = $skew_ps
echo tdc_count_delay_ps = $count_ps
echo refbuf_edge_delay_ps = $buffer_ps
echo tdc_pulse_gate_ps = $gate_ps
quit
.endc
.end
