pulsegen bench: injection pulse width and gating at bad moments
* ==============================================================================
* pulsegen.sp              Pulse generator width and gating bench
* ==============================================================================
.include header.spice
.include stdcells.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vpg  vddp 0 {vdd}
vcc  vcc  0 {vcc}
vss  vss  0 0

* ------------------------------------------------------------------------------
* Reference through the reference buffer
* ------------------------------------------------------------------------------
vsrc src 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
xrs  src ref_in vss rppd w=4u l=0.5u
xpad ref_in vss cap_cmim w=18.26u l=18.26u
xbuf ref_in ref_d clk_logic vdd vss refbuf
xclk clk_root clk_logic vdd vss sg13g2_inv_4

* TDC clock, the other load on ref_d, with its inputs held
xtdc ref_d vss vdd tdc_out vdd vss tdc

* ------------------------------------------------------------------------------
* inj_en from the logic
* ------------------------------------------------------------------------------
* ref_d rises at 1.28 ns + 8 ns n and falls 4 ns later at tt, and the
* buffer adds about 70 ps. inj_en starts high, and every change lands where a
* plain AND gate would cut a pulse:
*   cycle 1   off, 20 ps after ref_d rises
*   cycle 2   on,  30 ps before ref_d rises
*   cycle 3   off, at the ref_d rising edge
*   cycle 4   on,  at the ref_d rising edge
*   cycle 5   off, 100 ps before ref_d falls
*   cycle 6   on,  20 ps after ref_d rises
*   cycle 7   off, at the ref_d falling edge
*   cycle 8   on,  5 ps before ref_d rises
vinj inj_src 0 pwl(0 {vdd}
+ 9.233n {vdd} 9.283n 0
+ 17.183n 0 17.233n {vdd}
+ 25.213n {vdd} 25.263n 0
+ 33.213n 0 33.263n {vdd}
+ 45.113n {vdd} 45.163n 0
+ 49.233n 0 49.283n {vdd}
+ 61.213n {vdd} 61.263n 0
+ 65.138n 0 65.188n {vdd})
xinj inj_en inj_src vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test and its neighbours
* ------------------------------------------------------------------------------
xdut ref_d inj_en ref_g dly inj_p inj_n vddp vss pulsegen

* Delay line input stage and its last mux and fine stage at code 32, which
* drive dly as in the IP. A kit delay cell stands in for the chain between.
xdli  line_in ref_g vdd vss dcdl_inv wn=1u wp=2u                $ as the delay line input
xdlb  line_d  line_in vdd vss sg13g2_dlygate4sd1_1
xdlr  line_r  line_d vdd vss dcdl_inv wn=1.5u wp=3u             $ as a chain stage
xdlm  line_m  line_r vss vss vdd vss sg13g2_mux2_1
xdlf  dly line_m vss vss vss vss vss vdd vdd vss dcdl_fine_stage

* ring injection pair with its tail, drains on vcc
xinp  vcc inj_p tail_inj vss sg13_hv_nmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.7u ps=24.7u   $ as the ring pair
xinn  vcc inj_n tail_inj vss sg13_hv_nmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.7u ps=24.7u   $ as the ring pair
xrt   tail_inj vss vss rppd w=1u l=1.8u                                                      $ as the ring tail

* ------------------------------------------------------------------------------
* Run, figures and the pulse table
* ------------------------------------------------------------------------------
.option trtol=1
.control
tran 2p 80n 0 20p
let vh = v(vdd)[0] / 2

* first pulse, cycle 0, before any change of inj_en
meas tran t_ref  when v(ref_d)=$&vh rise=1 > /dev/null
meas tran t_gate when v(ref_g)=$&vh rise=1 > /dev/null
meas tran t_dly  when v(dly)=$&vh rise=1 > /dev/null
meas tran t_p    when v(inj_p)=$&vh rise=1 > /dev/null
meas tran t_n    when v(inj_n)=$&vh fall=1 > /dev/null
meas tran i_pg   avg i(vpg) from=0 to=8n > /dev/null
let gate  = (t_gate - t_ref) * 1e12
let delay = (t_p - t_dly) * 1e12
let skew  = (t_n - t_p) * 1e12
let power = -i_pg * v(vdd)[0] * 1e6
echo pulse_gate_ps = $&gate
echo pulse_delay_ps = $&delay
echo pulse_skew_ps = $&skew
echo pulse_power_uw = $&power

echo "# signal edge time_ns" > pulse_edges.txt
foreach sig inj_p inj_n
  let hi = v($sig) gt vh
  let n = length(hi)
  let step = hi[1,n-1] - hi[0,n-2]
  let nr = floor(mean(step gt 0) * length(step) + 0.5)
  let nf = floor(mean(step lt 0) * length(step) + 0.5)
  let k = 1
  while k <= nr
    meas tran t when v($sig)=$&vh rise=$&k > /dev/null
    let tns = t * 1e9
    echo $sig rise $&tns >> pulse_edges.txt
    let k = k + 1
  end
  let k = 1
  while k <= nf
    meas tran t when v($sig)=$&vh fall=$&k > /dev/null
    let tns = t * 1e9
    echo $sig fall $&tns >> pulse_edges.txt
    let k = k + 1
  end
end
quit
.endc
.end
