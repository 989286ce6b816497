* pins_star_comment.sp: div is named only in a comment line
.subckt maglock ref_in op on clk_logic tdc_q
* div
+ vdd vss
xbclk clk_logic clk_ref vdd vss sg13g2_buf_4
xbq   tdc_q tdc_out vdd vss sg13g2_buf_1
xbdiv div div_int vdd vss sg13g2_buf_1
xtdc  ref_d div_int divb tdc_out vdd vss tdc
.ends maglock
