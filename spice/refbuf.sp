* ==============================================================================
* refbuf.sp                Reference input buffer at 1.2 V
* ==============================================================================

.subckt refbuf ref_in ref_d clk_logic vdd vss

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* The input sees a slow edge behind 50 ohm and 0.5 pF, so this stage sets the
* path's jitter. It is kept wide for low input-referred noise, and its 15 fF
* of gate is small against the pad.
xmn1  stage1 ref_in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.36p as=0.68p pd=2.72u ps=5.44u   $ 2 um: noise against crowbar current
xmp1  stage1 ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u   $ 2x NMOS: threshold near vdd/2

* ------------------------------------------------------------------------------
* Sharpening stage
* ------------------------------------------------------------------------------
xmn2  stage2 stage1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.54p as=1.02p pd=3.72u ps=7.44u   $ fan-out 1.5 keeps this edge fast
xmp2  stage2 stage1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.08p as=2.04p pd=6.72u ps=13.4u   $ 2x NMOS: equal edges

* ------------------------------------------------------------------------------
* ref_d driver
* ------------------------------------------------------------------------------
xmn3  stage3 stage2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u   $ fan-out 2 into the ref_d driver
xmp3  stage3 stage2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.70p pd=10.7u ps=13.4u   $ 2x NMOS: equal edges
xmn4  ref_d  stage3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.70p pd=10.7u ps=13.4u   $ about 45 fF of TDC clock, gating cell and route at 15 ps
xmp4  ref_d  stage3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.72p as=3.06p pd=21.4u ps=24.0u  $ 2x NMOS: equal edges

* ------------------------------------------------------------------------------
* clk_logic driver
* ------------------------------------------------------------------------------
* Branched off stage2 so that the logic clock tree does not load ref_d.
xmn5  clk_logic stage2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.72p as=1.36p pd=4.72u ps=9.44u  $ about 40 fF of tree root and route
xmp5  clk_logic stage2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.70p pd=10.7u ps=13.4u  $ 2x NMOS: equal edges

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1   ref_d     vss {cw_ref_d}
cw2   clk_logic vss {cw_clk_logic}

.ends refbuf
