divider chain bench: div2, div2, cml2cmos and tspc from a CML ring model
* ==============================================================================
* divider.sp          Divider chain from ring output to counter
* ==============================================================================

.include header.spice
.include stdcells.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Case parameters, changed by alterparam in the control block
* ------------------------------------------------------------------------------
.param fin    = 5e9
.param m0code = 0
.param m1code = 0
.param swing  = 0.4
.param edge   = 30p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The bias block has its own source, so the chain power excludes it.
Vcc     vcc     0   {vcc}
Vdd     vdd     0   {vdd}
Vbias   vccb    0   {vcc}
Xbias   vccb 0 vtail  bias

* ------------------------------------------------------------------------------
* Ring output model
* ------------------------------------------------------------------------------
* Collector-like swing below vcc behind the 1 kOhm of a ring load.
Vrp     rp      0   pulse({vcc-swing} {vcc} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Vrn     rn      0   pulse({vcc} {vcc-swing} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
XRrp    rp  ringp 0   rppd w=1u l=3.6u
XRrn    rn  ringn 0   rppd w=1u l=3.6u
Cwrp    ringp   0   {cw_ring_out}
Cwrn    ringn   0   {cw_ring_out}

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
Vm0     m0      0   {m0code*vdd}
Vm1     m1      0   {m1code*vdd}
X1      ringp ringn d1p d1n vtail vcc 0             div2
X2      d1p d1n d2p d2n vtail vcc 0                 div2
X3      d2p d2n ck vtail vcc vdd 0                  cml2cmos
X4      ck m0 m1 div divb vdd 0                     tspc

* ------------------------------------------------------------------------------
* TDC input load
* ------------------------------------------------------------------------------
XMld    0 div  0 0  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u   $ TDC input device, gate only
XMldb   0 divb 0 0  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u

* The counter has no DC state while its clock sits at mid-rail, so the clock
* is held low for the operating point and released at time zero. The counter
* starts from 000, so the first output edge comes within two clock cycles.
.ic v(ck)=0 v(x4.q1)=0 v(x4.q2)=0 v(x4.q3)=0

.control
option method=trap
let vddval = @vdd[dc]

* ------------------------------------------------------------------------------
* Count cases: 5.0 and 1.2 GHz, each modulus
* ------------------------------------------------------------------------------
* Every case runs four output periods and ten input periods, so that the slow
* start-up at ss still leaves a start-up period and two whole periods.
foreach freq 5e9 1.2e9
  foreach mode 0 1 2
    if $mode = 0
      let ratio = 16
      alterparam m0code = 0
      alterparam m1code = 0
    end
    if $mode = 1
      let ratio = 20
      alterparam m0code = 1
      alterparam m1code = 0
    end
    if $mode = 2
      let ratio = 24
      alterparam m0code = 0
      alterparam m1code = 1
    end
    alterparam fin = $freq
    reset
    let period = 1/$freq
    let tstop = (4*ratio+10)*period
    let tmax = period/12
    tran $&tmax $&tstop
    let half = vddval/2
    let ring = v(ringp)-v(ringn)
    let out = v(div)-half
    if $freq = 5e9
      set label = f5g_n$&ratio
    else
      set label = f1g2_n$&ratio
    end
    wrdata {$label}_in.dat ring
    wrdata {$label}_div.dat out
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Latency and power at 3.0 GHz, divide by 24
* ------------------------------------------------------------------------------
alterparam fin = 3e9
alterparam m0code = 0
alterparam m1code = 1
reset
let period = 1/3e9
let tstop = (2*24+10)*period
let tmax = period/12
tran $&tmax $&tstop
let half = vddval/2
let ring = v(ringp)-v(ringn)
let first = v(d1p)-v(d1n)
let second = v(d2p)-v(d2n)
let clock = v(ck)-half
let out = v(div)-half
let power = -(v(vcc)*i(vcc)+v(vdd)*i(vdd))
wrdata f3g_in.dat ring
wrdata f3g_d1.dat first
wrdata f3g_d2.dat second
wrdata f3g_ck.dat clock
wrdata f3g_div.dat out
wrdata f3g_power.dat power
quit
.endc

.end
