* ==============================================================================
* tspc.sp          Counter dividing by 4, 5 or 6
* ==============================================================================

* ------------------------------------------------------------------------------
* Flip-flop
* ------------------------------------------------------------------------------
* Static edge-triggered flip-flop of four NAND gates (s1 to s4) and a set-reset
* output stage, with no node left floating for a clock phase. The block keeps
* the name tspc, which the netlists and benches use.
*
* At ff vdd is 1.26 V, so a node may move only about 50 mV past a rail before
* some device sees more than 1.32 V. The clock drives the top transistor of
* each clocked NMOS stack, so a falling clock never leaves a stack node at
* ground under an output at vdd. A stack node that would still be cut off at
* ground (n1, n2, n4) is held at vdd instead by a small PMOS on the gate of the
* transistor below it. The channel charge of that transistor drew these nodes
* 40 to 80 mV below ground at ff (divider chain start bench, schematic). The
* MIM capacitors on n2, n3 and n4 take the rest of that charge. Without them
* these nodes fell to -0.23 V at ff, which put 1.49 V across the transistor
* above (divider chain start bench, schematic).
*
* Pull-ups that only hold a node which is already high (xmp1b, xmp3c, xmp4a)
* are kept small, because their gate-drain charge carried the s2 and s3 edges
* into s1 and s4.
.subckt count_ff d clk q vdd vss

* input latch
* s4 drives the top transistor of the s1 gate and s2 the lower one. The
* s2-gated channel then stays at ground while s1 rises in the low clock
* phase, and no longer lifts s2 above vdd through its gate.
XMp1a s1  s4  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.9u ps=1.9u  $ slow s1 rise, which lifts s2 through xmp2b
XMp1b s1  s2  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u  $ holder only, lifts s1 less on the rising s2
XMn1a s1  s4  n1  vss sg13_lv_nmos w=0.4u  l=0.13u ad=0.14p as=0.14p pd=1.5u ps=1.5u  $ setup path only, small overlap from n1 into s4
XMn1b n1  s2  vss vss sg13_lv_nmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.9u ps=1.9u
XMp1c n1  s2  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.3u ps=1.3u  $ holds n1 at vdd while s2 is low
XMp4a s4  s3  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u  $ holder only, as xmp1b
XMp4b s4  d   vdd vdd sg13_lv_pmos w=1u    l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMn4a s4  s3  n5  vss sg13_lv_nmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.9u ps=1.9u  $ as the s1 gate
XMn4b n5  d   vss vss sg13_lv_nmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.9u ps=1.9u
XCs1  s1  vss               cap_cmim w=1.5u l=1.5u                                      $ 3.4 fF, slows the s1 edges that reach s2

* clocked set and reset gates
XMp2a s2  clk vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.9u ps=1.9u  $ restores s2 within the low phase, small clock load
XMp2b s2  s1  vdd vdd sg13_lv_pmos w=1u    l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ holds s2 against the rising clock
XMn2a s2  clk n2  vss sg13_lv_nmos w=1u    l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ set path, clock to q1 rise
XMn2b n2  s1  vss vss sg13_lv_nmos w=1u    l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMp2c n2  s1  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.3u ps=1.3u  $ holds n2 at vdd while s1 is low
XMp3a s3  clk vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ad=0.2p  as=0.2p  pd=1.9u ps=1.9u  $ as xmp2a
XMp3b s3  s2  vdd vdd sg13_lv_pmos w=1u    l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMp3c s3  s4  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.3u ps=1.3u  $ holder only, as xmp1b
XMn3a s3  clk n3  vss sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u  $ small, its channel drew s3 below ground on the falling clock
XMn3b n3  s2  n4  vss sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p as=0.51p pd=3.7u ps=3.7u
XMn3c n4  s4  vss vss sg13_lv_nmos w=1.5u  l=0.13u ad=0.51p as=0.51p pd=3.7u ps=3.7u
XMp3d n4  s4  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.3u ps=1.3u  $ holds n4 at vdd while s4 is low
XCn2  n2  vss               cap_cmim w=2u l=2u                                          $ 6 fF
XCn3  n3  vss               cap_cmim w=2u l=2u
XCn4  n4  vss               cap_cmim w=3u l=3u                                          $ 13.5 fF, holds n4 near vdd as s2 rises

* set-reset output stage
* s2 and s3 are never low together, so the set PMOS and the reset NMOS never
* conduct at once. A weak inverter pair holds q while both are high. This
* stage replaced a pair of cross-coupled NAND gates, whose upper NMOS lifted
* its own gate above vdd through its gate-source capacitance as the stack
* node under it rose with the falling output.
XMpr  r   s3  vdd vdd sg13_lv_pmos w=1u    l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ one gate and the r capacitor
XMnr  r   s3  vss vss sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u
XMps  q   s2  vdd vdd sg13_lv_pmos w=1.7u  l=0.13u ad=0.58p as=0.58p pd=4.1u ps=4.1u  $ sized for the clock-to-div delay of the counter before
XMnc  q   r   vss vss sg13_lv_nmos w=1u    l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ q1 fall sets the duty, not the delay
XMpb  qb  q   vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u  $ keeper sense
XMnb  qb  q   vss vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.3u ps=1.3u
XMpk  q   qb  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p  as=0.1p  pd=1.3u ps=1.3u  $ keeper, a sixth of the set PMOS
XMnk  q   qb  vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=1u   ps=1u
XCqb  qb  vss               cap_cmim w=2u l=2u                                          $ 6 fF, holds qb within the rails as q switches
XCr   r   vss               cap_cmim w=1.5u l=1.5u                                      $ 3.4 fF, the same for r, and delays q1 fall to keep the duty
Cwq   q   vss {cw_tspc_state}
.ends count_ff

.subckt tspc clk m0 m1 div divb vdd vss

* ------------------------------------------------------------------------------
* Shift register
* ------------------------------------------------------------------------------
XF1   d1  clk q1  vdd vss  count_ff
XF2   q1  clk q2  vdd vss  count_ff
XF3   q2  clk q3  vdd vss  count_ff

* ------------------------------------------------------------------------------
* Modulus register
* ------------------------------------------------------------------------------
* The modulus is loaded on the rising edge of q1 and first read two clock
* cycles later, so a new setting always starts with a whole output period.
XFm0  m0r m0rb q1 m0 vdd vdd vss  sg13g2_dfrbp_1
XFm1  m1r m1rb q1 m1 vdd vdd vss  sg13g2_dfrbp_1
XGe3  e3  m0rb m1rb vdd vss       sg13g2_nand2_1

* ------------------------------------------------------------------------------
* Feedback gate
* ------------------------------------------------------------------------------
* d1 = not (q2 and not (m1r and q1) or q3 and e3). The q1 term clears the
* state pair 010/101, which would otherwise lock the divide by 6 into a
* divide by 2.
XMpx1 x   m1r vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ nand2, equal rise and fall
XMpx2 x   q1  vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMnx1 x   q1  nx  vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ q1 on top, so nx sits at ground under the static m1r
XMnx2 nx  m1r vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u

XMpa1 pa  q2  vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u  $ aoi22, two pmos in series
XMpa2 pa  x   vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMpa3 d1  q3  pa  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMpa4 d1  e3  pa  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMna1 d1  q2  na1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ two nmos in series
XMna2 na1 x   vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMna3 d1  q3  na2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMna4 na2 e3  vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMpn1 na1 x   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u  $ holds na1 at vdd while x is low, as in the flip-flop

* stack node and output capacitors
* pa is cut off above vdd whenever q2, x, q3 and e3 are all high, and it keeps
* what the last rising gate pushed into it. With 6 fF it stood at 1.35 V for a
* whole output period while d1 was at ground (divider chain start bench, ff,
* schematic). These nodes move at the output rate, so the capacitors cost
* little power.
XCna1 na1 vss cap_cmim w=2u l=2u      $ 6 fF, as in the flip-flop
XCpa  pa  vss cap_cmim w=3.6u l=3.6u  $ 19.4 fF
XCd1  d1  vss cap_cmim w=3u l=3u      $ 13.5 fF, slows the d1 edges into the first flip-flop
XCx   x   vss cap_cmim w=2u l=2u      $ 6 fF, slows the x edges into pa and na1

* modulus node capacitors
* These nodes move only when a new modulus is loaded. Their capacitors slow
* the e3 edge, which lifted d1 and pa through xmpa4, and hold m0rb and m1rb
* against the edges of e3 and of the kit flip-flops.
XCe3  e3   vss cap_cmim w=2u l=2u     $ 6 fF
XCm0  m0rb vss cap_cmim w=2u l=2u
XCm1  m1rb vss cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* Output phase splitter
* ------------------------------------------------------------------------------
* The divb path uses a pass gate in place of the first inverter, so both
* outputs see about the same delay from q1. The keeper pair aligns the edges.
XMpo1 o1   q1   vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.7u ps=3.7u  $ fan-out of about 2
XMno1 o1   q1   vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.9u ps=1.9u
XMtn  q1   vdd  o2  vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.9u ps=1.9u  $ pass gate matched to the inverter
XMtp  q1   vss  o2  vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.7u ps=3.7u
XMpo2 div  o1   vdd vdd sg13_lv_pmos w=3u   l=0.13u ad=1p    as=1p    pd=6.7u ps=6.7u  $ 5 fF of TDC gate and the route
XMno2 div  o1   vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.1u ps=3.1u
XMpo3 divb o2   vdd vdd sg13_lv_pmos w=3u   l=0.13u ad=1p    as=1p    pd=6.7u ps=6.7u
XMno3 divb o2   vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.1u ps=3.1u
XMkp1 div  divb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u  $ one sixth of the driver
XMkn1 div  divb vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.07p as=0.07p pd=1.1u ps=1.1u
XMkp2 divb div  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u
XMkn2 divb div  vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.07p as=0.07p pd=1.1u ps=1.1u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwdiv   div   vss   {cw_div_out}
Cwdivb  divb  vss   {cw_div_out}

.ends tspc
