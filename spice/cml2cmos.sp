* ==============================================================================
* cml2cmos.sp          CML to 1.2 V CMOS level converter
* ==============================================================================

* Every npn13G2 is instantiated with selft=0, as in div2, because the kit
* self-heating model stops the ngspice transient.

.subckt cml2cmos ip in out vtail vcc vdd vss

* ------------------------------------------------------------------------------
* Local tail bias filter
* ------------------------------------------------------------------------------
* The tails take vtail through 2 kOhm and 0.5 pF, so the switching of this
* block does not reach the shared line and the ring tails on it.
XRbl    vtail vbl   vss        rppd w=0.5u l=3.6u      $ 2 kOhm, 1 mV drop from the base currents
XCbl    vbl   vss              cap_cmim w=18u l=18u    $ 0.5 pF, corner near 170 MHz

* ------------------------------------------------------------------------------
* Input followers
* ------------------------------------------------------------------------------
XQfp    vcc   ip    ep    vss  npn13G2 Nx=1 selft=0    $ smallest device, drives only the series MIM
XQfn    vcc   in    en    vss  npn13G2 Nx=1 selft=0
XQsp    ep    vbl   sep   vss  npn13G2 Nx=1 selft=0    $ unit sink, 100 uA, 2 V across it as in div2
XQsn    en    vbl   sen   vss  npn13G2 Nx=1 selft=0
XRsp    sep   vss   vss        rppd w=0.5u l=5.65u     $ 3 kOhm unit
XRsn    sen   vss   vss        rppd w=0.5u l=5.65u

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------
* The bottom plate faces the follower and the top plate the gate. The 2.5 V
* level difference stays across the MIM, so only lv devices follow, once the
* start-up hold below has let go.
XCp     gp    ep               cap_cmim w=8.2u l=8.2u  $ 100 fF, 20 times the gate
XCn     gn    en               cap_cmim w=8.2u l=8.2u

* ------------------------------------------------------------------------------
* Self-biased input inverters
* ------------------------------------------------------------------------------
* Each inverter settles at its own threshold through its feedback resistor,
* which keeps the duty cycle near 50%. The high-pass corner stays under
* 100 MHz after Miller division of the 230 kOhm.
XMp1p   ap gp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.7u ps=5.7u  $ threshold near vdd/2
XMn1p   ap gp vss vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ small, limits the standing current
XRfp    ap gp vss     rhigh w=0.5u l=70u                                              $ 230 kOhm, high-ohmic poly for area
XMp1n   an gn vdd vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.7u ps=5.7u
XMn1n   an gn vss vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XRfn    an gn vss     rhigh w=0.5u l=70u

* ------------------------------------------------------------------------------
* Start-up hold
* ------------------------------------------------------------------------------
* Until the bias runs, the sinks carry no current and the emitters follow vcc
* up to about 2.6 V. Through the 230 kOhm alone, the gates then took 2.2 V
* at the end of the 4 ns supply ramp (divider start bench, tt, schematic).
* A switch across each feedback resistor holds its gate at the inverter
* threshold while vbl is low and lets go once the tails conduct. Its leakage
* adds to the feedback path, so it leaves the self-bias point alone. The MIM
* from vdd carries hold up with the ramp, which the resistor alone could not.
* The largest voltage on a device of this block is then 1.24 V at tt and
* 1.27 V at ss (divider start bench, schematic). The switches add 12 ps (5%)
* to the delay and leave the duty cycle alone (divider start bench run to
* 100 ns, tt, schematic).
XRhu    vdd   hold  vss      rhigh w=0.5u l=61u                                       $ 200 kOhm, 6 uA once the bias runs
XChu    vdd   hold           cap_cmim w=5.8u l=5.8u                                   $ 50 fF, hold at 0.9 vdd through the ramp
XMhd    hold  vbl   vss  vss sg13_hv_nmos w=1u l=0.5u ad=0.5p as=0.5p pd=3u ps=3u    $ hv: gate on the 3.3 V domain's bias line
XMsp    ap    hold  gp   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ takes the 65 uA that the ramp couples in
XMsn    an    hold  gn   vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* ------------------------------------------------------------------------------
* Second stage with cross-coupled keeper
* ------------------------------------------------------------------------------
XMp2p   bp ap vdd vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.7u ps=5.7u  $ same as the first stage, same threshold
XMn2p   bp ap vss vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMp2n   bn an vdd vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.7u ps=5.7u
XMn2n   bn an vss vss sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMkp1   bp bn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u  $ weak, one fifth of the stage
XMkn1   bp bn vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.07p as=0.07p pd=1.1u ps=1.1u
XMkp2   bn bp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u
XMkn2   bn bp vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.07p as=0.07p pd=1.1u ps=1.1u

* ------------------------------------------------------------------------------
* Output driver and matching dummy
* ------------------------------------------------------------------------------
XMp3    out bn vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p  as=1.7p  pd=10.7u ps=10.7u   $ clocks three flops and the route
XMn3    out bn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u  ps=4.7u
XMp3d   dum bp vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p  as=1.7p  pd=10.7u ps=10.7u   $ equal load on both halves
XMn3d   dum bp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u  ps=4.7u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwgp    gp    vss   {cw_cml2cmos_gate}
Cwgn    gn    vss   {cw_cml2cmos_gate}
Cwout   out   vss   {cw_div_chain}

.ends cml2cmos
