* pins_dollar_comment.sp: div is named only in a trailing comment
.subckt maglock ref_in op on clk_logic tdc_q vdd vss   $ div
xbclk clk_logic clk_ref vdd vss sg13g2_buf_4
xbq   tdc_q tdc_out vdd vss sg13g2_buf_1
xbdiv div div_int vdd vss sg13g2_buf_1
xtdc  ref_d div_int divb tdc_out vdd vss tdc
.ends maglock
