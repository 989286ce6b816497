* pins_upper.sp: names and keywords in upper case
.SUBCKT MAGLOCK REF_IN OP ON CLK_LOGIC TDC_Q DIV VDD VSS
XBCLK CLK_LOGIC CLK_REF VDD VSS SG13G2_BUF_4
XBQ   TDC_Q TDC_OUT VDD VSS SG13G2_BUF_1
XBDIV DIV DIV_INT VDD VSS SG13G2_BUF_1
XREF  REF_IN REF_D CLK_REF VDD VSS REFBUF
XTDC  REF_D DIV_INT DIVB TDC_OUT VDD VSS TDC
.ENDS MAGLOCK
