divider chain bench: div2, div2, cml2cmos and tspc at the ring's frequency limits
* ==============================================================================
* divider.sp          Divider chain from ring output to counter
* ==============================================================================

.include header.spice
.include stdcells.spice
.include cells.spice

* full run plan, or the loop's own frequency alone
.include divider_mode.spice
.csparam loop_ghz = {div_loop_ghz}

* ------------------------------------------------------------------------------
* Case parameters, changed by alterparam in the control block
* ------------------------------------------------------------------------------
* The modulus steps from 16 to 20 at t20 and to 24 at t24, both set near the
* middle of an output period, so that each setting is loaded cleanly.
.param fin    = 3e9
.param t20    = {45/fin}
.param t24    = {83/fin}
.param tramp  = 50p
.param swing  = 0.4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The bias block has its own source, so the chain power excludes it. The
* dividers and the level converter have their own vcc sources for their power.
Vcc     vcc     0   {vcc}
Vccc    vccc    0   {vcc}
Vdd     vdd     0   {vdd}
Vbias   vccb    0   {vcc}
Xbias   vccb 0 vtail  bias

* ------------------------------------------------------------------------------
* Ring output model
* ------------------------------------------------------------------------------
* Collector-like swing below vcc behind the 1 kOhm of a ring load. The
* three-stage ring gives close to a sine, whose edges at the low band are
* much slower than those of a square wave.
Vrp     rp      0   sin({vcc-swing/2} {swing/2} {fin} 0 0 0)
Vrn     rn      0   sin({vcc-swing/2} {swing/2} {fin} 0 0 180)
XRrp    rp  ringp 0   rppd w=1u l=3.6u
XRrn    rn  ringn 0   rppd w=1u l=3.6u
Cwrp    ringp   0   {cw_ring_out}
Cwrn    ringn   0   {cw_ring_out}

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
Vm0     m0      0   pwl(0 0 {t20} 0 {t20+tramp} {vdd} {t24} {vdd} {t24+tramp} 0)
Vm1     m1      0   pwl(0 0 {t24} 0 {t24+tramp} {vdd})
X1      ringp ringn d1p d1n vtail vcc 0             div2
X2      d1p d1n d2p d2n vtail vcc 0                 div2
X3      d2p d2n ck vtail vccc vdd 0                 cml2cmos
X4      ck m0 m1 div divb vdd 0                     tspc

* ------------------------------------------------------------------------------
* TDC input load
* ------------------------------------------------------------------------------
* The TDC itself with its clock held low, because its input stage adds 8 to
* 14 ps to the divided edge against one bare gate (TDC delay bench, schematic).
Xtdc    0 div divb tdc_hold vdd 0                  tdc

* div buffer and its dummy on divb, as in the top netlist
xbdv  div_logic div  vdd 0 sg13g2_buf_1
xbdvb divb_load divb vdd 0 sg13g2_buf_1
cwdv  div_logic 0 {cw_div_logic}
cwdvb divb_load 0 {cw_div_logic}

* The counter has no DC state while its clock sits at mid-rail, so the clock
* is held low for the operating point and released at time zero. The counter
* starts from 000, so the first output edge comes within two clock cycles.
.ic v(ck)=0 v(x4.q1)=0 v(x4.q2)=0 v(x4.q3)=0

.control
option method=trap
let vddval = @vdd[dc]
if loop_ghz gt 0
  let fhigh = loop_ghz * 1e9
  let flow = fhigh
  let nrun = 1
else
  let fhigh = 1.1e9 * @vfmax[dc]
  let flow = 1e9 * @vfmin[dc]
  let fhigh_ghz = fhigh / 1e9
  let flow_ghz = flow / 1e9
  echo div_f_high_ghz = $&fhigh_ghz
  echo div_f_low_ghz = $&flow_ghz
  let nrun = 2
end

* ------------------------------------------------------------------------------
* Count runs: 1.1 times the highest and the lowest ring frequency
* ------------------------------------------------------------------------------
* The first output edge comes about four input periods after the start and
* the first period is a start-up period. Two periods at each modulus follow,
* and 148 input periods hold them with a few periods to spare. The loop
* mode holds N = 24 from the start, and 108 input periods give it four
* periods after the start-up one. The level converter's self-bias settles
* over the first 20 ns, so the last of them gives the delay.
*
* The time step is held to 15 ps at most in the loop mode and 10 ps in the
* count runs. With steps of 20 ps and more, Newton failed to converge in the
* npn13G2 of the chain and the bias, and the run stopped with a time step too
* small (schematic, this bench at tt and ss). With 15 ps the high run at tt
* stopped the same way at 24.7 ns once the level converter carried its
* start-up hold and the TDC load (sign-off run of CI). A run that stops early
* prints an error.
let side = 1
while side le nrun
  if loop_ghz gt 0
    let freq = fhigh
    set label = loop
  else
    if side eq 1
      let freq = fhigh
      set label = high
    else
      let freq = flow
      set label = low
    end
  end
  alterparam fin = $&freq
  reset
  let period = 1/freq
  let tstop = 148*period
  if loop_ghz gt 0
    let vdd24 = vddval
    alter vm0 pwl = [ 0 0 1 0 ]
    alter vm1 pwl = [ 0 $&vdd24 1 $&vdd24 ]
    let tstop = 108*period
  end
  let tmax = period/12
  let tcap = 10e-12
  if loop_ghz gt 0
    let tcap = 15e-12
  end
  if tmax > tcap
    let tmax = tcap
  end
  tran $&tmax $&tstop
  let last = time[length(time)-1]
  if last < 0.999*tstop
    echo Error: the $label run stopped at $&last s
    quit
  end
  let half = vddval/2
  let ring = v(ringp)-v(ringn)
  let first = v(d1p)-v(d1n)
  let second = v(d2p)-v(d2n)
  let clock = v(ck)-half
  let out = v(div)-half
  let select0 = v(m0)-half
  let select1 = v(m1)-half
  let dividers = -v(vcc)*i(vcc)
  let counter = -(v(vccc)*i(vccc)+v(vdd)*i(vdd))
  wrdata {$label}_in.dat ring
  wrdata {$label}_d1.dat first
  wrdata {$label}_d2.dat second
  wrdata {$label}_ck.dat clock
  wrdata {$label}_div.dat out
  wrdata {$label}_m0.dat select0
  wrdata {$label}_m1.dat select1
  wrdata {$label}_div2_power.dat dividers
  wrdata {$label}_count_power.dat counter
  destroy all
  let side = side + 1
end
quit
.endc

.end
