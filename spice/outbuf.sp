* ==============================================================================
* outbuf.sp                CML clock buffer for the converter
* ==============================================================================

.subckt outbuf ip in op on vtail vcc vss

* ------------------------------------------------------------------------------
* Switching pair
* ------------------------------------------------------------------------------
* Nx=2 keeps 1.5 mA near the peak-fT current density of the pair
xq1   on    ip    emit  vss npn13G2 Nx=2 selft=0
xq2   op    in    emit  vss npn13G2 Nx=2 selft=0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* 200 ohm: 300 mV of swing at 1.5 mA, and about 35 ps of RC into the
* 150 fF converter input and its route
xrl1  vcc   on    vss   rppd w=4u  l=2.8u
xrl2  vcc   op    vss   rppd w=4u  l=2.8u

* ------------------------------------------------------------------------------
* Tail, 15 units
* ------------------------------------------------------------------------------
xqt1  emit  vtail et1   vss npn13G2 Nx=10 selft=0                $ 10 units, 1.0 mA
xrt1  et1   vss   vss   rppd w=10u l=11.4u
xqt2  emit  vtail et2   vss npn13G2 Nx=5 selft=0                 $ 5 units, 0.5 mA
xrt2  et2   vss   vss   rppd w=5u  l=11.4u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1   op    vss {cw_outbuf_out}
cw2   on    vss {cw_outbuf_out}
cw3   emit  vss {cw_outbuf_emit}

.ends outbuf
