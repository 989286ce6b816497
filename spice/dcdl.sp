* ==============================================================================
* dcdl.sp                  Coarse-fine digitally controlled delay line
* ==============================================================================

* ------------------------------------------------------------------------------
* Leaf cells
* ------------------------------------------------------------------------------
.subckt dcdl_inv out in vdd vss wn=0.5u wp=1u l=0.13u
xmn out in vss vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}   $ size set by the load at the instance
xmp out in vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}   $ as xmn
.ends dcdl_inv

* gate load equal to one tap input
.subckt dcdl_dummy node vdd vss
xmn vss node vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.22p as=0.22p pd=1.96u ps=1.96u   $ as the tap NMOS
xmp vdd node vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as the tap PMOS
.ends dcdl_dummy

.subckt dcdl_nor2 out a b vdd vss wn=0.3u wp=0.6u
xna out  a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}   $ width set by the load at the instance
xnb out  b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}   $ as xna
xpa mid  a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}   $ two in series, so wider than xna
xpb out  b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}   $ as xpa
.ends dcdl_nor2

* Input a takes the load of one tap.
.subckt dcdl_nand2 out a b vdd vss
xpa out  a vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as the tap PMOS
xpb out  b vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as xpa
xna out  a mid vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.22p as=0.22p pd=1.96u ps=1.96u   $ as the tap NMOS
xnb mid  b vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.22p as=0.22p pd=1.96u ps=1.96u   $ as xna
.ends dcdl_nand2

* Clocked inverter with the tap on the rail side, so the tap sees the same
* gate load whether its select is on or off.
.subckt dcdl_tap out tap sel selb vdd vss
xmpt pt   tap  vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ the load of the kit mux data input it replaces, so the steps stay near 35 ps
xmps out  selb pt  vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as xmpt
xmns out  sel  nt  vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.22p as=0.22p pd=1.96u ps=1.96u   $ two in series pull the group node down
xmnt nt   tap  vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.22p as=0.22p pd=1.96u ps=1.96u   $ as xmns
.ends dcdl_tap

* Pass a while s is low, b while s is high.
.subckt dcdl_pass2 out a b s sb vdd vss
xna out sb a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ three in series, small junctions
xpa out s  a vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ 2x NMOS: equal edges
xnb out s  b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xna
xpb out sb b vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as xpa
.ends dcdl_pass2

* Static latch, open while en is high. The keeper is weak enough for the
* pass gate to overwrite it from a kit buffer at every corner.
.subckt dcdl_bit q qb d en enb vdd vss
xmn  s  en  d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u   $ overwrites the keeper from the code wire
xmp  s  enb d vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u   $ 2x NMOS: equal edges
xfw  qb s  vdd vss dcdl_inv wn=0.3u wp=0.6u                $ keeper and output inverter
xkp  s  qb vdd vss dcdl_inv wn=0.15u wp=0.15u l=0.5u       $ weak keeper
xq   q  qb vdd vss dcdl_inv wn=0.5u wp=1u                  $ up to 32 fine switch gates
.ends dcdl_bit

* One coarse step is one inverter. Two complementary chains run side by side
* and the tap select reads whichever one rises at that tap, so every tap
* rises with the input. The node that it does not read carries a dummy load.
.subckt dcdl_even pout nout pin nin vdd vss
xip pout pin vdd vss dcdl_inv wn=1.5u wp=3u               $ about 35 ps into the next stage, a tap input and the route at tt
xin nout nin vdd vss dcdl_inv wn=1.5u wp=3u               $ as xip
xdn nout vdd vss dcdl_dummy
cwp pout vss {cw_dcdl_tap}
cwn nout vss {cw_dcdl_tap}
.ends dcdl_even

.subckt dcdl_odd pout nout pin nin vdd vss
xip pout pin vdd vss dcdl_inv wn=1.5u wp=3u               $ as in dcdl_even
xin nout nin vdd vss dcdl_inv wn=1.5u wp=3u               $ as in dcdl_even
xdp pout vdd vss dcdl_dummy
cwp pout vss {cw_dcdl_tap}
cwn nout vss {cw_dcdl_tap}
.ends dcdl_odd

* The plate of an off unit floats, so the unit adds only its series
* parasitic. The line node is low whenever the code changes, and an off plate
* then sits at or a little below 0 V, so turning a unit on can only pull the
* low node further down and never makes an edge. Bit k sets units = 2^k. The
* multiplier is written on each device because ngspice does not scale a
* subcircuit with inner nodes by m.
.subckt dcdl_fine node on vss units=1
xc1  node plate cap_cmim w=1.22u l=1.22u m={units}                                                  $ about 2.4 fF with its edge, fine range 1.33 coarse steps at ff (delay-line bench, schematic)
xmsw plate on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u m={units}    $ 4 kOhm on, 10 ps with the MIM against a 100 ps edge
.ends dcdl_fine

* The fine stage is a subcircuit of its own, so that the delay-line bench can
* sweep the fine code on it without the chains.
.subckt dcdl_fine_stage out mux fon0 fon1 fon2 fon3 fon4 fon5 vdd vss
xb1  mb   mux  vdd vss dcdl_inv wn=1u wp=2u               $ light load on the restoring inverter
xb2  mbb  mb   vdd vss dcdl_inv wn=2u wp=4u               $ fan-out 5 into the bank driver
xfd  fine mbb  vdd vss dcdl_inv wn=4.8u wp=9.6u           $ sets the fine step, at most 1.19 ps at tt and 1.86 ps at ss (delay-line bench, schematic)
xfr  out  fine vdd vss dcdl_inv wn=1u wp=2u               $ pulse generator input and route
cwo  out vss {cw_dly}
cwf  fine vss {cw_dcdl_fine}

* Bit k is 2^k copies of one unit, so the bank is binary to the matching of
* the MIM units.
xf0  fine fon0 vss dcdl_fine units=1
xf1  fine fon1 vss dcdl_fine units=2
xf2  fine fon2 vss dcdl_fine units=4
xf3  fine fon3 vss dcdl_fine units=8
xf4  fine fon4 vss dcdl_fine units=16
xf5  fine fon5 vss dcdl_fine units=32
.ends dcdl_fine_stage

.subckt dcdl in out c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 vdd vss

* ------------------------------------------------------------------------------
* Input and phase splitter
* ------------------------------------------------------------------------------
xib  inb in  vdd vss dcdl_inv wn=1u wp=2u                 $ drives both chain heads, 8 fF on ref_g
xsp  p0  inb vdd vss dcdl_inv wn=1.5u wp=3u               $ same as a chain stage
* always-on pass gate, sized so that n0 falls as p0 rises
xmtn n0  vdd inb vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u   $ tuned so that the steps alternate by under 5 ps
xmtp n0  vss inb vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u   $ 2x NMOS: equal edges
xdn0 n0  vdd vss dcdl_dummy
cwp0 p0  vss {cw_dcdl_tap}
cwn0 n0  vss {cw_dcdl_tap}

* ------------------------------------------------------------------------------
* Coarse chains
* ------------------------------------------------------------------------------
xs1  p1  n1  p0  n0  vdd vss dcdl_odd
xs2  p2  n2  p1  n1  vdd vss dcdl_even
xs3  p3  n3  p2  n2  vdd vss dcdl_odd
xs4  p4  n4  p3  n3  vdd vss dcdl_even
xs5  p5  n5  p4  n4  vdd vss dcdl_odd
xs6  p6  n6  p5  n5  vdd vss dcdl_even
xs7  p7  n7  p6  n6  vdd vss dcdl_odd
xs8  p8  n8  p7  n7  vdd vss dcdl_even
xs9  p9  n9  p8  n8  vdd vss dcdl_odd
xs10 p10 n10 p9  n9  vdd vss dcdl_even
xs11 p11 n11 p10 n10 vdd vss dcdl_odd
xs12 p12 n12 p11 n11 vdd vss dcdl_even
xs13 p13 n13 p12 n12 vdd vss dcdl_odd
xs14 p14 n14 p13 n13 vdd vss dcdl_even
xs15 p15 n15 p14 n14 vdd vss dcdl_odd
xs16 p16 n16 p15 n15 vdd vss dcdl_even
xs17 p17 n17 p16 n16 vdd vss dcdl_odd
xs18 p18 n18 p17 n17 vdd vss dcdl_even
xs19 p19 n19 p18 n18 vdd vss dcdl_odd
xs20 p20 n20 p19 n19 vdd vss dcdl_even
xs21 p21 n21 p20 n20 vdd vss dcdl_odd
xs22 p22 n22 p21 n21 vdd vss dcdl_even
xs23 p23 n23 p22 n22 vdd vss dcdl_odd
xs24 p24 n24 p23 n23 vdd vss dcdl_even
xs25 p25 n25 p24 n24 vdd vss dcdl_odd
xs26 p26 n26 p25 n25 vdd vss dcdl_even
xs27 p27 n27 p26 n26 vdd vss dcdl_odd
xs28 p28 n28 p27 n27 vdd vss dcdl_even
xs29 p29 n29 p28 n28 vdd vss dcdl_odd
xs30 p30 n30 p29 n29 vdd vss dcdl_even
xs31 p31 n31 p30 n30 vdd vss dcdl_odd
xs32 p32 n32 p31 n31 vdd vss dcdl_even

* ------------------------------------------------------------------------------
* Tap select, 32 to 1
* ------------------------------------------------------------------------------
* Each tap drives only the gates of one clocked inverter, so its load does
* not depend on the code. Bits 0 and 1 pick one clocked inverter in each
* group of four and bits 2 to 4 steer the group nodes through a pass-gate
* tree. The code changes only while every tap is high, when every group node
* is low whichever inverter is on, so the tree output cannot move.
xd0  d0  cq1  cq0  vdd vss dcdl_nor2                      $ eight select NMOS and an inverter
xd1  d1  cq1  cqb0 vdd vss dcdl_nor2                      $ as xd0
xd2  d2  cqb1 cq0  vdd vss dcdl_nor2                      $ as xd0
xd3  d3  cqb1 cqb0 vdd vss dcdl_nor2                      $ as xd0
xdb0 db0 d0 vdd vss dcdl_inv wn=0.3u wp=0.6u              $ eight select PMOS
xdb1 db1 d1 vdd vss dcdl_inv wn=0.3u wp=0.6u              $ as xdb0
xdb2 db2 d2 vdd vss dcdl_inv wn=0.3u wp=0.6u              $ as xdb0
xdb3 db3 d3 vdd vss dcdl_inv wn=0.3u wp=0.6u              $ as xdb0

xt0  g0 p0  d0 db0 vdd vss dcdl_tap
xt1  g0 n1  d1 db1 vdd vss dcdl_tap
xt2  g0 p2  d2 db2 vdd vss dcdl_tap
xt3  g0 n3  d3 db3 vdd vss dcdl_tap
xt4  g1 p4  d0 db0 vdd vss dcdl_tap
xt5  g1 n5  d1 db1 vdd vss dcdl_tap
xt6  g1 p6  d2 db2 vdd vss dcdl_tap
xt7  g1 n7  d3 db3 vdd vss dcdl_tap
xt8  g2 p8  d0 db0 vdd vss dcdl_tap
xt9  g2 n9  d1 db1 vdd vss dcdl_tap
xt10 g2 p10 d2 db2 vdd vss dcdl_tap
xt11 g2 n11 d3 db3 vdd vss dcdl_tap
xt12 g3 p12 d0 db0 vdd vss dcdl_tap
xt13 g3 n13 d1 db1 vdd vss dcdl_tap
xt14 g3 p14 d2 db2 vdd vss dcdl_tap
xt15 g3 n15 d3 db3 vdd vss dcdl_tap
xt16 g4 p16 d0 db0 vdd vss dcdl_tap
xt17 g4 n17 d1 db1 vdd vss dcdl_tap
xt18 g4 p18 d2 db2 vdd vss dcdl_tap
xt19 g4 n19 d3 db3 vdd vss dcdl_tap
xt20 g5 p20 d0 db0 vdd vss dcdl_tap
xt21 g5 n21 d1 db1 vdd vss dcdl_tap
xt22 g5 p22 d2 db2 vdd vss dcdl_tap
xt23 g5 n23 d3 db3 vdd vss dcdl_tap
xt24 g6 p24 d0 db0 vdd vss dcdl_tap
xt25 g6 n25 d1 db1 vdd vss dcdl_tap
xt26 g6 p26 d2 db2 vdd vss dcdl_tap
xt27 g6 n27 d3 db3 vdd vss dcdl_tap
xt28 g7 p28 d0 db0 vdd vss dcdl_tap
xt29 g7 n29 d1 db1 vdd vss dcdl_tap
xt30 g7 p30 d2 db2 vdd vss dcdl_tap
xt31 g7 n31 d3 db3 vdd vss dcdl_tap

xa0  a0  g0 g1 cq2 cqb2 vdd vss dcdl_pass2
xa1  a1  g2 g3 cq2 cqb2 vdd vss dcdl_pass2
xa2  a2  g4 g5 cq2 cqb2 vdd vss dcdl_pass2
xa3  a3  g6 g7 cq2 cqb2 vdd vss dcdl_pass2
xb0  b0  a0 a1 cq3 cqb3 vdd vss dcdl_pass2
xb1  b1  a2 a3 cq3 cqb3 vdd vss dcdl_pass2
xc0  c   b0 b1 cq4 cqb4 vdd vss dcdl_pass2
xrs  mux c  vdd vss dcdl_inv wn=0.5u wp=1u                $ restores the tree output into the fine stage

* ------------------------------------------------------------------------------
* Fine stage
* ------------------------------------------------------------------------------
xfs  out  mux  fon0 fon1 fon2 fon3 fon4 fon5 vdd vss dcdl_fine_stage

* ------------------------------------------------------------------------------
* Code register
* ------------------------------------------------------------------------------
* Every bit is a static latch, open for a short window after the line output
* and the last tap are both high. The rising edge has then passed every tap
* and the fine node is low, so a new code moves no edge. The window is the
* hold time of the register, so it is kept short. At ss, code 31 and fine
* 63 it opens 3.05 ns after the input edge and closes at 3.56 ns, about 0.4
* ns before the logic changes the code half a reference period after the
* edge (delay-line bench, schematic).
xld  load  p32  out  vdd vss dcdl_nand2                      $ p32 carries one tap load
xw1  w1    load vdd vss dcdl_inv wn=0.15u wp=0.3u l=0.4u  $ long gates set the window, 0.51 ns at ss and 0.26 ns at ff (delay-line bench, schematic)
xw2  w2    w1   vdd vss dcdl_inv wn=0.15u wp=0.3u l=0.4u  $ as xw1
xw3  w3    w2   vdd vss dcdl_inv wn=0.15u wp=0.3u l=0.4u  $ as xw1
xwin win   load w3   vdd vss dcdl_nor2 wn=0.3u wp=1.2u    $ one inverter gate, so the window keeps its full swing
xenb enb   win  vdd vss dcdl_inv wn=0.5u wp=1u            $ eleven pass PMOS, the next inverter and the route
xen  en    enb  vdd vss dcdl_inv wn=0.5u wp=1u            $ eleven pass NMOS and the route
cwk  en  vss {cw_dcdl_clk}
cwkb enb vss {cw_dcdl_clk}

xrc0 cq0  cqb0  c0 en enb vdd vss dcdl_bit
xrc1 cq1  cqb1  c1 en enb vdd vss dcdl_bit
xrc2 cq2  cqb2  c2 en enb vdd vss dcdl_bit
xrc3 cq3  cqb3  c3 en enb vdd vss dcdl_bit
xrc4 cq4  cqb4  c4 en enb vdd vss dcdl_bit
xrf0 fon0 fonb0 f0 en enb vdd vss dcdl_bit
xrf1 fon1 fonb1 f1 en enb vdd vss dcdl_bit
xrf2 fon2 fonb2 f2 en enb vdd vss dcdl_bit
xrf3 fon3 fonb3 f3 en enb vdd vss dcdl_bit
xrf4 fon4 fonb4 f4 en enb vdd vss dcdl_bit
xrf5 fon5 fonb5 f5 en enb vdd vss dcdl_bit

* ------------------------------------------------------------------------------
* Code wire loads
* ------------------------------------------------------------------------------
cwc0 c0 vss {cw_code}
cwc1 c1 vss {cw_code}
cwc2 c2 vss {cw_code}
cwc3 c3 vss {cw_code}
cwc4 c4 vss {cw_code}
cwf0 f0 vss {cw_code}
cwf1 f1 vss {cw_code}
cwf2 f2 vss {cw_code}
cwf3 f3 vss {cw_code}
cwf4 f4 vss {cw_code}
cwf5 f5 vss {cw_code}

.ends dcdl
