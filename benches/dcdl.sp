dcdl bench: delay at every code and edge count across code changes
* ==============================================================================
* dcdl.sp                  Delay line tables and code-change bench
* ==============================================================================
.include header.spice
.include stdcells.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vdl  vdd_dl 0 {vdd}
vss  vss 0 0
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
xref ref_d ref_src vdd vss sg13g2_buf_8
ven  inj_en 0 {vdd}

* ------------------------------------------------------------------------------
* Device under test between its own neighbours
* ------------------------------------------------------------------------------
xpg  ref_d inj_en ref_g dly inj_p inj_n vdd vss pulsegen
xdut ref_g dly c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 vdd_dl vss dcdl

* injection pair of the ring, a stand-in until the ring exists
xinp vcc_inj inj_p tail_inj vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xinn vcc_inj inj_n tail_inj vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xrt  tail_inj vss vss rppd w=1u l=4u
vinj vcc_inj 0 {vdd}

* ------------------------------------------------------------------------------
* Code stimulus
* ------------------------------------------------------------------------------
* A code written in cycle n, 5.5 ns after its start, is loaded at the end of
* the line in cycle n+1 and delays the edge of cycle n+2, which is rise n+3
* of the line input. The falling edge is then still inside the line, the
* worst instant for a code change.
*   rise    3   4   5   6   7      8      9      10     11
*   coarse  0   1   2   3   01111  10000  01111  11111  00000
*   fine    0   0   0   0   011111 100000 011111 111111 000000
vc0 c0_src 0 pwl(0 0 13.5n 0 13.6n {vdd} 21.5n {vdd} 21.6n 0 29.5n 0 29.6n {vdd} 45.5n {vdd} 45.6n 0
+ 53.5n 0 53.6n {vdd} 69.5n {vdd} 69.6n 0)
vc1 c1_src 0 pwl(0 0 21.5n 0 21.6n {vdd} 45.5n {vdd} 45.6n 0 53.5n 0 53.6n {vdd} 69.5n {vdd} 69.6n 0)
vc2 c2_src 0 pwl(0 0 37.5n 0 37.6n {vdd} 45.5n {vdd} 45.6n 0 53.5n 0 53.6n {vdd} 69.5n {vdd} 69.6n 0)
vc4 c4_src 0 pwl(0 0 45.5n 0 45.6n {vdd} 53.5n {vdd} 53.6n 0 61.5n 0 61.6n {vdd} 69.5n {vdd} 69.6n 0)

xbc0 c0 c0_src vdd vss sg13g2_buf_1
xbc1 c1 c1_src vdd vss sg13g2_buf_1
xbc2 c2 c2_src vdd vss sg13g2_buf_1
xbc3 c3 c2_src vdd vss sg13g2_buf_1
xbc4 c4 c4_src vdd vss sg13g2_buf_1
xbf0 f0 c2_src vdd vss sg13g2_buf_1
xbf1 f1 c2_src vdd vss sg13g2_buf_1
xbf2 f2 c2_src vdd vss sg13g2_buf_1
xbf3 f3 c2_src vdd vss sg13g2_buf_1
xbf4 f4 c2_src vdd vss sg13g2_buf_1
xbf5 f5 c4_src vdd vss sg13g2_buf_1

.option klu trtol=2

* ------------------------------------------------------------------------------
* Run, coarse table and edge table
* ------------------------------------------------------------------------------
* The chains need trtol=2. With the default of 7 the line delay comes out 44
* ps long at coarse code 0 and 240 ps long at code 30 (schematic at tt).
* With trtol=2 the delays and the largest coarse step still come out long,
* by the amounts below, against a run held to a 5 ps step (schematic). That
* run takes 3.5 times the CPU time of this one at tt.
*   corner   code 0   code 31   largest step
*   tt       4.3 ps   27 ps     3.1 ps
*   ss       6.3 ps   42 ps     4.6 ps
*   ff       2.9 ps   22 ps     5.0 ps
*
* Code c reads tap c through the same clocked inverter, group node and pass
* gate depth as code c mod 4, and two codes with the same low bits load the
* chains alike. Code c therefore delays the edge by the line delay at code
* c mod 4, less the time to tap c mod 4, plus the time to tap c, all read on
* the edge of code c mod 4. The check rows measure the line at other codes.
* The run ends before rise 12, so every input period it holds is complete.
.control
tran 10p 89n 0 0.5n
let vh = v(vdd)[0] / 2

* line supply over eight reference periods
meas tran iline avg i(vdl) from=17n to=81n > /dev/null
let iua = -iline * 1e6
echo "dcdl_supply_ua = $&iua"

echo "# coarse_code delay_ps" > dcdl_coarse.txt
let c = 0
while c < 32
  let low = c - 4 * floor(c / 4)
  let k = low + 3
  let d = -1
  let tbase = -1
  let ttap = -1
  meas tran d trig v(ref_g) val=$&vh rise=$&k targ v(dly) val=$&vh rise=$&k > /dev/null
  if c - 2 * floor(c / 2) eq 0
    meas tran tbase trig v(ref_g) val=$&vh rise=$&k targ v(xdut.p$&low) val=$&vh rise=$&k > /dev/null
    meas tran ttap trig v(ref_g) val=$&vh rise=$&k targ v(xdut.p$&c) val=$&vh rise=$&k > /dev/null
  else
    meas tran tbase trig v(ref_g) val=$&vh rise=$&k targ v(xdut.n$&low) val=$&vh rise=$&k > /dev/null
    meas tran ttap trig v(ref_g) val=$&vh rise=$&k targ v(xdut.n$&c) val=$&vh rise=$&k > /dev/null
  end
  let dps = (d - tbase + ttap) * 1e12
  if d le 0 or tbase le 0 or ttap le 0
    let dps = -1
  end
  echo $&c $&dps >> dcdl_coarse.txt
  if c eq 0
    set head = $&dps
  end
  let c = c + 1
end

* line delay at the code changes, checked against the tables
echo "# coarse_code fine_code delay_ps" > dcdl_check.txt
compose checkcoarse values 15 16 15 31 0
compose checkfine values 31 32 31 63 0
let m = 0
while m < 5
  let k = m + 7
  let d = -1
  meas tran d trig v(ref_g) val=$&vh rise=$&k targ v(dly) val=$&vh rise=$&k > /dev/null
  let dps = d * 1e12
  if d le 0
    let dps = -1
  end
  let cc = checkcoarse[$&m]
  let cf = checkfine[$&m]
  echo $&cc $&cf $&dps >> dcdl_check.txt
  let m = m + 1
end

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

* ------------------------------------------------------------------------------
* Fine stage alone, every fine code
* ------------------------------------------------------------------------------
* The fine code only loads the fine node, so its table is the line delay at
* code 0 plus the change of the fine stage delay, swept here on the stage
* with the restoring inverter of the tap select in front, the pulse
* generator behind and the register output inverters on the code. A second
* circuit without the chains costs a small part of a line cycle per code.
* The code counts up once a 1.4 ns cycle, 0.6 ns after the input rises and
* while the fine node is low, and code f delays rise f+3. A 0.8 ns cycle
* changes the code before the loaded fine node has fallen at ss. The time step is
* held to 5 ps, because the step control alone puts a crossing up to 1.4 ps
* off. A 2 ps step moves no entry by more than 0.06 ps (schematic at tt).
circbyline dcdl fine stage
circbyline .include header.spice
circbyline .include stdcells.spice
circbyline .include cells.spice
circbyline vdd vdd 0 {vdd}
circbyline vss vss 0 0
circbyline vin in_src 0 pulse({vdd} 0 0.25n 50p 50p 0.65n 1.4n)
circbyline xin in in_src vdd vss sg13g2_buf_1
circbyline xrs stage_in in vdd vss dcdl_inv wn=0.5u wp=1u
circbyline xfs dly stage_in fon0 fon1 fon2 fon3 fon4 fon5 vdd vss dcdl_fine_stage
circbyline xpg vss vdd ref_g dly inj_p inj_n vdd vss pulsegen
circbyline xinp vdd inj_p tail_inj vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
circbyline xinn vdd inj_n tail_inj vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
circbyline xrt tail_inj vss vss rppd w=1u l=4u
circbyline vs0 s0_src 0 pulse({vdd} 0  3.65n 0.1n 0.1n  1.3n  2.8n)
circbyline vs1 s1_src 0 pulse({vdd} 0  5.05n 0.1n 0.1n  2.7n  5.6n)
circbyline vs2 s2_src 0 pulse({vdd} 0  7.85n 0.1n 0.1n  5.5n 11.2n)
circbyline vs3 s3_src 0 pulse({vdd} 0 13.45n 0.1n 0.1n 11.1n 22.4n)
circbyline vs4 s4_src 0 pulse({vdd} 0 24.65n 0.1n 0.1n 22.3n 44.8n)
circbyline vs5 s5_src 0 pulse({vdd} 0 47.05n 0.1n 0.1n 44.7n 89.6n)
circbyline xbs0 fon0 s0_src vdd vss dcdl_inv wn=0.5u wp=1u
circbyline xbs1 fon1 s1_src vdd vss dcdl_inv wn=0.5u wp=1u
circbyline xbs2 fon2 s2_src vdd vss dcdl_inv wn=0.5u wp=1u
circbyline xbs3 fon3 s3_src vdd vss dcdl_inv wn=0.5u wp=1u
circbyline xbs4 fon4 s4_src vdd vss dcdl_inv wn=0.5u wp=1u
circbyline xbs5 fon5 s5_src vdd vss dcdl_inv wn=0.5u wp=1u
circbyline .option klu
circbyline .end
tran 1p 92n 0 5p
let vh = v(vdd)[0] / 2

echo "# fine_code delay_ps" > dcdl_fine.txt
let i = 0
let base = 0
while i < 64
  let k = i + 3
  let d = -1
  meas tran d trig v(stage_in) val=$&vh rise=$&k targ v(dly) val=$&vh rise=$&k > /dev/null
  if i eq 0
    let base = d
  end
  let dps = $head + (d - base) * 1e12
  if d le 0
    let dps = -1
  end
  echo $&i $&dps >> dcdl_fine.txt
  let i = i + 1
end
quit
.endc
.end
