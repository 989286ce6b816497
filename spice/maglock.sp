* ==============================================================================
* maglock.sp                   Top netlist and estimated wire loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Estimated wire capacitance
* ------------------------------------------------------------------------------
* Route lengths are taken from a floor plan with the ring, dividers and output
* buffer in one column and the reference path beside the TDC, at about
* 0.2 fF/um for a minimum-width route on Metal2 to Metal4.
*
*      parameter        value    net
.param cw_ref_d       = 12f    $ refbuf to TDC clock and pulse generator, 60 um
.param cw_ref_g       = 4f     $ pulse generator to delay line input, 20 um
.param cw_dly         = 4f     $ delay line output to pulse generator, 20 um
.param cw_inj         = 16f    $ pulse generator to ring injection pair, 80 um each
.param cw_ring_out    = 8f     $ ring to first divider and output buffer, 40 um each
.param cw_div_chain   = 5f     $ between divider stages, 25 um each
.param cw_div_out     = 6f     $ counter to TDC inputs, 30 um each
.param cw_tdc_q       = 10f    $ TDC to the logic, 50 um
.param cw_div_logic   = 12f    $ counter to the logic's div input, 60 um
.param cw_clk_logic   = 20f    $ refbuf to the logic clock tree root, 100 um
.param cw_code        = 6f     $ each code bit from the logic to its block, 30 um
.param cw_vtail       = 40f    $ bias line to every tail, 200 um
.param cw_outbuf_route = 20f   $ output buffer to the converter clock input, 100 um each
*
* inside the blocks
.param cw_ring_node     = 5f   $ ring stage to stage, 25 um each
.param cw_div2_clk      = 3f   $ divider clock pair, 15 um each
.param cw_div2_latch    = 3f   $ divider master to slave, 15 um each
.param cw_cml2cmos_gate = 2f   $ level converter inner gates, 10 um each
.param cw_tspc_state    = 2f   $ counter flop outputs, 10 um each
.param cw_dcdl_tap      = 2f   $ delay line stage to stage, 10 um
.param cw_dcdl_fine     = 6f   $ delay line fine node to its capacitor bank, 30 um
.param cw_dcdl_clk      = 10f  $ delay line register load enable pair, 50 um each
.param cw_tdc_latch     = 2f   $ TDC latch internal nodes, 10 um each
.param cw_outbuf_emit   = 2f   $ output buffer follower to pair, 10 um each
.param cw_outbuf_out    = 4f   $ output buffer collector to pad driver, 20 um each

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------
* The logic drives every code through a kit buffer, as its output cells will,
* and takes clk_logic, tdc_q and div through kit buffers.
.subckt maglock ref_in op on clk_logic tdc_q div
+ b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ c0 c1 c2 c3 c4 d0 d1 d2 d3 d4 d5 inj_en m0 m1 vcc vdd vss

* code drivers
xbb0  bb0  b0  vdd vss sg13g2_buf_2
xbb1  bb1  b1  vdd vss sg13g2_buf_2
xbb2  bb2  b2  vdd vss sg13g2_buf_2
xbb3  bb3  b3  vdd vss sg13g2_buf_2
xbb4  bb4  b4  vdd vss sg13g2_buf_2
xbf0  bf0  f0  vdd vss sg13g2_buf_2
xbf1  bf1  f1  vdd vss sg13g2_buf_2
xbf2  bf2  f2  vdd vss sg13g2_buf_2
xbf3  bf3  f3  vdd vss sg13g2_buf_2
xbf4  bf4  f4  vdd vss sg13g2_buf_2
xbf5  bf5  f5  vdd vss sg13g2_buf_2
xbf6  bf6  f6  vdd vss sg13g2_buf_2
xbf7  bf7  f7  vdd vss sg13g2_buf_2
xbf8  bf8  f8  vdd vss sg13g2_buf_2
xbf9  bf9  f9  vdd vss sg13g2_buf_2
xbf10 bf10 f10 vdd vss sg13g2_buf_2
xbc0  bc0  c0  vdd vss sg13g2_buf_2
xbc1  bc1  c1  vdd vss sg13g2_buf_2
xbc2  bc2  c2  vdd vss sg13g2_buf_2
xbc3  bc3  c3  vdd vss sg13g2_buf_2
xbc4  bc4  c4  vdd vss sg13g2_buf_2
xbd0  bd0  d0  vdd vss sg13g2_buf_2
xbd1  bd1  d1  vdd vss sg13g2_buf_2
xbd2  bd2  d2  vdd vss sg13g2_buf_2
xbd3  bd3  d3  vdd vss sg13g2_buf_2
xbd4  bd4  d4  vdd vss sg13g2_buf_2
xbd5  bd5  d5  vdd vss sg13g2_buf_2
xbinj binj inj_en vdd vss sg13g2_buf_2
xbm0  bm0  m0  vdd vss sg13g2_buf_2
xbm1  bm1  m1  vdd vss sg13g2_buf_2

* ring codes carry their route here, the delay line carries its own
cwb0  bb0  vss {cw_code}
cwb1  bb1  vss {cw_code}
cwb2  bb2  vss {cw_code}
cwb3  bb3  vss {cw_code}
cwb4  bb4  vss {cw_code}
cwf0  bf0  vss {cw_code}
cwf1  bf1  vss {cw_code}
cwf2  bf2  vss {cw_code}
cwf3  bf3  vss {cw_code}
cwf4  bf4  vss {cw_code}
cwf5  bf5  vss {cw_code}
cwf6  bf6  vss {cw_code}
cwf7  bf7  vss {cw_code}
cwf8  bf8  vss {cw_code}
cwf9  bf9  vss {cw_code}
cwf10 bf10 vss {cw_code}
cwinj binj vss {cw_code}
cwm0  bm0  vss {cw_code}
cwm1  bm1  vss {cw_code}
cwvt  vtail vss {cw_vtail}

* bias
xbias vcc vss vtail bias

* reference path
xref  ref_in ref_d clk_ref vdd vss refbuf
xpg   ref_d binj ref_g dly inj_p inj_n vdd vss pulsegen
xdl   ref_g dly bc0 bc1 bc2 bc3 bc4 bd0 bd1 bd2 bd3 bd4 bd5 vdd vss dcdl

* ring and output
xring inj_p inj_n bb0 bb1 bb2 bb3 bb4 bf0 bf1 bf2 bf3 bf4 bf5 bf6 bf7 bf8 bf9 bf10
+ ring_p ring_n vtail vcc vdd vss ring
xout  ring_p ring_n op on vtail vcc vss outbuf

* divider chain
xdv1  ring_p ring_n half_p half_n vtail vcc vss div2
xdv2  half_p half_n quarter_p quarter_n vtail vcc vss div2
xc2c  quarter_p quarter_n count_clk vtail vcc vdd vss cml2cmos
xcnt  count_clk bm0 bm1 div_tdc divb_tdc vdd vss tspc

* TDC and the signals to the logic
xtdc  ref_d div_tdc divb_tdc tdc_out vdd vss tdc
xbq   tdc_q tdc_out vdd vss sg13g2_buf_1
xbclk clk_logic clk_ref vdd vss sg13g2_buf_4
cwq   tdc_q vss {cw_tdc_q}

* div buffer at the counter, with a dummy on divb
* The dummy and its route load divb as the buffer loads div, so the TDC's
* input pair stays balanced. A buffer tapped inside the counter would load
* one side of its output splitter instead.
xbdv  div       div_tdc  vdd vss sg13g2_buf_1   $ 12 fF of route and the logic's input
xbdvb divb_load divb_tdc vdd vss sg13g2_buf_1   $ dummy, matches xbdv
cwdv  div       vss {cw_div_logic}
cwdvb divb_load vss {cw_div_logic}
.ends maglock
