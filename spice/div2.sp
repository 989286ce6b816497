* ==============================================================================
* div2.sp          CML master-slave divide by two
* ==============================================================================

* Every npn13G2 is instantiated with selft=0. With self-heating on, the kit
* model returns NaN from its temperature limit in ngspice and the transient
* stops with a time step too small. The heating it leaves out is under 4 K.

.subckt div2 ip in op on vtail vcc vss

* ------------------------------------------------------------------------------
* Local tail bias filter
* ------------------------------------------------------------------------------
* The tails take vtail through 2 kOhm and 0.5 pF, so the switching of this
* block does not reach the shared line and the ring tails on it.
XRbl    vtail vbl   vss        rppd w=0.5u l=3.6u      $ 2 kOhm, 5 mV drop from the base currents
XCbl    vbl   vss              cap_cmim w=18u l=18u    $ 0.5 pF, corner near 170 MHz

* ------------------------------------------------------------------------------
* Clock followers
* ------------------------------------------------------------------------------
* One Vbe of shift puts the clock pairs a level below the data pairs. The sinks
* see about 2 V from collector to emitter. Their bases sit behind 2 kOhm at
* most, so a reversed base current from avalanche cannot lift them.
XQfp    vcc   ip    ckp   vss  npn13G2 Nx=1 selft=0    $ base only, light load on the ring
XQfn    vcc   in    ckn   vss  npn13G2 Nx=1 selft=0
XQsp    ckp   vbl   sep   vss  npn13G2 Nx=1 selft=0    $ unit sink, 100 uA
XQsn    ckn   vbl   sen   vss  npn13G2 Nx=1 selft=0
XRsp    sep   vss   vss        rppd w=0.5u l=5.65u     $ 3 kOhm unit
XRsn    sen   vss   vss        rppd w=0.5u l=5.65u

* ------------------------------------------------------------------------------
* Master latch, transparent while in is high
* ------------------------------------------------------------------------------
XQmc1   mtrk  ckn   mtail vss  npn13G2 Nx=1 selft=0    $ smallest emitter, least capacitance at 300 uA
XQmc2   mhld  ckp   mtail vss  npn13G2 Nx=1 selft=0
XQmd1   mn    on    mtrk  vss  npn13G2 Nx=1 selft=0    $ data taken inverted from the slave
XQmd2   mp    op    mtrk  vss  npn13G2 Nx=1 selft=0
XQml1   mn    mp    mhld  vss  npn13G2 Nx=1 selft=0    $ as the data pair, so hold and track load alike
XQml2   mp    mn    mhld  vss  npn13G2 Nx=1 selft=0
XQmt    mtail vbl   mre   vss  npn13G2 Nx=3 selft=0    $ three units, 300 uA
XRmt    mre   vss   vss        rppd w=1.5u l=5.65u     $ three units in parallel, 1 kOhm
XRmp    vcc   mp    vss        rppd w=1u l=3.6u        $ 1 kOhm, 300 mV swing
XRmn    vcc   mn    vss        rppd w=1u l=3.6u

* ------------------------------------------------------------------------------
* Slave latch, transparent while ip is high
* ------------------------------------------------------------------------------
XQsc1   strk  ckp   stail vss  npn13G2 Nx=1 selft=0    $ slave sized as the master
XQsc2   shld  ckn   stail vss  npn13G2 Nx=1 selft=0
XQsd1   on    mp    strk  vss  npn13G2 Nx=1 selft=0
XQsd2   op    mn    strk  vss  npn13G2 Nx=1 selft=0
XQsl1   on    op    shld  vss  npn13G2 Nx=1 selft=0
XQsl2   op    on    shld  vss  npn13G2 Nx=1 selft=0
XQst    stail vbl   sre   vss  npn13G2 Nx=3 selft=0
XRst    sre   vss   vss        rppd w=1.5u l=5.65u
XRop    vcc   op    vss        rppd w=1u l=3.6u
XRon    vcc   on    vss        rppd w=1u l=3.6u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwckp   ckp   vss   {cw_div2_clk}
Cwckn   ckn   vss   {cw_div2_clk}
Cwmp    mp    vss   {cw_div2_latch}
Cwmn    mn    vss   {cw_div2_latch}
Cwop    op    vss   {cw_div_chain}
Cwon    on    vss   {cw_div_chain}

.ends div2
