ring oscillator preset bench
* ==============================================================================
* ring_preset.sp           Ring bands around 3.0 GHz for the loop preset
* ==============================================================================

.include header.spice
.include stdcells.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies, bias and loads
* ------------------------------------------------------------------------------
vcc   vcc   0 {vcc}
vdd   vdd   0 {vdd}
xbias vcc 0 vtail bias

xring inj_p inj_n b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ op on vtail vcc vdd 0 ring
xdiv  op on dp dn vtail vcc 0 div2
xbuf  op on bp bn vtail vcc 0 outbuf

* ------------------------------------------------------------------------------
* Start-up kick and codes
* ------------------------------------------------------------------------------
vinjp sinjp 0 pwl(0 0 1 0)
vinjn sinjn 0 pwl(0 0 1 0)
xinjp inj_p sinjp vdd 0 sg13g2_buf_4
xinjn inj_n sinjn vdd 0 sg13g2_buf_4

vb0  b0  0 0
vb1  b1  0 0
vb2  b2  0 0
vb3  b3  0 0
vb4  b4  0 0
vf0  f0  0 0
vf1  f1  0 0
vf2  f2  0 0
vf3  f3  0 0
vf4  f4  0 0
vf5  f5  0 0
vf6  f6  0 0
vf7  f7  0 0
vf8  f8  0 0
vf9  f9  0 0
vf10 f10 0 0

.control
set noaskquit

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* Every point is a transient of its own from the operating point, so no
* band or fine-code change has to settle inside a run.
let vddv   = 0
let target = 3.0e9
let tfrom  = 1.3e-9
let tstop  = 2.4e-9
let kick   = 0.2e-9
let k2     = kick + 30e-12
let k3     = k2 + 80e-12
let k4     = k3 + 30e-12
let bad    = 0
let point  = 0

op
let vddv[0] = v(vdd)
destroy
alter vinjp pwl = [ 0 0 $&kick 0 $&k2 $&vddv $&k3 $&vddv $&k4 0 1 0 ]
alter vinjn pwl = [ 0 $&vddv $&kick $&vddv $&k2 0 $&k3 0 $&k4 $&vddv 1 $&vddv ]

* ------------------------------------------------------------------------------
* Band search at mid fine code
* ------------------------------------------------------------------------------
* Binary search for the highest band whose mid-code frequency is at or
* below the target. Band 0 stands if even band 0 runs above it.
let rest = 1024
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let level = vddv*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  alter vf$bit dc = $&level
end
let found = 0
foreach weight 16 8 4 2 1
  let trial = found + $weight
  let rest = trial
  foreach bit 0 1 2 3 4
    let level = vddv*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vb$bit dc = $&level
  end
  tran 6p $&tstop
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(op)=v(on) rise=1 from=$&tfrom > /dev/null
  meas tran t2 when v(op)=v(on) rise=2 from=$&tfrom > /dev/null
  let whole = floor((tstop - t1)/(t2 - t1))
  let last = whole + 1
  let tn = -1
  meas tran tn when v(op)=v(on) rise=$&last from=$&tfrom > /dev/null
  if t1 lt 0 or t2 le t1 or tn le t1
    let bad[0] = bad + 1
  end
  let freq = whole/(tn - t1)
  if freq le target
    let found[0] = trial
  end
  destroy
end

* ------------------------------------------------------------------------------
* Table around the band found
* ------------------------------------------------------------------------------
let first = found - 1
if first lt 0
  let first = 0
end
if first gt 29
  let first = 29
end
let tband = vector(9)*0
let tcode = vector(9)*0
let tfreq = vector(9)*0
compose fines values 0 1024 2047
let row = 0
foreach offset 0 1 2
  let band = first + $offset
  let rest = band
  foreach bit 0 1 2 3 4
    let level = vddv*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vb$bit dc = $&level
  end
  foreach index 0 1 2
    let code = fines[$index]
    let rest = code
    foreach bit 0 1 2 3 4 5 6 7 8 9 10
      let level = vddv*(rest - 2*floor(rest/2))
      let rest = floor(rest/2)
      alter vf$bit dc = $&level
    end
    tran 6p $&tstop
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(op)=v(on) rise=1 from=$&tfrom > /dev/null
    meas tran t2 when v(op)=v(on) rise=2 from=$&tfrom > /dev/null
    let whole = floor((tstop - t1)/(t2 - t1))
    let last = whole + 1
    let tn = -1
    meas tran tn when v(op)=v(on) rise=$&last from=$&tfrom > /dev/null
    if t1 lt 0 or t2 le t1 or tn le t1
      let bad[0] = bad + 1
    end
    let tband[row] = band
    let tcode[row] = code
    let tfreq[row] = whole/(tn - t1)
    destroy
    let row = row + 1
  end
end
if bad gt 0
  echo "error: $&bad runs without a whole cycle, no table written"
  quit
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
setplot new
let tblband = const.tband
let tblcode = const.tcode
let tblfreq = const.tfreq
set wr_singlescale
wrdata ring_preset.txt tblcode tblfreq
setplot const
echo "osc_preset_search_band = $&found"
quit
.endc
.end
