* pins_div_mos.sp: div is a pin driven by an inverter of kit devices
.subckt maglock ref_in op on clk_logic tdc_q div vdd vss
xbclk clk_logic clk_ref vdd vss sg13g2_buf_4
xbq   tdc_q tdc_out vdd vss sg13g2_buf_1
xmp   div divb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn   div divb vss vss sg13_lv_nmos w=0.5u l=0.13u
xbin  count_clk div vdd vss sg13g2_buf_1
xref  ref_in ref_d clk_ref vdd vss refbuf
xtdc  ref_d div divb tdc_out vdd vss tdc
.ends maglock
