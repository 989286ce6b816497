output buffer bench
* ==============================================================================
* outbuf.sp                Output buffer into the converter clock input
* ==============================================================================

.include header.spice
.include stdcells.spice
.include cells.spice

.param period = 333.33p
.param tr     = 60p
* metal resistance of 0.1 mm of 1 um wide route, as three ladder sections
.param rw_outbuf_route = 11

vccb  vccb 0 {vcc}
vccd  vccd 0 {vcc}
vcco  vcco 0 {vcc}

xbias vccb 0 vtail bias

* ------------------------------------------------------------------------------
* Ring stand-in
* ------------------------------------------------------------------------------
* A CML stage like one ring stage (1 mA tail, 400 ohm loads) gives the
* buffer the source impedance and edges of the ring at 3.0 GHz.
vdrp  drv_p 0 pulse({vcc - 0.4} {vcc - 0.1} 0 {tr} {tr} {period / 2 - tr} {period})
vdrn  drv_n 0 pulse({vcc - 0.1} {vcc - 0.4} 0 {tr} {tr} {period / 2 - tr} {period})
xqdp  ring_n drv_p ring_e 0 npn13G2 Nx=1
xqdn  ring_p drv_n ring_e 0 npn13G2 Nx=1
xrdp  vccd ring_p 0 rppd w=2u l=3u
xrdn  vccd ring_n 0 rppd w=2u l=3u
xqdt  ring_e vtail ring_t 0 npn13G2 Nx=10
xrdt  ring_t 0 0 rppd w=10u l=11.4u
cwrp  ring_p 0 {cw_ring_out}
cwrn  ring_n 0 {cw_ring_out}
* the first divider also hangs on the ring output: its input pair as load
xqlp  div_c ring_p div_e 0 npn13G2 Nx=1
xqln  div_c ring_n div_e 0 npn13G2 Nx=1
xqlt  div_e vtail div_t 0 npn13G2 Nx=10
xrlt  div_t 0 0 rppd w=10u l=11.4u
xrlc  vccd div_c 0 rppd w=4u l=2.8u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut  ring_p ring_n out_p out_n vtail vcco 0 outbuf

* ------------------------------------------------------------------------------
* Route and converter clock input
* ------------------------------------------------------------------------------
rwp1  out_p  route_p1 {rw_outbuf_route / 3}
cwp1  route_p1 0 {cw_outbuf_route / 3}
rwp2  route_p1 route_p2 {rw_outbuf_route / 3}
cwp2  route_p2 0 {cw_outbuf_route / 3}
rwp3  route_p2 pin_p {rw_outbuf_route / 3}
cwp3  pin_p 0 {cw_outbuf_route / 3}
rwn1  out_n  route_n1 {rw_outbuf_route / 3}
cwn1  route_n1 0 {cw_outbuf_route / 3}
rwn2  route_n1 route_n2 {rw_outbuf_route / 3}
cwn2  route_n2 0 {cw_outbuf_route / 3}
rwn3  route_n2 pin_n {rw_outbuf_route / 3}
cwn3  pin_n 0 {cw_outbuf_route / 3}
* 150 fF per side
xcinp pin_p 0 cap_cmim w=10u l=10u
xcinn pin_n 0 cap_cmim w=10u l=10u

.control
tran 0.25p 3.2n 0 0.25p
linearize v(pin_p) v(pin_n) v(vcco) i(vcco)

* ------------------------------------------------------------------------------
* Five periods after the start-up transient
* ------------------------------------------------------------------------------
let tstart = 1.5e-9
let cycles = 5
let tstop = tstart + cycles * 333.33e-12
let window = (time ge tstart) * (time lt tstop)
let dt = time[1] - time[0]
let vdiff = v(pin_p) - v(pin_n)

let vhigh = vecmax(vdiff * window - 10 * (1 - window))
let vlow = vecmin(vdiff * window + 10 * (1 - window))
let swing_mv = 1000 * (vhigh - vlow) / 2

* 20-80 rise time from the samples between the two levels on rising slopes
let level20 = vlow + 0.2 * (vhigh - vlow)
let level80 = vlow + 0.8 * (vhigh - vlow)
let rising = window * (vdiff gt level20) * (vdiff lt level80) * (deriv(vdiff) gt 0)
let rise_ps = 1e12 * mean(rising) * length(rising) * dt / cycles

let power_mw = 1000 * mean(-v(vcco) * i(vcco) * window) / mean(window)

echo outbuf_swing_mv = $&swing_mv
echo outbuf_rise_ps = $&rise_ps
echo outbuf_power_mw = $&power_mw
quit
.endc
.end
