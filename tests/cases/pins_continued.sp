* pins_continued.sp: the analog pins sit on continuation lines
.param cw_code = 6f

.subckt maglock ref_in op on b0 b1 b2
* logic side
+ clk_logic tdc_q
+ div vdd vss
xbclk clk_logic clk_ref vdd vss sg13g2_buf_4
xbq   tdc_q tdc_out vdd vss
+ sg13g2_buf_1
xbdiv div div_int vdd vss sg13g2_buf_1   $ counter output to the logic
xref  ref_in ref_d clk_ref vdd vss refbuf
xtdc  ref_d div_int divb tdc_out vdd vss tdc
.ends maglock
