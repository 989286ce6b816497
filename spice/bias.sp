* ==============================================================================
* bias.sp                  Tail bias reference for the CML blocks
* ==============================================================================

.subckt bias vcc vss vtail

* ------------------------------------------------------------------------------
* PTAT core, 16 uA a branch
* ------------------------------------------------------------------------------
* All PMOS are 2/2 um units. The long channel keeps the mirror error over the
* vcc range below 1%.
xmp1  nptat nptat vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=2 ad=1.0p as=1.0p pd=5u ps=5u   $ 2 units
xmp2  vbase nptat vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=2 ad=1.0p as=1.0p pd=5u ps=5u   $ 2 units, equal branches
xq1   vbase vbase vss vss npn13G2 Nx=1 selft=0                                                  $ diode, sets the shared base
xq2   nptat vbase eptat vss npn13G2 Nx=8 selft=0                                                $ area 8: dVbe = VT ln 8
xr1   eptat vss vss rppd w=1u l=12.8u                                                   $ 3.4 kOhm, trimmed with xr2 for zero drift

* ------------------------------------------------------------------------------
* Vbe/R core, 33 uA a branch
* ------------------------------------------------------------------------------
xmp5  nctat nctat vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=3 ad=1.0p as=1.0p pd=5u ps=5u   $ 3 units
xmp6  xctat nctat vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=3 ad=1.0p as=1.0p pd=5u ps=5u   $ 3 units, equal branches
xq3   xctat vbe3 vss vss npn13G2 Nx=1 selft=0                                                   $ Vbe across xr2
xq4   nctat xctat vbe3 vss npn13G2 Nx=1 selft=0                                                 $ follower closes the loop
xr2   vbe3 vss vss rppd w=1u l=87.5u                                                    $ 23 kOhm: Vbe of xq3 over 33 uA

* ------------------------------------------------------------------------------
* Sum and replica unit
* ------------------------------------------------------------------------------
* About 33 uA PTAT and 67 uA CTAT add up to a current that is flat over
* temperature. The replica is the unit tail, so every unit tail copies it.
xmp3  nrep nptat vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=4 ad=1.0p as=1.0p pd=5u ps=5u    $ 2x the PTAT branch
xmp7  nrep nctat vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=6 ad=1.0p as=1.0p pd=5u ps=5u    $ 2x the CTAT branch
xqrep nrep vtail erep vss npn13G2 Nx=1 selft=0                                                  $ unit tail device
xrrep erep vss vss rppd w=1u l=11.4u                                                    $ unit tail resistor, 3 kOhm

* ------------------------------------------------------------------------------
* vtail driver
* ------------------------------------------------------------------------------
* The follower is an hv NMOS because its drain sees 2.2 V, above the open-base
* breakdown of the npn. Tails whose Vce exceeds about 2 V push avalanche
* current out of their bases into vtail, and only the pull-down unit sinks it,
* so the tails on vtail may return at most about 90 uA in total.
xmnh  vcc nrep vtail vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=2.4p as=2.4p pd=12u ps=12u   $ wide for a low output impedance
xqpd  vtail vtail epd vss npn13G2 Nx=1 selft=0                                                  $ one unit of pull-down
xrpd  epd vss vss rppd w=1u l=11.4u
xcdec vtail vss cap_cmim w=36u l=36u                                                    $ 2 pF: 10 pF made the replica loop ring for 100 ns
xccmp nrep vss cap_cmim w=10u l=10u                                                     $ 150 fF, dominant pole of the replica loop

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
xmpu  start vss vcc vcc sg13_hv_pmos w=0.5u l=40u ng=1 ad=0.25p as=0.25p pd=2u ps=2u    $ weak pull-up, about 2 uA
xmp4  gkill1 nptat vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=1 ad=1.0p as=1.0p pd=5u ps=5u  $ 1-unit copy of the PTAT core
xmp8  gkill2 nctat vcc vcc sg13_hv_pmos w=2u l=2u ng=1 m=1 ad=1.0p as=1.0p pd=5u ps=5u  $ 1-unit copy of the CTAT core
xmnk1 gkill1 gkill1 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.5p as=0.5p pd=3u ps=3u
xmnk2 gkill2 gkill2 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.5p as=0.5p pd=3u ps=3u
* The series pair pulls start low only when both cores run.
xmk1  start gkill1 kmid vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=2p as=2p pd=9u ps=9u       $ 4x the diodes: beats the pull-up
xmk2  kmid gkill2 vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=2p as=2p pd=9u ps=9u
xms1  nptat start vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.25p as=0.25p pd=2u ps=2u   $ kick into the PTAT mirror
xms2  nctat start vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.25p as=0.25p pd=2u ps=2u   $ kick into the CTAT mirror

.ends bias
