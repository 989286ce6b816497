* pins_good.sp: every analog input driven by a kit buffer
.subckt maglock ref_in op on clk_logic tdc_q div vdd vss
xbclk clk_logic clk_ref vdd vss sg13g2_buf_4
xbq   tdc_q tdc_out vdd vss sg13g2_buf_1
xbdiv div div_int vdd vss sg13g2_buf_1
xref  ref_in ref_d clk_ref vdd vss refbuf
xcnt  count_clk m0 m1 div_int divb vdd vss tspc
xtdc  ref_d div_int divb tdc_out vdd vss tdc
.ends maglock
