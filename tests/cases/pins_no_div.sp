* pins_no_div.sp: the counter output stays an internal net
.subckt maglock ref_in op on clk_logic tdc_q vdd vss
xbclk clk_logic clk_ref vdd vss sg13g2_buf_4
xbq   tdc_q tdc_out vdd vss sg13g2_buf_1
xref  ref_in ref_d clk_ref vdd vss refbuf
xcnt  count_clk m0 m1 div divb vdd vss tspc
xtdc  ref_d div divb tdc_out vdd vss tdc
.ends maglock
