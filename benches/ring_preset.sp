ring oscillator preset bench
* ==============================================================================
* ring_preset.sp           Ring bands around 3.0 GHz for the loop preset
* ==============================================================================

.include header.spice
.include stdcells.spice
.include cells.spice
.option klu

* ------------------------------------------------------------------------------
* Supplies, bias and loads
* ------------------------------------------------------------------------------
* The supplies are ramps of one level until the start check ramps them up
* from zero.
vcc   vcc   0 pwl(0 {vcc} 1 {vcc})
vdd   vdd   0 pwl(0 {vdd} 1 {vdd})
xbias vcc 0 vtail bias

xring inj_p inj_n b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ op on vtail vcc vdd 0 ring
xdiv  op on dp dn vtail vcc 0 div2
xbuf  op on bp bn vtail vcc 0 outbuf

* converter clock input behind 0.1 mm of route, as in the loop bench
* The buffer's input capacitance depends on its load, so the ring runs about
* 2% faster with it (operating-point runs of the ring at tt, schematic).
rbp1  bp   bp1   4
cbp1  bp1  0     10f
rbp2  bp1  adc_p 4
cbp2  adc_p 0    10f
cadp  adc_p 0    150f
rbn1  bn   bn1   4
cbn1  bn1  0     10f
rbn2  bn1  adc_n 4
cbn2  adc_n 0    10f
cadn  adc_n 0    150f

* ------------------------------------------------------------------------------
* Start-up kick and codes
* ------------------------------------------------------------------------------
vinjp sinjp 0 pwl(0 0 1 0)
vinjn sinjn 0 pwl(0 0 1 0)
xinjp inj_p sinjp vdd 0 sg13g2_buf_4
xinjn inj_n sinjn vdd 0 sg13g2_buf_4

vb0  b0  0 pwl(0 0 1 0)
vb1  b1  0 pwl(0 0 1 0)
vb2  b2  0 pwl(0 0 1 0)
vb3  b3  0 pwl(0 0 1 0)
vb4  b4  0 pwl(0 0 1 0)
vf0  f0  0 pwl(0 0 1 0)
vf1  f1  0 pwl(0 0 1 0)
vf2  f2  0 pwl(0 0 1 0)
vf3  f3  0 pwl(0 0 1 0)
vf4  f4  0 pwl(0 0 1 0)
vf5  f5  0 pwl(0 0 1 0)
vf6  f6  0 pwl(0 0 1 0)
vf7  f7  0 pwl(0 0 1 0)
vf8  f8  0 pwl(0 0 1 0)
vf9  f9  0 pwl(0 0 1 0)
vf10 f10 0 pwl(0 0 1 0)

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
let vccv   = 0

op
let vddv[0] = v(vdd)
let vccv[0] = v(vcc)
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
  alter vf$bit pwl = [ 0 $&level 1 $&level ]
end
let found = 0
foreach weight 16 8 4 2 1
  let trial = found + $weight
  let rest = trial
  foreach bit 0 1 2 3 4
    let level = vddv*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vb$bit pwl = [ 0 $&level 1 $&level ]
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
    alter vb$bit pwl = [ 0 $&level 1 $&level ]
  end
  foreach index 0 1 2
    let code = fines[$index]
    let rest = code
    foreach bit 0 1 2 3 4 5 6 7 8 9 10
      let level = vddv*(rest - 2*floor(rest/2))
      let rest = floor(rest/2)
      alter vf$bit pwl = [ 0 $&level 1 $&level ]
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
* Start check at the preset codes
* ------------------------------------------------------------------------------
* The preset follows the tuning script: the band whose fine range holds the
* target nearest its middle, and the fine code interpolated through codes 0,
* 1024 and 2047. The ring then runs once from the operating point and once
* from zero with both supplies and the codes ramped over 4 ns, as the loop
* bench starts. The bias starts near 10 ns and rings for about 25 ns
* (ring-only ramp run at tt, schematic), so the ramp run is read over 36 to
* 46 ns and the operating-point run over 2 to 12 ns. The window of the loop
* bench's first reference edges, 28 to 32 ns, is printed as well.
* The largest voltage across a 1.2 V device of the ring is taken over both
* runs: every capacitor switch and slice switch (drain against gate and
* vss) and the supply and codes of the kit cells.
let best  = -1
let bestd = 1e30
let row = 0
while row lt 9
  if tfreq[row] le target and tfreq[row+2] ge target
    let dist = abs(target - (tfreq[row] + tfreq[row+2])/2)
    if dist lt bestd
      let bestd = dist
      let best = row
    end
  end
  let row = row + 3
end
if best lt 0
  echo "error: no band of the table holds the target, no start check"
  quit
end
let sband = tband[best]
if target le tfreq[best+1]
  let sfine = floor(1024*(target - tfreq[best])/(tfreq[best+1] - tfreq[best]) + 0.5)
else
  let sfine = floor(1024 + 1023*(target - tfreq[best+1])/(tfreq[best+2] - tfreq[best+1]) + 0.5)
end

let tramp  = 4e-9
let sfreq  = vector(2)*0
let searly = 0
let vworst = 0
compose swin   values 2e-9 36e-9
compose sstop  values 12e-9 46e-9
foreach start 0 1
  let ramp = tramp*$start + 1e-12*(1 - $start)
  let vhi = vccv
  let vlo = vccv*(1 - $start)
  alter vcc pwl = [ 0 $&vlo $&ramp $&vhi 1 $&vhi ]
  let vhi = vddv
  let vlo = vddv*(1 - $start)
  alter vdd pwl = [ 0 $&vlo $&ramp $&vhi 1 $&vhi ]
  alter vinjn pwl = [ 0 $&vlo $&ramp $&vhi 1 $&vhi ]
  let rest = sband
  foreach bit 0 1 2 3 4
    let vhi = vddv*(rest - 2*floor(rest/2))
    let vlo = vhi*(1 - $start)
    let rest = floor(rest/2)
    alter vb$bit pwl = [ 0 $&vlo $&ramp $&vhi 1 $&vhi ]
  end
  let rest = sfine
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let vhi = vddv*(rest - 2*floor(rest/2))
    let vlo = vhi*(1 - $start)
    let rest = floor(rest/2)
    alter vf$bit pwl = [ 0 $&vlo $&ramp $&vhi 1 $&vhi ]
  end
  let ka = kick + (tramp + 0.3e-9)*$start
  let kb = ka + 30e-12
  let kc = kb + 80e-12
  let kd = kc + 30e-12
  alter vinjp pwl = [ 0 0 $&ka 0 $&kb $&vddv $&kc $&vddv $&kd 0 1 0 ]
  let tend = sstop[$start]
  let tfrom = swin[$start]
  if $start eq 0
    tran 10p $&tend
  else
    tran 10p $&tend uic
  end
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(op)=v(on) rise=1 from=$&tfrom > /dev/null
  meas tran t2 when v(op)=v(on) rise=2 from=$&tfrom > /dev/null
  let whole = floor((tend - t1)/(t2 - t1))
  let last = whole + 1
  let tn = -1
  meas tran tn when v(op)=v(on) rise=$&last from=$&tfrom > /dev/null
  if t1 lt 0 or t2 le t1 or tn le t1
    let bad[0] = bad + 1
  end
  let sfreq[$start] = whole/(tn - t1)
  if $start eq 1
    let t1 = -1
    let tn = -1
    meas tran t1 when v(op)=v(on) rise=1 from=28n > /dev/null
    meas tran t2 when v(op)=v(on) rise=2 from=28n > /dev/null
    let whole = floor((32e-9 - t1)/(t2 - t1))
    let last = whole + 1
    meas tran tn when v(op)=v(on) rise=$&last from=28n > /dev/null
    if t1 lt 0 or tn le t1
      let bad[0] = bad + 1
    end
    let searly[0] = whole/(tn - t1)
  end

  * stress on the 1.2 V devices
  let vmax = vecmax(abs(v(vdd)))
  foreach node b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
    let vmax = max(vmax, vecmax(abs(v({$node}))))
  end
  foreach stage xs1 xs2 xs3
    foreach cell 1 2 3 4
      foreach side ap an
        let vmax = max(vmax, vecmax(abs(v(xring.{$stage}.xc{$cell}.{$side}))))
        let vmax = max(vmax, vecmax(abs(v(xring.{$stage}.xc{$cell}.{$side}) - v(xring.bn{$cell}))))
      end
    end
    foreach cell 0 1 2 3 4 5 6 7 8 9 10
      foreach side ap an
        let vmax = max(vmax, vecmax(abs(v(xring.{$stage}.xf.xb{$cell}.{$side}))))
        let vmax = max(vmax, vecmax(abs(v(xring.{$stage}.xf.xb{$cell}.{$side}) - v(xring.g{$cell}))))
      end
    end
    foreach bit 0 1 2 3
      let vmax = max(vmax, vecmax(abs(v(xring.{$stage}.xb{$bit}.foot))))
      let vmax = max(vmax, vecmax(abs(v(xring.{$stage}.xb{$bit}.foot) - v(xring.bp{$bit}))))
    end
    foreach slice 4a 4b
      let vmax = max(vmax, vecmax(abs(v(xring.{$stage}.xb{$slice}.foot))))
      let vmax = max(vmax, vecmax(abs(v(xring.{$stage}.xb{$slice}.foot) - v(xring.bp4))))
    end
  end
  foreach bit 0 1 2 3 4
    let vmax = max(vmax, vecmax(abs(v(xring.bp{$bit}))))
    let vmax = max(vmax, vecmax(abs(v(xring.bn{$bit}))))
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    let vmax = max(vmax, vecmax(abs(v(xring.g{$bit}))))
  end
  let vworst[0] = max(vworst, vmax)
  destroy
end
if bad gt 0
  echo "error: $&bad start runs without a whole cycle"
  quit
end
let sdiff = 100*(sfreq[1] - sfreq[0])/sfreq[0]
let sdearly = 100*(searly - sfreq[0])/sfreq[0]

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
echo "osc_start_band = $&sband"
echo "osc_start_fine = $&sfine"
let x = sfreq[0]/1e9
echo "osc_start_op_ghz = $&x"
let x = sfreq[1]/1e9
echo "osc_start_ramp_ghz = $&x"
echo "osc_start_diff_pct = $&sdiff"
echo "osc_start_early_diff_pct = $&sdearly"
echo "osc_lv_max_v = $&vworst"
quit
.endc
.end
