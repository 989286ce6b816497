* ==============================================================================
* pulsegen.sp              Injection gate and pulse generator
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt pulsegen_inv out in vdd vss wn=0.5u wp=1u l=0.13u
xmn out in vss vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xmp out in vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends pulsegen_inv

.subckt pulsegen ref_d inj_en ref_g dly inj_p inj_n vdd vss

* ------------------------------------------------------------------------------
* Injection gate
* ------------------------------------------------------------------------------
* The kit clock gate latches inj_en while ref_d is low and ANDs it with ref_d,
* so ref_g only starts or stops between reference pulses.
xgate ref_g ref_d inj_en vdd vss sg13g2_lgcp_1
cwg   ref_g vss {cw_ref_g}

* ------------------------------------------------------------------------------
* Start edges
* ------------------------------------------------------------------------------
* Both output gates start their pulse from the rising dly edge, one through
* two inverters and one through a pass gate and an inverter, so the two
* starts are complementary and aligned.
xs1   sp1     dly   vdd vss pulsegen_inv wn=1u wp=2u          $ light load on the delay line output
xs2   start_p sp1   vdd vss pulsegen_inv wn=2u wp=4u          $ inj_n NAND input and the stop chain
xmtn  sn1     vdd   dly vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ starts within 3 ps of start_p at tt
xmtp  sn1     vss   dly vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 2x NMOS: equal edges
xs3   start_n sn1   vdd vss pulsegen_inv wn=2u wp=4u          $ as xs2

* ------------------------------------------------------------------------------
* Stop edges
* ------------------------------------------------------------------------------
* Two inverters after each start set the width. They are as fast as the
* output gates allow, and the pulse is still about 90 ps wide at tt.
xp1   pd1     start_p vdd vss pulsegen_inv wn=1.5u wp=3u      $ fan-out 3
xp2   stop_p  pd1     vdd vss pulsegen_inv wn=4u   wp=8u      $ 15 um of NOR gate
xn1   nd1     start_n vdd vss pulsegen_inv wn=1.5u wp=3u      $ as xp1
xn2   stop_n  nd1     vdd vss pulsegen_inv wn=4u   wp=8u      $ as xp2

* ------------------------------------------------------------------------------
* Output gates
* ------------------------------------------------------------------------------
* inj_p is high while start_n is low and stop_p is still low. inj_n is low
* while start_p is high and stop_n is still high. Each pulse is made in its
* last gate, so no later stage can narrow it.
xmpa  inj_p  start_n pstack vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=2.55p pd=13.4u ps=16.7u   $ two in series, 31 fF of gate and route at about 20 ps
xmpb  pstack stop_p  vdd    vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=2.55p pd=13.4u ps=16.7u   $ as xmpa
xmna  inj_p  start_n vss    vss sg13_lv_nmos w=3u  l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u    $ ends the pulse
xmnb  inj_p  stop_p  vss    vss sg13_lv_nmos w=3u  l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u    $ as xmna
xmnc  inj_n  start_p nstack vss sg13_lv_nmos w=6u  l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u    $ two in series, as strong as the inj_p start
xmnd  nstack stop_n  vss    vss sg13_lv_nmos w=6u  l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u    $ as xmnc
xmpc  inj_n  start_p vdd    vdd sg13_lv_pmos w=6u  l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u    $ ends the pulse
xmpd  inj_n  stop_n  vdd    vdd sg13_lv_pmos w=6u  l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u    $ as xmpc
cwp   inj_p vss {cw_inj}
cwn   inj_n vss {cw_inj}

.ends pulsegen
