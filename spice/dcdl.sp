* ==============================================================================
* dcdl.sp                  Coarse-fine digitally controlled delay line
* ==============================================================================

* ------------------------------------------------------------------------------
* Leaf cells
* ------------------------------------------------------------------------------
.subckt dcdl_inv out in vdd vss wn=0.5u wp=1u l=0.13u
xmn out in vss vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xmp out in vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends dcdl_inv

* gate load equal to one mux data input
.subckt dcdl_dummy node vdd vss
xmn vss node vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.22p as=0.22p pd=1.96u ps=1.96u   $ as the mux4 data NMOS
xmp vdd node vdd vdd sg13_lv_pmos w=1.0u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ as the mux4 data PMOS
.ends dcdl_dummy

* One coarse step is one inverter. Two complementary chains run side by side
* and the mux reads whichever one rises at that tap, so every tap rises with
* the input. The node that the mux does not read carries a dummy load.
.subckt dcdl_even pout nout pin nin vdd vss
xip pout pin vdd vss dcdl_inv wn=1.5u wp=3u               $ about 35 ps into the next stage, a mux input and the route at tt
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
xb1  mb   mux  vdd vss dcdl_inv wn=1u wp=2u               $ light load on the mux cell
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
* Tap mux, 32 to 1
* ------------------------------------------------------------------------------
* Kit mux cells switch through clocked inverters and pass gates, so a select
* change with every input high leaves the output high.
xm0  m0  p0  n1  p2  n3  cq0 cq1 vdd vss sg13g2_mux4_1
xm1  m1  p4  n5  p6  n7  cq0 cq1 vdd vss sg13g2_mux4_1
xm2  m2  p8  n9  p10 n11 cq0 cq1 vdd vss sg13g2_mux4_1
xm3  m3  p12 n13 p14 n15 cq0 cq1 vdd vss sg13g2_mux4_1
xm4  m4  p16 n17 p18 n19 cq0 cq1 vdd vss sg13g2_mux4_1
xm5  m5  p20 n21 p22 n23 cq0 cq1 vdd vss sg13g2_mux4_1
xm6  m6  p24 n25 p26 n27 cq0 cq1 vdd vss sg13g2_mux4_1
xm7  m7  p28 n29 p30 n31 cq0 cq1 vdd vss sg13g2_mux4_1
xm8  m8  m0  m1  m2  m3  cq2 cq3 vdd vss sg13g2_mux4_1
xm9  m9  m4  m5  m6  m7  cq2 cq3 vdd vss sg13g2_mux4_1
xm10 mux m8  m9  cq4 vdd vss sg13g2_mux2_1

* ------------------------------------------------------------------------------
* Fine stage
* ------------------------------------------------------------------------------
xfs  out  mux  fon0 fon1 fon2 fon3 fon4 fon5 vdd vss dcdl_fine_stage

* ------------------------------------------------------------------------------
* Code register
* ------------------------------------------------------------------------------
* The clock is the AND of the line output and the end of the chains. It rises
* once the output edge is out and every tap is high, and the fine node is
* then low, so a new code moves no edge. The logic changes the code half a
* reference period after the rising edge, which leaves several ns of setup
* and hold.
xck  rclk p32 out vdd vss sg13g2_and2_2
xrst rstb vdd vss sg13g2_tiehi
xrc0 cq0  cqb0  rclk c0 rstb vdd vss sg13g2_dfrbp_1
xrc1 cq1  cqb1  rclk c1 rstb vdd vss sg13g2_dfrbp_1
xrc2 cq2  cqb2  rclk c2 rstb vdd vss sg13g2_dfrbp_1
xrc3 cq3  cqb3  rclk c3 rstb vdd vss sg13g2_dfrbp_1
xrc4 cq4  cqb4  rclk c4 rstb vdd vss sg13g2_dfrbp_1
xrf0 fon0 fonb0 rclk f0 rstb vdd vss sg13g2_dfrbp_1
xrf1 fon1 fonb1 rclk f1 rstb vdd vss sg13g2_dfrbp_1
xrf2 fon2 fonb2 rclk f2 rstb vdd vss sg13g2_dfrbp_1
xrf3 fon3 fonb3 rclk f3 rstb vdd vss sg13g2_dfrbp_1
xrf4 fon4 fonb4 rclk f4 rstb vdd vss sg13g2_dfrbp_1
xrf5 fon5 fonb5 rclk f5 rstb vdd vss sg13g2_dfrbp_1
cwk  rclk vss {cw_dcdl_clk}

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
