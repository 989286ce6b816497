* ==============================================================================
* ring.sp                  CML ring oscillator with band and fine banks
* ==============================================================================

* Every npn13G2 is instantiated with selft=0. With self-heating on, the kit
* model returns NaN from its temperature limit in ngspice and a long
* transient stops.

* ------------------------------------------------------------------------------
* Band code level shifter
* ------------------------------------------------------------------------------
* pgate is low when the bit is set (load slice switch on). The latch nodes
* drive only a small inverter, so both edges of pgate follow within about
* 0.9 ns at ss.
.subckt ring_shift in inb pgate vcc vss
xp1 xa    xb  vcc vcc sg13_hv_pmos w=2u  l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u         $ latch, 1/8 of the pull-down so the 1.14 V gate drive wins at ss
xp2 xb    xa  vcc vcc sg13_hv_pmos w=2u  l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn1 xa    in  vss vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=2.72p as=5.44p pd=17.4u ps=34.7u    $ 1.2 V gate drive
xn2 xb    inb vss vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=2.72p as=5.44p pd=17.4u ps=34.7u
xp4 xc    xa  vcc vcc sg13_hv_pmos w=4u  l=0.4u  ad=1.36p as=1.36p pd=8.68u ps=8.68u         $ small buffer keeps the latch nodes light
xn4 xc    xa  vss vss sg13_hv_nmos w=2u  l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp3 pgate xc  vcc vcc sg13_hv_pmos w=16u l=0.4u  ng=2 ad=2.72p as=5.44p pd=17.4u ps=34.7u    $ about 80 fF of switch gates in three stages
xn3 pgate xc  vss vss sg13_hv_nmos w=8u  l=0.45u ad=2.72p as=2.72p pd=16.7u ps=16.7u
.ends ring_shift

* ------------------------------------------------------------------------------
* Band slice (one binary bit of tail and load)
* ------------------------------------------------------------------------------
* The npn area of every bit scales with units, so all bits run at the same
* current density. Each resistor is one piece of 1/weight the length, with
* the lengths set for the rppd and rhigh head resistance. Parallel unit
* resistors would add units^2 of parasitic capacitance, so the loads would
* no longer look resistive at 4 GHz and a band change would take
* nanoseconds to settle.
*
* The slice base stays on vtail and the bit opens the emitter resistor at
* its foot. Switching the bases instead drew up to 0.4 pC from vtail at a
* band change, which pulled every tail down by 14% for 5 ns at ss.
.subckt ring_slice op on tail vtail pgate gate vcc vss units=1 weight=units
xq   tail vtail emit vss npn13G2 Nx={units} selft=0                                     $ same current density as the LSB unit
xre  emit foot  vss rppd w=0.5u l={(63000/weight-140)/507.6*1u}                         $ 63 kOhm/weight with its heads, LSB of about 5.8 uA
xsw  foot gate vss vss sg13_lv_nmos w=0.7u l=0.13u m={units} ad=0.24p as=0.24p pd=2.08u ps=2.08u  $ under 1% of the emitter resistor
xrp  op   tp   vss rhigh w=0.5u l={(66200/weight-323)/3253*1u}                         $ 66.2 kOhm/weight with its heads, 0.45 V swing with xpp
xpp  tp   pgate vcc vcc sg13_hv_pmos w=0.55u l=0.4u m={units} ad=0.19p as=0.19p pd=1.78u ps=1.78u  $ a few kOhm in series with the load, minimum length keeps its drain small
xrn  on   tn   vss rhigh w=0.5u l={(66200/weight-323)/3253*1u}
xpn  tn   pgate vcc vcc sg13_hv_pmos w=0.55u l=0.4u m={units} ad=0.19p as=0.19p pd=1.78u ps=1.78u
.ends ring_slice

* ------------------------------------------------------------------------------
* Switched capacitor cell
* ------------------------------------------------------------------------------
* Each plate has its own switch to vss. The switch resistance sets the
* loss of a cell that is in, and that loss weighs the divided bits
* differently from the direct ones. At 0.6 um the carry into bit 7 moves by
* about 0.8 LSB over the corners, where 0.3 um moved it by about 1.3 LSB.
*
* An off plate has no other DC path, and a 4 ns supply ramp lifted the band
* plates to 2.64 V and the plates behind the fine bank node to 1.66 V
* (ring-only ramp run at tt, schematic). A minimum NMOS tied as a diode on
* every plate clamps it near 0.55 V during a ramp and draws it back to vss
* through its subthreshold current. It stays off at the 0.2 V swing of a
* plate, so it adds little loss. A rhigh pull-down of 200 kOhm a unit did the
* same job, but its parasitic capacitance cut the fine range to 6.4%, and
* one resistor a cell scaled in length broke the binary weights (carry runs
* at tt, schematic).
.subckt ring_fbit p n g vss units=1
xcp p  ap  cap_cmim w=1.14u l=1.14u m={units}                                           $ minimum MIM, about 2.1 fF
xcn n  an  cap_cmim w=1.14u l=1.14u m={units}
xsp ap g vss vss sg13_lv_nmos w=0.6u l=0.13u m={units} ad=0.20p as=0.20p pd=1.88u ps=1.88u  $ 1.2 kOhm against 25 kOhm of MIM at 3 GHz
xsn an g vss vss sg13_lv_nmos w=0.6u l=0.13u m={units} ad=0.20p as=0.20p pd=1.88u ps=1.88u
xdp ap ap vss vss sg13_lv_nmos w=0.15u l=0.13u m={units} ad=0.05p as=0.05p pd=0.97u ps=0.97u  $ clamp and DC path, about 0.3 fF
xdn an an vss vss sg13_lv_nmos w=0.15u l=0.13u m={units} ad=0.05p as=0.05p pd=0.97u ps=0.97u
.ends ring_fbit

* ------------------------------------------------------------------------------
* Fine capacitor bank across one stage
* ------------------------------------------------------------------------------
* A gate at vdd puts its bit in (lower frequency). Bits 7-10 sit at the
* bank nodes, bits 3-6 behind cs1/cm1 (gain 1/16) and bits 0-2 behind cs2/cm2
* (a further 1/8). The dividers use the same MIM unit as the bits, so their
* gains hold over the cap corners. The whole bank hangs behind csm, which
* scales it to 14 to 16% of the frequency while keeping its internal ratios.
.subckt ring_fine p n g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vss

* bank coupling
xcsmp p   bp  cap_cmim w=1.14u l=1.14u m=135                                            $ bank gain about 0.65, for at least 13% fine range in the top band
xcsmn n   bn  cap_cmim w=1.14u l=1.14u m=135
xrbp  bp  vss vss rhigh w=0.5u l=10u                                                    $ DC path for the bank node, 27 kOhm
xrbn  bn  vss vss rhigh w=0.5u l=10u

* direct bits
xb7  bp bn g7  vss ring_fbit units=1                                                    $ 128 LSB
xb8  bp bn g8  vss ring_fbit units=2
xb9  bp bn g9  vss ring_fbit units=4
xb10 bp bn g10 vss ring_fbit units=8

* first divider
xcs1p bp  m1p cap_cmim w=1.14u l=1.14u m=38                                             $ cs1/(cs1+cm1) near 1/4
xcs1n bn  m1n cap_cmim w=1.14u l=1.14u m=38
xcm1p m1p vss cap_cmim w=1.14u l=1.14u m=97                                              $ with xct1p 98.74 units, trimmed for the carry into bit 7
xcm1n m1n vss cap_cmim w=1.14u l=1.14u m=97
xct1p m1p vss cap_cmim w=1.52u l=1.52u                                                   $ 1.74 units, one unit moves the carry by about 1.5 LSB
xct1n m1n vss cap_cmim w=1.52u l=1.52u
xrm1p m1p vss vss rhigh w=0.5u l=10u                                                    $ DC path for the divider node, 27 kOhm against 0.2 kOhm of cm1
xrm1n m1n vss vss rhigh w=0.5u l=10u
xb3  m1p m1n g3 vss ring_fbit units=1
xb4  m1p m1n g4 vss ring_fbit units=2
xb5  m1p m1n g5 vss ring_fbit units=4
xb6  m1p m1n g6 vss ring_fbit units=8

* second divider
xcs2p m1p m2p cap_cmim w=1.14u l=1.14u m=12                                             $ cs2/(cs2+cm2) near 0.354
xcs2n m1n m2n cap_cmim w=1.14u l=1.14u m=12
xcm2p m2p vss cap_cmim w=1.14u l=1.14u m=19                                             $ trimmed on the ring for the carry into bit 3
xcm2n m2n vss cap_cmim w=1.14u l=1.14u m=19
xrm2p m2p vss vss rhigh w=0.5u l=10u
xrm2n m2n vss vss rhigh w=0.5u l=10u
xb0  m2p m2n g0 vss ring_fbit units=1
xb1  m2p m2n g1 vss ring_fbit units=2
xb2  m2p m2n g2 vss ring_fbit units=4
.ends ring_fine

* ------------------------------------------------------------------------------
* CML delay stage
* ------------------------------------------------------------------------------
* Each band bit adds tail current and load conductance and takes out a
* switched capacitor of half a MIM unit per LSB. Without the capacitors the
* band plan is linear in current, and its lowest step at ff would exceed 5%
* before the top band at ss reached 3.0 GHz. Bit 0 has no capacitor, so its
* slice carries 1.27 LSB of current instead.
.subckt ring_stage ip in op on pg0 pg1 pg2 pg3 pg4 bp0 bp1 bp2 bp3 bp4
+ bn1 bn2 bn3 bn4 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vtail vcc vss

* pair and base load
xq1  on ip tail vss npn13G2 Nx=1 selft=0                                                $ up to 0.4 mA, well below the Nx=1 knee current
xq2  op in tail vss npn13G2 Nx=1 selft=0
xrl1 vcc op vss rppd w=1u l=9.65u                                                       $ 2.53 kOhm, 0.45 V swing at the 178 uA base tail
xrl2 vcc on vss rppd w=1u l=9.65u

* base tail, two bias units with longer resistors
xqt  tail vtail et vss npn13G2 Nx=2 selft=0
xrt  et vss vss rppd w=0.5u l=6.21u m=2                                                 $ 3.37 kOhm a unit, 89 uA, sets the lowest band near 1.42 GHz at tt

* band slices
xb0  op on tail vtail pg0 bp0 vcc vss ring_slice units=1 weight=1.27                         $ stands in for the missing bit 0 capacitor
xb1  op on tail vtail pg1 bp1 vcc vss ring_slice units=2
xb2  op on tail vtail pg2 bp2 vcc vss ring_slice units=4
xb3  op on tail vtail pg3 bp3 vcc vss ring_slice units=8
xb4a op on tail vtail pg4 bp4 vcc vss ring_slice units=8                                     $ Nx stops at 10, so bit 4 is two slices of 8
xb4b op on tail vtail pg4 bp4 vcc vss ring_slice units=8

* band capacitors, in while the bit is clear
xc1  op on bn1 vss ring_fbit units=1
xc2  op on bn2 vss ring_fbit units=2
xc3  op on bn3 vss ring_fbit units=4
xc4  op on bn4 vss ring_fbit units=8

* fine bank
xf   op on g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vss ring_fine
.ends ring_stage

* ------------------------------------------------------------------------------
* Ring oscillator
* ------------------------------------------------------------------------------
.subckt ring inj_p inj_n b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ op on vtail vcc vdd vss

* band code
* The inverters drive the level shifters, the second inverters and the band
* capacitor switches of all three stages, about 50 fF on bit 4.
xbi0 bn0 b0 vdd vss sg13g2_inv_4
xbi1 bn1 b1 vdd vss sg13g2_inv_4
xbi2 bn2 b2 vdd vss sg13g2_inv_4
xbi3 bn3 b3 vdd vss sg13g2_inv_4
xbi4 bn4 b4 vdd vss sg13g2_inv_4
xls0 b0 bn0 pg0 vcc vss ring_shift
xls1 b1 bn1 pg1 vcc vss ring_shift
xls2 b2 bn2 pg2 vcc vss ring_shift
xls3 b3 bn3 pg3 vcc vss ring_shift
xls4 b4 bn4 pg4 vcc vss ring_shift

* slice emitter switches, buffered
xbb0 bp0 bn0 vdd vss sg13g2_inv_4
xbb1 bp1 bn1 vdd vss sg13g2_inv_4
xbb2 bp2 bn2 vdd vss sg13g2_inv_4
xbb3 bp3 bn3 vdd vss sg13g2_inv_4
xbb4 bp4 bn4 vdd vss sg13g2_inv_4

* fine code, a set bit takes its capacitor out
xfi0  g0  f0  vdd vss sg13g2_inv_1
xfi1  g1  f1  vdd vss sg13g2_inv_1
xfi2  g2  f2  vdd vss sg13g2_inv_1
xfi3  g3  f3  vdd vss sg13g2_inv_1
xfi4  g4  f4  vdd vss sg13g2_inv_1
xfi5  g5  f5  vdd vss sg13g2_inv_1
xfi6  g6  f6  vdd vss sg13g2_inv_1
xfi7  g7  f7  vdd vss sg13g2_inv_1
xfi8  g8  f8  vdd vss sg13g2_inv_1
xfi9  g9  f9  vdd vss sg13g2_inv_1
xfi10 g10 f10 vdd vss sg13g2_inv_1

* stages, the last one crossed
xs1 op on p1 n1 pg0 pg1 pg2 pg3 pg4 bp0 bp1 bp2 bp3 bp4
+ bn1 bn2 bn3 bn4 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vtail vcc vss ring_stage
xs2 p1 n1 p2 n2 pg0 pg1 pg2 pg3 pg4 bp0 bp1 bp2 bp3 bp4
+ bn1 bn2 bn3 bn4 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vtail vcc vss ring_stage
xs3 p2 n2 on op pg0 pg1 pg2 pg3 pg4 bp0 bp1 bp2 bp3 bp4
+ bn1 bn2 bn3 bn4 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vtail vcc vss ring_stage

* injection pair on stage 1
* The pair steers its current into p1 only while inj_p is high and into vcc
* otherwise, so the ring sees no standing offset between pulses.
xni1 p1  inj_p is vss sg13_hv_nmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.7u ps=24.7u  $ minimum length for the 80 ps pulse, drain sees vcc
xni2 vcc inj_n is vss sg13_hv_nmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.7u ps=24.7u  $ matches xni1
xri  is  vss  vss rppd w=1u l=1.8u                                                     $ about 0.5 kOhm, sets beta

* wire loads
cwp1 p1 vss {cw_ring_node}
cwn1 n1 vss {cw_ring_node}
cwp2 p2 vss {cw_ring_node}
cwn2 n2 vss {cw_ring_node}
cwop op vss {cw_ring_out}
cwon on vss {cw_ring_out}
.ends ring
