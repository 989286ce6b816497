* ==============================================================================
* ring.sp                  CML ring oscillator with band and fine banks
* ==============================================================================

* Every npn13G2 is instantiated with selft=0. With self-heating on, the kit
* model returns NaN from its temperature limit in ngspice and a long
* transient stops.

* ------------------------------------------------------------------------------
* Band code level shifter
* ------------------------------------------------------------------------------
* pgate is low when the bit is set (load slice switch on). The output
* inverter drives the load switch gates of all three stages. Turning a bit
* on waits for the weak latch PMOS, so a band change takes about 2 ns to
* settle. The band search dwells far longer than that.
.subckt ring_shift in inb pgate vcc vss
xp1 xa   xb   vcc vcc sg13_hv_pmos w=0.5u l=0.8u  ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ weak latch so the 1.2 V pull-downs win at ss
xp2 xb   xa   vcc vcc sg13_hv_pmos w=0.5u l=0.8u  ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ matches xp1
xn1 xa   in   vss vss sg13_hv_nmos w=4u   l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1.2 V gate drive, 8x the latch strength
xn2 xb   inb  vss vss sg13_hv_nmos w=4u   l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matches xn1
xp3 pgate xb  vcc vcc sg13_hv_pmos w=8u   l=0.4u  ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ 0.5 kOhm into the switch gates
xn3 pgate xb  vss vss sg13_hv_nmos w=4u   l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends ring_shift

* ------------------------------------------------------------------------------
* Band slice (one binary bit of tail and load)
* ------------------------------------------------------------------------------
* The npn area of every bit scales with units, so all bits run at the same
* current density. Each resistor is one piece of 1/units the length, with
* the lengths set for the rppd and rhigh head resistance. Parallel unit
* resistors would add units^2 of parasitic capacitance, so the loads would
* no longer look resistive at 4 GHz and a band change would take
* nanoseconds to settle.
.subckt ring_slice op on tail vbase pgate vcc vss units=1
xq   tail vbase emit vss npn13G2 Nx={units} selft=0                        $ same current density as the LSB unit
xre  emit vss  vss rppd w=0.5u l={(42000/units-140)/507.6*1u}             $ 42 kOhm/units with its heads, LSB of about 8.7 uA
xrp  op   tp   vss rhigh w=0.5u l={(44100/units-323)/3253*1u}            $ 44.1 kOhm/units with its heads, 0.45 V swing with xpp
xpp  tp   pgate vcc vcc sg13_hv_pmos w=0.55u l=0.4u m={units} ad=0.19p as=0.19p pd=1.78u ps=1.78u  $ about 15% of the load slice, minimum length keeps its drain small
xrn  on   tn   vss rhigh w=0.5u l={(44100/units-323)/3253*1u}            $ matches xrp
xpn  tn   pgate vcc vcc sg13_hv_pmos w=0.55u l=0.4u m={units} ad=0.19p as=0.19p pd=1.78u ps=1.78u  $ matches xpp
.ends ring_slice

* ------------------------------------------------------------------------------
* Fine bank bit cell
* ------------------------------------------------------------------------------
* Each plate has its own switch to vss. A floating switch between the plates
* would need pull-downs, because gate leakage lifts the plates until it
* turns off.
.subckt ring_fbit p n g vss units=1
xcp p  ap  cap_cmim w=1.14u l=1.14u m={units}                             $ minimum MIM, about 2.1 fF
xcn n  an  cap_cmim w=1.14u l=1.14u m={units}
xsp ap g vss vss sg13_lv_nmos w=0.3u l=0.13u m={units} ad=0.10p as=0.10p pd=1.28u ps=1.28u  $ minimum length for bank Q, 2.4 kOhm against 25 kOhm of MIM
xsn an g vss vss sg13_lv_nmos w=0.3u l=0.13u m={units} ad=0.10p as=0.10p pd=1.28u ps=1.28u
.ends ring_fbit

* ------------------------------------------------------------------------------
* Fine capacitor bank across one stage
* ------------------------------------------------------------------------------
* A gate at vdd puts its bit in (lower frequency). Bits 7-10 sit at the
* bank nodes, bits 3-6 behind cs1/cm1 (gain 1/16) and bits 0-2 behind cs2/cm2
* (a further 1/8). The dividers use the same MIM unit as the bits, so their
* gains hold over the cap corners. The whole bank hangs behind csm, which
* scales it to about 14% of the node capacitance while keeping its internal
* ratios.
.subckt ring_fine p n g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vss

* bank coupling
xcsmp p  bp cap_cmim w=1.14u l=1.14u m=110                                $ bank gain about 0.6, so the bank swings about 14% of the node
xcsmn n  bn cap_cmim w=1.14u l=1.14u m=110
xrbp  bp vss vss rhigh w=0.5u l=10u                                       $ DC path for the bank node, 27 kOhm
xrbn  bn vss vss rhigh w=0.5u l=10u

* direct bits
xb7  bp bn g7  vss ring_fbit units=1                                      $ 128 LSB
xb8  bp bn g8  vss ring_fbit units=2
xb9  bp bn g9  vss ring_fbit units=4
xb10 bp bn g10 vss ring_fbit units=8

* first divider
xcs1p bp  m1p cap_cmim w=1.14u l=1.14u m=38                               $ cs1/(cs1+cm1) near 1/4
xcs1n bn  m1n cap_cmim w=1.14u l=1.14u m=38
xcm1p m1p vss cap_cmim w=1.14u l=1.14u m=101                               $ trimmed on the ring so the carry into bit 7 is about one LSB
xcm1n m1n vss cap_cmim w=1.14u l=1.14u m=101
xrm1p m1p vss vss rhigh w=0.5u l=10u                                      $ DC path for the divider node, 27 kOhm against 0.2 kOhm of cm1
xrm1n m1n vss vss rhigh w=0.5u l=10u
xb3  m1p m1n g3 vss ring_fbit units=1
xb4  m1p m1n g4 vss ring_fbit units=2
xb5  m1p m1n g5 vss ring_fbit units=4
xb6  m1p m1n g6 vss ring_fbit units=8

* second divider
xcs2p m1p m2p cap_cmim w=1.14u l=1.14u m=12                               $ cs2/(cs2+cm2) near 0.354
xcs2n m1n m2n cap_cmim w=1.14u l=1.14u m=12
xcm2p m2p vss cap_cmim w=1.14u l=1.14u m=19                               $ trimmed on the ring for the carry into bit 3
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
.subckt ring_stage ip in op on vt0 vt1 vt2 vt3 vt4 pg0 pg1 pg2 pg3 pg4
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vtail vcc vss

* pair and base load
xq1  on ip tail vss npn13G2 Nx=1 selft=0                                   $ up to 0.5 mA, well below the Nx=1 knee current
xq2  op in tail vss npn13G2 Nx=1 selft=0
xrl1 vcc op vss rppd w=1u l=8.57u                                         $ 2.25 kOhm, 0.45 V swing at the 0.2 mA base tail
xrl2 vcc on vss rppd w=1u l=8.57u

* base tail, two bias units
xqt  tail vtail et vss npn13G2 Nx=2 selft=0
xrt  et vss vss rppd w=0.5u l=5.5u m=2                                    $ 3 kOhm a unit, as in the bias block

* band slices
xb0 op on tail vt0 pg0 vcc vss ring_slice units=1
xb1 op on tail vt1 pg1 vcc vss ring_slice units=2
xb2 op on tail vt2 pg2 vcc vss ring_slice units=4
xb3 op on tail vt3 pg3 vcc vss ring_slice units=8
xb4a op on tail vt4 pg4 vcc vss ring_slice units=8                       $ Nx stops at 10, so bit 4 is two slices of 8
xb4b op on tail vt4 pg4 vcc vss ring_slice units=8

* fine bank and fill
xf   op on g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vss ring_fine
xcfp op vss cap_cmim w=1.14u l=1.14u m=12                                 $ fill, puts band 0 near 1.7 GHz
xcfn on vss cap_cmim w=1.14u l=1.14u m=12
.ends ring_stage

* ------------------------------------------------------------------------------
* Ring oscillator
* ------------------------------------------------------------------------------
.subckt ring inj_p inj_n b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ op on vtail vcc vdd vss

* band code
xbi0 bn0 b0 vdd vss sg13g2_inv_1
xbi1 bn1 b1 vdd vss sg13g2_inv_1
xbi2 bn2 b2 vdd vss sg13g2_inv_1
xbi3 bn3 b3 vdd vss sg13g2_inv_1
xbi4 bn4 b4 vdd vss sg13g2_inv_1
xls0 b0 bn0 pg0 vcc vss ring_shift
xls1 b1 bn1 pg1 vcc vss ring_shift
xls2 b2 bn2 pg2 vcc vss ring_shift
xls3 b3 bn3 pg3 vcc vss ring_shift
xls4 b4 bn4 pg4 vcc vss ring_shift

* slice base switches
* A cleared bit ties its slice bases to vss, so no slice npn is left with an
* open base while its collector sits near 2.2 V.
xpt0 vt0 bn0 vtail vdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ base current only
xpt1 vt1 bn1 vtail vdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpt2 vt2 bn2 vtail vdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpt3 vt3 bn3 vtail vdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpt4 vt4 bn4 vtail vdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnt0 vt0 bn0 vss   vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds the bases at vss
xnt1 vt1 bn1 vss   vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnt2 vt2 bn2 vss   vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnt3 vt3 bn3 vss   vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnt4 vt4 bn4 vss   vss sg13_lv_nmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u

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
xs1 op on p1 n1 vt0 vt1 vt2 vt3 vt4 pg0 pg1 pg2 pg3 pg4
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vtail vcc vss ring_stage
xs2 p1 n1 p2 n2 vt0 vt1 vt2 vt3 vt4 pg0 pg1 pg2 pg3 pg4
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vtail vcc vss ring_stage
xs3 p2 n2 on op vt0 vt1 vt2 vt3 vt4 pg0 pg1 pg2 pg3 pg4
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 vtail vcc vss ring_stage

* injection pair on stage 1
* The pair steers its current into p1 only while inj_p is high and into vcc
* otherwise, so the ring sees no standing offset between pulses.
xni1 p1  inj_p is vss sg13_hv_nmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.7u ps=24.7u  $ minimum length for the 80 ps pulse, drain sees vcc
xni2 vcc inj_n is vss sg13_hv_nmos w=12u l=0.45u ad=4.08p as=4.08p pd=24.7u ps=24.7u  $ matches xni1
xri  is  vss  vss rppd w=1u l=1.8u                                        $ about 0.5 kOhm, sets beta

* wire loads
cwp1 p1 vss {cw_ring_node}
cwn1 n1 vss {cw_ring_node}
cwp2 p2 vss {cw_ring_node}
cwn2 n2 vss {cw_ring_node}
cwop op vss {cw_ring_out}
cwon on vss {cw_ring_out}
.ends ring
