dcdl preset bench: line delay at every fourth coarse code
* ==============================================================================
* dcdl_preset.sp           Sparse coarse delays for the loop presets
* ==============================================================================
.include header.spice
.include stdcells.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vss  vss 0 0
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
xref ref_d ref_src vdd vss sg13g2_buf_8
ven  inj_en 0 {vdd}

* ------------------------------------------------------------------------------
* Device under test between its own neighbours
* ------------------------------------------------------------------------------
xpg  ref_d inj_en ref_g dly inj_p inj_n vdd vss pulsegen
xdut ref_g dly c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 vdd vss dcdl
xinp vcc_inj inj_p tail_inj vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn vcc_inj inj_n tail_inj vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrt  tail_inj vss vss rppd w=1u l=4u
vinj vcc_inj 0 {vdd}

* ------------------------------------------------------------------------------
* Code stimulus
* ------------------------------------------------------------------------------
* Coarse codes 0 4 8 12 16 20 24 28 31 at fine code 32, one cycle each. Code
* m is written 5.5 ns into cycle m, loaded at the end of the line in cycle
* m+1 and delays the rising edge of cycle m+2, which is rise m+3 of the line
* input.
vc0 c0_src 0 pwl(0 0 69.5n 0 69.6n {vdd})
vc1 c1_src 0 pwl(0 0 69.5n 0 69.6n {vdd})
vc2 c2_src 0 pwl(0 0 13.5n 0 13.6n {vdd} 21.5n {vdd} 21.6n 0 29.5n 0 29.6n {vdd} 37.5n {vdd} 37.6n 0 45.5n 0
+ 45.6n {vdd} 53.5n {vdd} 53.6n 0 61.5n 0 61.6n {vdd})
vc3 c3_src 0 pwl(0 0 21.5n 0 21.6n {vdd} 37.5n {vdd} 37.6n 0 53.5n 0 53.6n {vdd})
vc4 c4_src 0 pwl(0 0 37.5n 0 37.6n {vdd})
vf5 f5_src 0 {vdd}
vf  f_src  0 0

xbc0 c0 c0_src vdd vss sg13g2_buf_1
xbc1 c1 c1_src vdd vss sg13g2_buf_1
xbc2 c2 c2_src vdd vss sg13g2_buf_1
xbc3 c3 c3_src vdd vss sg13g2_buf_1
xbc4 c4 c4_src vdd vss sg13g2_buf_1
xbf0 f0 f_src  vdd vss sg13g2_buf_1
xbf1 f1 f_src  vdd vss sg13g2_buf_1
xbf2 f2 f_src  vdd vss sg13g2_buf_1
xbf3 f3 f_src  vdd vss sg13g2_buf_1
xbf4 f4 f_src  vdd vss sg13g2_buf_1
xbf5 f5 f5_src vdd vss sg13g2_buf_1

.option klu trtol=2

* ------------------------------------------------------------------------------
* Run and table
* ------------------------------------------------------------------------------
.control
tran 10p 88n 0 0.5n
let vh = v(vdd)[0] / 2
compose codes values 0 4 8 12 16 20 24 28 31
echo "# coarse_code delay_ps at fine code 32" > dcdl_preset.txt
let m = 0
while m < 9
  let k = m + 3
  let d = -1
  meas tran d trig v(ref_g) val=$&vh rise=$&k targ v(dly) val=$&vh rise=$&k > /dev/null
  let dps = d * 1e12
  let coarse = codes[$&m]
  echo "$&coarse $&dps" >> dcdl_preset.txt
  let m = m + 1
end
quit
.endc
.end
