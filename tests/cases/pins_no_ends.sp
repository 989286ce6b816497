* pins_no_ends.sp: the subckt runs to the end of the file
.subckt maglock ref_in op on clk_logic tdc_q div vdd vss
xbclk clk_logic clk_ref vdd vss sg13g2_buf_4
xbq   tdc_q tdc_out vdd vss sg13g2_buf_1
xbdiv div div_int vdd vss sg13g2_buf_1
