* ==============================================================================
* tspc.sp          TSPC counter dividing by 4, 5 or 6
* ==============================================================================

* ------------------------------------------------------------------------------
* Flip-flop with buffered output
* ------------------------------------------------------------------------------
* Clocked transistors sit next to the rails in the second and third stages so
* that the internal nodes are precharged and the output does not share charge
* at the rising clock edge.
.subckt tspc_ff d clk q vdd vss
XMp1  a   d   vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ stacked pair, twice the nmos
XMp2  x   clk a   vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMn1  x   d   vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u  $ drives one gate
XMp3  y   clk vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ precharge within half a 1.6 GHz cycle
XMn2  y   x   b   vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ fast fall of y keeps the output glitch small
XMn3  b   clk vss vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMp4  qb  y   vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.7u ps=3.7u  $ balances the stacked pull-down
XMn4  qb  y   c   vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u  $ weak, loses the race against y
XMn5  c   clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u
XMp6  q   qb  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.7u ps=3.7u  $ fan-out of three gates and a flop clock
XMn6  q   qb  vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p  as=0.2p  pd=1.9u ps=1.9u
Cwq   q   vss {cw_tspc_state}
.ends tspc_ff

.subckt tspc clk m0 m1 div divb vdd vss

* ------------------------------------------------------------------------------
* Shift register
* ------------------------------------------------------------------------------
XF1   d1  clk q1  vdd vss  tspc_ff
XF2   q1  clk q2  vdd vss  tspc_ff
XF3   q2  clk q3  vdd vss  tspc_ff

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
XMnx1 x   m1r nx  vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMnx2 nx  q1  vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u

XMpa1 pa  q2  vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u  $ aoi22, two pmos in series
XMpa2 pa  x   vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMpa3 d1  q3  pa  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMpa4 d1  e3  pa  vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMna1 d1  q2  na1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ two nmos in series
XMna2 na1 x   vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMna3 d1  q3  na2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMna4 na2 e3  vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u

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
