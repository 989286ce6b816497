dcdl bench: delay at every code and edge count across code changes
* ==============================================================================
* dcdl.sp                  Delay line sweep and code-change bench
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

* injection pair of the ring, a stand-in until the ring exists
xinp vcc_inj inj_p tail_inj vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xinn vcc_inj inj_n tail_inj vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xrt  tail_inj vss vss rppd w=1u l=4u
vinj vcc_inj 0 {vdd}

* ------------------------------------------------------------------------------
* Code stimulus
* ------------------------------------------------------------------------------
* A code written in cycle n, 5.5 ns after its start, is loaded at the end of
* the line in cycle n+1 and delays the edge of cycle n+2.
*   cycles  0 to 63   fine 0 to 63 at coarse 0
*   cycles 64 to 95   coarse 0 to 31 at fine 0
*   cycles 96 to 103  coarse 01111 / fine 011111 and 10000 / 100000 in turn
vc0 c0_src 0 pwl(0 0 525.5n 0 525.6n {vdd} 533.5n {vdd} 533.6n 0 541.5n 0 541.6n {vdd} 549.5n {vdd} 549.6n 0
+ 557.5n 0 557.6n {vdd} 565.5n {vdd} 565.6n 0 573.5n 0 573.6n {vdd} 581.5n {vdd} 581.6n 0 589.5n 0 589.6n {vdd}
+ 597.5n {vdd} 597.6n 0 605.5n 0 605.6n {vdd} 613.5n {vdd} 613.6n 0 621.5n 0 621.6n {vdd} 629.5n {vdd} 629.6n 0
+ 637.5n 0 637.6n {vdd} 645.5n {vdd} 645.6n 0 653.5n 0 653.6n {vdd} 661.5n {vdd} 661.6n 0 669.5n 0 669.6n {vdd}
+ 677.5n {vdd} 677.6n 0 685.5n 0 685.6n {vdd} 693.5n {vdd} 693.6n 0 701.5n 0 701.6n {vdd} 709.5n {vdd} 709.6n 0
+ 717.5n 0 717.6n {vdd} 725.5n {vdd} 725.6n 0 733.5n 0 733.6n {vdd} 741.5n {vdd} 741.6n 0 749.5n 0 749.6n {vdd}
+ 757.5n {vdd} 757.6n 0 765.5n 0 765.6n {vdd} 781.5n {vdd} 781.6n 0 789.5n 0 789.6n {vdd} 797.5n {vdd} 797.6n 0
+ 805.5n 0 805.6n {vdd} 813.5n {vdd} 813.6n 0 821.5n 0 821.6n {vdd} 829.5n {vdd} 829.6n 0)
vc1 c1_src 0 pwl(0 0 533.5n 0 533.6n {vdd} 549.5n {vdd} 549.6n 0 565.5n 0 565.6n {vdd} 581.5n {vdd} 581.6n 0
+ 597.5n 0 597.6n {vdd} 613.5n {vdd} 613.6n 0 629.5n 0 629.6n {vdd} 645.5n {vdd} 645.6n 0 661.5n 0 661.6n {vdd}
+ 677.5n {vdd} 677.6n 0 693.5n 0 693.6n {vdd} 709.5n {vdd} 709.6n 0 725.5n 0 725.6n {vdd} 741.5n {vdd} 741.6n 0
+ 757.5n 0 757.6n {vdd} 781.5n {vdd} 781.6n 0 789.5n 0 789.6n {vdd} 797.5n {vdd} 797.6n 0 805.5n 0 805.6n {vdd}
+ 813.5n {vdd} 813.6n 0 821.5n 0 821.6n {vdd} 829.5n {vdd} 829.6n 0)
vc2 c2_src 0 pwl(0 0 549.5n 0 549.6n {vdd} 581.5n {vdd} 581.6n 0 613.5n 0 613.6n {vdd} 645.5n {vdd} 645.6n 0
+ 677.5n 0 677.6n {vdd} 709.5n {vdd} 709.6n 0 741.5n 0 741.6n {vdd} 781.5n {vdd} 781.6n 0 789.5n 0 789.6n {vdd}
+ 797.5n {vdd} 797.6n 0 805.5n 0 805.6n {vdd} 813.5n {vdd} 813.6n 0 821.5n 0 821.6n {vdd} 829.5n {vdd} 829.6n 0)
vc3 c3_src 0 pwl(0 0 581.5n 0 581.6n {vdd} 645.5n {vdd} 645.6n 0 709.5n 0 709.6n {vdd} 781.5n {vdd} 781.6n 0
+ 789.5n 0 789.6n {vdd} 797.5n {vdd} 797.6n 0 805.5n 0 805.6n {vdd} 813.5n {vdd} 813.6n 0 821.5n 0 821.6n {vdd}
+ 829.5n {vdd} 829.6n 0)
vc4 c4_src 0 pwl(0 0 645.5n 0 645.6n {vdd} 773.5n {vdd} 773.6n 0 781.5n 0 781.6n {vdd} 789.5n {vdd} 789.6n 0
+ 797.5n 0 797.6n {vdd} 805.5n {vdd} 805.6n 0 813.5n 0 813.6n {vdd} 821.5n {vdd} 821.6n 0 829.5n 0 829.6n {vdd})
vf0 f0_src 0 pwl(0 0 13.5n 0 13.6n {vdd} 21.5n {vdd} 21.6n 0 29.5n 0 29.6n {vdd} 37.5n {vdd} 37.6n 0 45.5n 0
+ 45.6n {vdd} 53.5n {vdd} 53.6n 0 61.5n 0 61.6n {vdd} 69.5n {vdd} 69.6n 0 77.5n 0 77.6n {vdd} 85.5n {vdd} 85.6n 0
+ 93.5n 0 93.6n {vdd} 101.5n {vdd} 101.6n 0 109.5n 0 109.6n {vdd} 117.5n {vdd} 117.6n 0 125.5n 0 125.6n {vdd}
+ 133.5n {vdd} 133.6n 0 141.5n 0 141.6n {vdd} 149.5n {vdd} 149.6n 0 157.5n 0 157.6n {vdd} 165.5n {vdd} 165.6n 0
+ 173.5n 0 173.6n {vdd} 181.5n {vdd} 181.6n 0 189.5n 0 189.6n {vdd} 197.5n {vdd} 197.6n 0 205.5n 0 205.6n {vdd}
+ 213.5n {vdd} 213.6n 0 221.5n 0 221.6n {vdd} 229.5n {vdd} 229.6n 0 237.5n 0 237.6n {vdd} 245.5n {vdd} 245.6n 0
+ 253.5n 0 253.6n {vdd} 261.5n {vdd} 261.6n 0 269.5n 0 269.6n {vdd} 277.5n {vdd} 277.6n 0 285.5n 0 285.6n {vdd}
+ 293.5n {vdd} 293.6n 0 301.5n 0 301.6n {vdd} 309.5n {vdd} 309.6n 0 317.5n 0 317.6n {vdd} 325.5n {vdd} 325.6n 0
+ 333.5n 0 333.6n {vdd} 341.5n {vdd} 341.6n 0 349.5n 0 349.6n {vdd} 357.5n {vdd} 357.6n 0 365.5n 0 365.6n {vdd}
+ 373.5n {vdd} 373.6n 0 381.5n 0 381.6n {vdd} 389.5n {vdd} 389.6n 0 397.5n 0 397.6n {vdd} 405.5n {vdd} 405.6n 0
+ 413.5n 0 413.6n {vdd} 421.5n {vdd} 421.6n 0 429.5n 0 429.6n {vdd} 437.5n {vdd} 437.6n 0 445.5n 0 445.6n {vdd}
+ 453.5n {vdd} 453.6n 0 461.5n 0 461.6n {vdd} 469.5n {vdd} 469.6n 0 477.5n 0 477.6n {vdd} 485.5n {vdd} 485.6n 0
+ 493.5n 0 493.6n {vdd} 501.5n {vdd} 501.6n 0 509.5n 0 509.6n {vdd} 517.5n {vdd} 517.6n 0 773.5n 0 773.6n {vdd}
+ 781.5n {vdd} 781.6n 0 789.5n 0 789.6n {vdd} 797.5n {vdd} 797.6n 0 805.5n 0 805.6n {vdd} 813.5n {vdd} 813.6n 0
+ 821.5n 0 821.6n {vdd} 829.5n {vdd} 829.6n 0)
vf1 f1_src 0 pwl(0 0 21.5n 0 21.6n {vdd} 37.5n {vdd} 37.6n 0 53.5n 0 53.6n {vdd} 69.5n {vdd} 69.6n 0 85.5n 0
+ 85.6n {vdd} 101.5n {vdd} 101.6n 0 117.5n 0 117.6n {vdd} 133.5n {vdd} 133.6n 0 149.5n 0 149.6n {vdd} 165.5n {vdd}
+ 165.6n 0 181.5n 0 181.6n {vdd} 197.5n {vdd} 197.6n 0 213.5n 0 213.6n {vdd} 229.5n {vdd} 229.6n 0 245.5n 0
+ 245.6n {vdd} 261.5n {vdd} 261.6n 0 277.5n 0 277.6n {vdd} 293.5n {vdd} 293.6n 0 309.5n 0 309.6n {vdd} 325.5n {vdd}
+ 325.6n 0 341.5n 0 341.6n {vdd} 357.5n {vdd} 357.6n 0 373.5n 0 373.6n {vdd} 389.5n {vdd} 389.6n 0 405.5n 0
+ 405.6n {vdd} 421.5n {vdd} 421.6n 0 437.5n 0 437.6n {vdd} 453.5n {vdd} 453.6n 0 469.5n 0 469.6n {vdd} 485.5n {vdd}
+ 485.6n 0 501.5n 0 501.6n {vdd} 517.5n {vdd} 517.6n 0 773.5n 0 773.6n {vdd} 781.5n {vdd} 781.6n 0 789.5n 0
+ 789.6n {vdd} 797.5n {vdd} 797.6n 0 805.5n 0 805.6n {vdd} 813.5n {vdd} 813.6n 0 821.5n 0 821.6n {vdd} 829.5n {vdd}
+ 829.6n 0)
vf2 f2_src 0 pwl(0 0 37.5n 0 37.6n {vdd} 69.5n {vdd} 69.6n 0 101.5n 0 101.6n {vdd} 133.5n {vdd} 133.6n 0
+ 165.5n 0 165.6n {vdd} 197.5n {vdd} 197.6n 0 229.5n 0 229.6n {vdd} 261.5n {vdd} 261.6n 0 293.5n 0 293.6n {vdd}
+ 325.5n {vdd} 325.6n 0 357.5n 0 357.6n {vdd} 389.5n {vdd} 389.6n 0 421.5n 0 421.6n {vdd} 453.5n {vdd} 453.6n 0
+ 485.5n 0 485.6n {vdd} 517.5n {vdd} 517.6n 0 773.5n 0 773.6n {vdd} 781.5n {vdd} 781.6n 0 789.5n 0 789.6n {vdd}
+ 797.5n {vdd} 797.6n 0 805.5n 0 805.6n {vdd} 813.5n {vdd} 813.6n 0 821.5n 0 821.6n {vdd} 829.5n {vdd} 829.6n 0)
vf3 f3_src 0 pwl(0 0 69.5n 0 69.6n {vdd} 133.5n {vdd} 133.6n 0 197.5n 0 197.6n {vdd} 261.5n {vdd} 261.6n 0
+ 325.5n 0 325.6n {vdd} 389.5n {vdd} 389.6n 0 453.5n 0 453.6n {vdd} 517.5n {vdd} 517.6n 0 773.5n 0 773.6n {vdd}
+ 781.5n {vdd} 781.6n 0 789.5n 0 789.6n {vdd} 797.5n {vdd} 797.6n 0 805.5n 0 805.6n {vdd} 813.5n {vdd} 813.6n 0
+ 821.5n 0 821.6n {vdd} 829.5n {vdd} 829.6n 0)
vf4 f4_src 0 pwl(0 0 133.5n 0 133.6n {vdd} 261.5n {vdd} 261.6n 0 389.5n 0 389.6n {vdd} 517.5n {vdd} 517.6n 0
+ 773.5n 0 773.6n {vdd} 781.5n {vdd} 781.6n 0 789.5n 0 789.6n {vdd} 797.5n {vdd} 797.6n 0 805.5n 0 805.6n {vdd}
+ 813.5n {vdd} 813.6n 0 821.5n 0 821.6n {vdd} 829.5n {vdd} 829.6n 0)
vf5 f5_src 0 pwl(0 0 261.5n 0 261.6n {vdd} 517.5n {vdd} 517.6n 0 781.5n 0 781.6n {vdd} 789.5n {vdd} 789.6n 0
+ 797.5n 0 797.6n {vdd} 805.5n {vdd} 805.6n 0 813.5n 0 813.6n {vdd} 821.5n {vdd} 821.6n 0 829.5n 0 829.6n {vdd})

xbc0 c0 c0_src vdd vss sg13g2_buf_1
xbc1 c1 c1_src vdd vss sg13g2_buf_1
xbc2 c2 c2_src vdd vss sg13g2_buf_1
xbc3 c3 c3_src vdd vss sg13g2_buf_1
xbc4 c4 c4_src vdd vss sg13g2_buf_1
xbf0 f0 f0_src vdd vss sg13g2_buf_1
xbf1 f1 f1_src vdd vss sg13g2_buf_1
xbf2 f2 f2_src vdd vss sg13g2_buf_1
xbf3 f3 f3_src vdd vss sg13g2_buf_1
xbf4 f4 f4_src vdd vss sg13g2_buf_1
xbf5 f5 f5_src vdd vss sg13g2_buf_1

.option trtol=2

* ------------------------------------------------------------------------------
* Run and tables
* ------------------------------------------------------------------------------
.control
tran 10p 848n 0 0.5n
let vh = v(vdd)[0] / 2

* delay tables, the edge of cycle n is rise n+1
* The stages ahead of the bank driver do not see the fine code, so the fine
* table adds their mean delay over the sweep to the delay from the bank
* driver input (mbb) to the line output. This keeps the integration error of
* about 40 stages out of a 1 ps step.
let head = 0
let local = vector(64)
let i = 0
while i < 64
  let k = i + 3
  let a = -1
  let b = -1
  meas tran a trig v(ref_g) val=$&vh rise=$&k targ v(xdut.mbb) val=$&vh rise=$&k > /dev/null
  meas tran b trig v(xdut.mbb) val=$&vh rise=$&k targ v(dly) val=$&vh rise=$&k > /dev/null
  let head = head + a / 64
  let local[$&i] = b
  let i = i + 1
end
echo "# fine_code delay_ps" > dcdl_fine.txt
let i = 0
while i < 64
  let dps = (head + local[$&i]) * 1e12
  echo $&i $&dps >> dcdl_fine.txt
  let i = i + 1
end
echo "# coarse_code delay_ps" > dcdl_coarse.txt
let j = 0
while j < 32
  let k = j + 67
  let d = -1
  meas tran d trig v(ref_g) val=$&vh rise=$&k targ v(dly) val=$&vh rise=$&k > /dev/null
  let dps = d * 1e12
  echo $&j $&dps >> dcdl_coarse.txt
  let j = j + 1
end

* edge table, every crossing of the line input and output
echo "# signal edge time_ns" > dcdl_edges.txt
foreach sig ref_g dly
  let hi = v($sig) gt vh
  let n = length(hi)
  let step = hi[1,n-1] - hi[0,n-2]
  let nr = floor(mean(step gt 0) * length(step) + 0.5)
  let nf = floor(mean(step lt 0) * length(step) + 0.5)
  let k = 1
  while k <= nr
    meas tran t when v($sig)=$&vh rise=$&k > /dev/null
    let tns = t * 1e9
    echo $sig rise $&tns >> dcdl_edges.txt
    let k = k + 1
  end
  let k = 1
  while k <= nf
    meas tran t when v($sig)=$&vh fall=$&k > /dev/null
    let tns = t * 1e9
    echo $sig fall $&tns >> dcdl_edges.txt
    let k = k + 1
  end
end
quit
.endc
.end
