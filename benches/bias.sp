bias reference bench
* ==============================================================================
* bias.sp                  Bias reference: drift, start-up, power
* ==============================================================================

.include header.spice
.include stdcells.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Both supplies ramp from zero in 5 us, so that the transient also proves
* start-up. The bias has its own source for its power figure.
vccb  vccb  0 dc {vcc} pwl(0 0 5u {vcc})
vccl  vccl  0 dc {vcc} pwl(0 0 5u {vcc})

xbias vccb 0 vtail bias

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* 40 units of tail (4 mA) standing in for the ring, dividers and output buffer.
* Each collector sits 1 V below vcc, as the emitter node of a CML pair does.
xql1  cl1 vtail el1 0 npn13G2 Nx=10
xrel1 el1 0 0 rppd w=10u l=11.4u
xrcl1 vccl cl1 0 rppd w=10u l=38u
xql2  cl2 vtail el2 0 npn13G2 Nx=10
xrel2 el2 0 0 rppd w=10u l=11.4u
xrcl2 vccl cl2 0 rppd w=10u l=38u
xql3  cl3 vtail el3 0 npn13G2 Nx=10
xrel3 el3 0 0 rppd w=10u l=11.4u
xrcl3 vccl cl3 0 rppd w=10u l=38u
xql4  cl4 vtail el4 0 npn13G2 Nx=10
xrel4 el4 0 0 rppd w=10u l=11.4u
xrcl4 vccl cl4 0 rppd w=10u l=38u

* unit under test, collector current read by vsense
xqu   cu vtail eu 0 npn13G2 Nx=1
xreu  eu 0 0 rppd w=1u l=11.4u
xrcu  vccl cu0 0 rppd w=1u l=38u
vsense cu0 cu 0

.control

* start-up from a supply ramp at the deck temperature
tran 5n 20u
let last = length(v(vtail)) - 1
let vtail_end = v(vtail)[last]
let iunit_end = i(vsense)[last]
set vtail_end = $&vtail_end
set iunit_end = $&iunit_end

* operating point at the deck temperature
op
let vtail_op = v(vtail)
let iunit_op = i(vsense)
let power_mw = -i(vccb) * v(vccb) * 1e3
let unit_ua = iunit_op * 1e6
let startup = (abs($vtail_end - vtail_op) lt 0.01 * vtail_op) * ($iunit_end gt 0.9 * iunit_op)
set vtail_op = $&vtail_op
set unit_ua = $&unit_ua
set power_mw = $&power_mw
set startup = $&startup

* unit current at -40, 25 and 105 C
option temp=25
op
set iref = $&i(vsense)
set drift = 0
foreach t -40 105
  option temp=$t
  op
  let dev = 100 * abs(i(vsense) / $iref - 1)
  if dev gt $drift
    set drift = $&dev
  end
end

echo bias_vtail_v = $vtail_op
echo bias_unit_ua = $unit_ua
echo bias_drift_pct = $drift
echo bias_startup_ok = $startup
echo bias_power_mw = $power_mw
quit
.endc
.end
