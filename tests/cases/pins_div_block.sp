* pins_div_block.sp: div is a pin driven straight from the counter
.subckt maglock ref_in op on clk_logic tdc_q div vdd vss
xbclk clk_logic clk_ref vdd vss sg13g2_buf_4
xbq   tdc_q tdc_out vdd vss sg13g2_buf_1
xref  ref_in ref_d clk_ref vdd vss refbuf
xcnt  div count_clk m0 m1 divb vdd vss tspc_out_first
xtdc  ref_d div divb tdc_out vdd vss tdc
.ends maglock
